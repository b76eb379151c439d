import re
import sys
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import gen_cdac  # noqa: E402

NETLIST = Path(__file__).resolve().parent.parent / "spice" / "heastep_cdac.spice"


def test_committed_netlist_is_the_generated_one():
    assert NETLIST.read_text() == gen_cdac.netlist()


def test_unit_counts_follow_the_weights():
    units = re.findall(r"(?m)^x\S+ (\S+) (\S+) cap_cmim ", gen_cdac.netlist())
    tops = Counter(top for top, _ in units)
    assert tops == {"VTOP": 256, "VCS": 256}
    bottoms = Counter(bottom for top, bottom in units if top == "VTOP")
    for k, weight in enumerate(gen_cdac.WEIGHTS[:-1], start=1):
        assert bottoms[f"bh{k}"] == weight // 2
        assert bottoms[f"bl{k}"] == weight // 2
    assert bottoms["VREFP"] == 1 and bottoms["VREFN"] == 1
    vcs = Counter(bottom for top, bottom in units if top == "VCS")
    assert vcs == {"VREFP": 128, "VREFN": 128}
