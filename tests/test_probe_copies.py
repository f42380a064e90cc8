import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("probe_copies", ROOT / "scripts" / "probe_copies.py")
probe_copies = importlib.util.module_from_spec(spec)
spec.loader.exec_module(probe_copies)

AMPLIFIER = """
.subckt amp vdd vss inp out
XM1 out inp vss vss sg13_lv_nmos w=1u l=1u  $ driver
XM2 out out vdd vdd sg13_lv_pmos w=1u l=1u
XC1 inp out cap_cmim w=5u l=5u
.ends amp
"""


def test_committed_copies_follow_the_circuit_files():
    assert probe_copies.main(["probe_copies.py", "--check"]) == 0


def test_moved_elements_get_the_new_node_and_others_keep_theirs():
    lines = probe_copies.probe_copy(AMPLIFIER, "amp", "amp_stb", ports=["drive"], moved=["XM1", "XC1"],
                                    nodes={"out": "drive"})
    assert lines[0] == ".subckt amp_stb vdd vss inp out drive"
    assert lines[1].startswith("XM1 drive inp vss vss sg13_lv_nmos")
    assert lines[2].startswith("XM2 out out vdd vdd")
    assert lines[3].startswith("XC1 inp drive cap_cmim")
    assert lines[-1] == ".ends amp_stb"


def test_a_missing_element_fails():
    with pytest.raises(probe_copies.CopyError):
        probe_copies.probe_copy(AMPLIFIER, "amp", "amp_stb", moved=["XM9"], nodes={"out": "drive"})


def test_an_element_off_the_broken_node_fails():
    with pytest.raises(probe_copies.CopyError):
        probe_copies.probe_copy(AMPLIFIER, "amp", "amp_stb", moved=["XM1"], nodes={"nothere": "y"})
