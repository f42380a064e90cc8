import pytest

from smashadc import stb

FLAT = """
.subckt loop1 vdd vss inp inn u1p u1n bias
X0 u1p xop_xp vdd vdd sg13_lv_pmos w=10u l=0.5u
X1 vdd xop_xp u1p vdd sg13_lv_pmos w=10u l=0.5u
X2 u1n xop_xn vdd vdd sg13_lv_pmos w=20u l=0.5u
X3 u1p bias vss vss sg13_lv_nmos w=18.4u l=4u
X4 vss bias u1n vss sg13_lv_nmos w=18.4u l=4u
X5 xop_tail bias vss vss sg13_lv_nmos w=15u l=4u
X6 xop_zp u1p cap_cmim w=31.6u l=31.6u
X7 u1n xop_zn cap_cmim w=31.6u l=31.6u
X8 xop_sp u1n cap_cmim w=71.2u l=71.2u
X9 u1p xop_cms vss rppd w=0.5u l=1180u
C0 u1p vss 2.1f
X10 xop_sp clear u1n vss sg13_lv_nmos w=4u
+ l=0.13u
.ends loop1
"""


def copy_of(text, **outputs):
    _, elements = stb.subcircuit(text, "loop1")
    return stb.break_output_stage(elements, outputs or {"u1p": "dp", "u1n": "dn"}, prefix="xop_")


def test_the_output_stage_moves_and_the_rest_stays():
    lines = copy_of(FLAT)
    assert lines[0].startswith("X0 dp xop_xp vdd")
    assert lines[1].startswith("X1 vdd xop_xp dp")
    assert lines[2].startswith("X2 dn xop_xn")
    assert lines[3].startswith("X3 dp bias vss") and lines[4].startswith("X4 vss bias dn")
    assert lines[5].startswith("X5 xop_tail bias vss")
    assert lines[6].startswith("X6 xop_zp dp") and lines[7].startswith("X7 dn xop_zn")
    assert lines[8].startswith("X8 xop_sp u1n") and lines[9].startswith("X9 u1p xop_cms")
    assert lines[10] == "C0 u1p vss 2.1f"
    assert lines[11] == "X10 xop_sp clear u1n vss sg13_lv_nmos w=4u l=0.13u"


def test_an_output_without_its_miller_capacitor_fails():
    with pytest.raises(stb.ProbeError, match="miller on u1n"):
        copy_of(FLAT.replace("X7 u1n xop_zn", "X7 u1n xop_other"))


def test_an_output_without_a_driver_fails():
    with pytest.raises(stb.ProbeError, match="sg13_lv_nmos on u1p"):
        copy_of(FLAT.replace("X3 u1p bias", "X3 u1x bias"))


def test_a_schematic_loop1_gets_an_opamp1_copy():
    opamp = (stb.runs.ROOT / "circuit" / "opamp1.spice").read_text()
    loop = (stb.runs.ROOT / "circuit" / "loop1.spice").read_text()
    section = stb.probe_copies("", loop, opamp)
    assert ".subckt opamp1_stb vdd vss inp inn outp outn vcm bias dp dn" in section
    assert "Xop vdd vss sp sn u1p u1n vcm bias dp dn opamp1_stb" in section


def test_a_drawn_loop1_is_copied_flat():
    section = stb.probe_copies(FLAT, "", "")
    assert ".subckt loop1_stb vdd vss inp inn u1p u1n bias dp dn" in section
    assert "opamp1_stb" not in section
