import os
import subprocess
import sys
from pathlib import Path

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "flow"))
import netlist_spice  # noqa: E402

CASE = Path(HERE) / "cases" / "sequencer_netlist"
SCRIPT = os.path.join(HERE, "..", "flow", "netlist_spice.py")

EXPECTED = """\
.subckt divider clk en clk_q ready vdd vss
xn_1_ count_0_ open__1__Q_N gated n_0_ en vdd vss sg13g2_dfrbp_1
xn_2_ ready open__2__Q_N gated count_0_ en vdd vss sg13g2_dfrbp_1
xn_3_ n_0_ vdd vss sg13g2_tiehi
xcount_gate gated clk en vdd vss sg13g2_lgcp_1
xquench_gate clk_q clk ready vdd vss sg13g2_lgcp_1
.ends divider
"""


def convert(netlist, cells=None):
    cells = cells if cells is not None else (CASE / "cells.spice").read_text()
    return netlist_spice.to_spice(netlist, netlist_spice.cell_ports(cells),
                                  netlist_spice.cell_outputs((CASE / "cells.v").read_text()))


def netlist():
    return (CASE / "netlist.v").read_text()


def test_known_answer():
    assert convert(netlist()) == EXPECTED


def test_pins_follow_library_order():
    # the same cell with its inputs listed the other way round
    cells = (CASE / "cells.spice").read_text().replace("GCLK CLK GATE", "GCLK GATE CLK")
    lines = convert(netlist(), cells).splitlines()
    assert "xcount_gate gated en clk vdd vss sg13g2_lgcp_1" in lines
    assert "xquench_gate clk_q ready clk vdd vss sg13g2_lgcp_1" in lines


def test_no_node_is_ground():
    for line in convert(netlist().replace("gated", "gnd")).splitlines()[1:-1]:
        nodes = line.split()[1:-1]
        assert "0" not in nodes
        assert "gnd" not in [node.lower() for node in nodes]


def test_command_line_writes_file(tmp_path):
    out = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, SCRIPT, str(CASE / "netlist.v"), str(CASE / "cells.spice"),
                             str(CASE / "cells.v"), str(out)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == EXPECTED


def test_kit_clock_gate_port_order():
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    ports = netlist_spice.cell_ports(kit.read_text())
    assert ports["sg13g2_lgcp_1"] == ["GCLK", "CLK", "GATE", "VDD", "VSS"]
    assert ports["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]


@pytest.mark.parametrize("edit, message", [
    (("    .GATE(en),\n", ""), "input GATE"),
    (("sg13g2_tiehi _3_", "sg13g2_tiehigh _3_"), "not a kit standard cell"),
    (("  wire gated;\n", "  wire gated;\n  assign clk_q = gated;\n"), "assign"),
    (("    .D(_0_),", "    .D(1'b1),"), "constant"),
    (("    .CLK(gated),\n    .D(_0_)", "    .CLK(gated),\n    .SE(gated),\n    .D(_0_)"), "no pin SE"),
    (("\\count[0] )", "count_0_)"), "both map"),
    (("endmodule", ""), "one module"),
])
def test_garbled_netlist_fails(edit, message):
    old, new = edit
    assert old in netlist()
    with pytest.raises(netlist_spice.NetlistError, match=message):
        convert(netlist().replace(old, new, 1))


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.v"), str(CASE / "cells.spice"),
                             str(CASE / "cells.v"), str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
