import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("cosim_ports", ROOT / "scripts" / "cosim_ports.py")
cosim_ports = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cosim_ports)

MODULE = """
module dem (
  input  logic clk,
  input  logic rst_n,   // asynchronous
  output logic a_hi,
  output logic a_lo
);
endmodule
"""

WRAPPER = """
.subckt dem clk rst_n a_hi a_lo
Aread [clk rst_n] [clk_l rst_n_l] dem_read
Alogic [clk_l rst_n_l]
+ [a_hi_l a_lo_l] null dem_logic
Adrive [a_hi_l a_lo_l] [a_hi a_lo] dem_drive
.ends dem
"""


def test_matching_order_passes():
    assert cosim_ports.compare(MODULE, WRAPPER) == []


def test_the_committed_wrapper_follows_the_module():
    verilog = (ROOT / "rtl" / "dem.sv").read_text()
    spice = (ROOT / "circuit" / "dem.spice").read_text()
    assert cosim_ports.compare(verilog, spice) == []


def test_swapped_outputs_fail():
    swapped = WRAPPER.replace("+ [a_hi_l a_lo_l]", "+ [a_lo_l a_hi_l]")
    problems = cosim_ports.compare(MODULE, swapped)
    assert len(problems) == 2 and "output 0" in problems[0]


def test_a_missing_input_fails():
    short = WRAPPER.replace("Alogic [clk_l rst_n_l]", "Alogic [clk_l]")
    assert any("inputs" in line for line in cosim_ports.compare(MODULE, short))


def test_a_crossed_bridge_fails():
    crossed = WRAPPER.replace("Aread [clk rst_n] [clk_l rst_n_l]", "Aread [clk rst_n] [rst_n_l clk_l]")
    assert len(cosim_ports.compare(MODULE, crossed)) == 2


def test_an_unreadable_module_fails():
    with pytest.raises(cosim_ports.PortError):
        cosim_ports.compare(MODULE.replace("output logic a_lo", "a_lo"), WRAPPER)
    with pytest.raises(cosim_ports.PortError):
        cosim_ports.compare(MODULE, WRAPPER.replace("Alogic", "Asomething"))
