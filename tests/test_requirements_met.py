import sys
from importlib import metadata
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import requirements_met  # noqa: E402


def test_installed_pin_is_met():
    version = metadata.version("pytest")
    assert requirements_met.unmet([f"pytest=={version}", "", "# comment"]) == []


def test_other_version_and_missing_package_are_unmet():
    found = requirements_met.unmet(["pytest==0.0.1", "nokit-package==1.0"])
    assert len(found) == 2
    assert "pytest==0.0.1" in found[0] and "nokit-package" in found[1]


def test_unpinned_line_fails():
    with pytest.raises(ValueError, match="not a pin"):
        requirements_met.unmet(["numpy>=2"])


def test_project_requirements_are_pinned():
    lines = (Path(__file__).resolve().parent.parent / "requirements.txt").read_text().splitlines()
    assert requirements_met.unmet(lines) == []
