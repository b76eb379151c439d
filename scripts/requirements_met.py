#!/usr/bin/env python3
"""Exit 0 when every package pinned in a requirements file is installed at its pinned version."""

import re
import sys
from importlib import metadata


def unmet(lines):
    missing = []
    for line in lines:
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        pin = re.fullmatch(r"([A-Za-z0-9_.-]+)==([A-Za-z0-9_.+-]+)", line)
        if not pin:
            raise ValueError(f"'{line}' is not a pin of the form name==version")
        name, version = pin.groups()
        try:
            installed = metadata.version(name)
        except metadata.PackageNotFoundError:
            installed = None
        if installed != version:
            missing.append(f"{name}=={version} (installed: {installed or 'none'})")
    return missing


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "requirements.txt"
    try:
        with open(path) as handle:
            missing = unmet(handle.read().splitlines())
    except (OSError, ValueError) as error:
        print(f"requirements_met: {error}", file=sys.stderr)
        return 2
    for entry in missing:
        print(f"not installed: {entry}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
