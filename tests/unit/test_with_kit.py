"""lucidflop/sta/with_kit.tcl times a design that needs a kit cell: our flop must take our timing, and
OpenSTA may warn only of what the README explains."""

import re
import subprocess
from pathlib import Path

import pytest

from lucidflop import cells, kit
from lucidflop.liberty.parse import Group, find_cell_text, floats, parse_file

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "lucidflop/sta/with_kit.tcl"
OURS = ROOT / "lib/extracted/lucidflop_extracted_tt_025C_1v80.lib"
DFX = "sky130_fd_sc_hd__dfxtp_1"

DESIGN = """module kit_pair (clk, a, b, q);
  input clk, a, b;
  output q;
  wire d;

  sky130_fd_sc_hd__and2_1 both (.A(a), .B(b), .X(d));
  sky130_fd_sc_hd__dfxtp_1 r (.CLK(clk), .D(d), .Q(q));
endmodule
"""

# CLK's slew and Q's load sit on the first index points of the CLK->Q tables, so the delay is a table value
SDC = """create_clock -name clk -period 2.0 [get_ports clk]
set_clock_transition 0.01 [get_clocks clk]
set_input_delay 0.2 -clock clk [get_ports {a b}]
set_output_delay 0.2 -clock clk [get_ports q]
set_input_transition 0.05 [get_ports {a b}]
set_load 0.0005 [get_ports q]
"""


@pytest.fixture(scope="module")
def log(tmp_path_factory) -> str:
    folder = tmp_path_factory.mktemp("with_kit")
    (folder / "kit_pair.v").write_text(DESIGN)
    (folder / "kit_pair.sdc").write_text(SDC)
    (folder / "clk_q.tcl").write_text(f'source "{SCRIPT}"\n'
                                      "report_dcalc -from [get_pins r/CLK] -to [get_pins r/Q] -digits 6\n")
    env = {**kit.tool_env(folder / "home"), "LUCIDFLOP_LIB": str(OURS), "LUCIDFLOP_DESIGN": "kit_pair.v",
           "LUCIDFLOP_TOP": "kit_pair", "LUCIDFLOP_SDC": "kit_pair.sdc"}
    done = subprocess.run([kit.tool("sta"), "-no_init", "-no_splash", "-exit", "clk_q.tcl"], cwd=folder, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert done.returncode == 0, done.stdout
    return done.stdout


def explained(netlist: str) -> set[str]:
    """The warnings that the README explains: one for each arc that cells.toml leaves out of our library,
    which keeps the kit's timing."""
    found = set()
    for cell in cells.load().values():
        for arc in cell.arcs:
            if netlist in dict(arc.left_out):
                role = arc.timing_type.removesuffix("_rising").removesuffix("_falling")
                found.add(f"Warning 1111: cell sky130_fd_sc_hd__tt_025C_1v80/{cell.name} {arc.related_pin} -> "
                          f"{arc.pin} timing group {role} not found in cell "
                          f"lucidflop_{netlist}_tt_025C_1v80/{cell.name}.")
    return found


def test_every_warning_is_one_the_readme_explains(log):
    warnings = [line for line in log.splitlines() if line.startswith(("Warning", "Error"))]
    unexplained = [line for line in warnings if line not in explained("extracted")]
    assert unexplained == [], "\n".join(warnings)
    assert set(warnings) == explained("extracted")


def _first_values(cell: Group) -> dict[str, float]:
    """cell_rise and cell_fall of CLK->Q at the first index points, which must be 0.01 ns and 0.0005 pF."""
    (timing,) = [t for pin in cell.subgroups("pin") if pin.args[0] == "Q" for t in pin.subgroups("timing")
                 if t.simple("timing_type") == "rising_edge"]
    values = {}
    for kind in ("cell_rise", "cell_fall"):
        (table,) = timing.subgroups(kind)
        assert floats(table.complex("index_1"), table.where(), "index_1")[0] == 0.01
        assert floats(table.complex("index_2"), table.where(), "index_2")[0] == 0.0005
        values[kind] = floats(table.complex("values")[0], table.where(), "values")[0]
    return values


def test_our_flop_takes_our_clk_to_q(log):
    reported = {}
    for kind, edge in (("cell_rise", "^"), ("cell_fall", "v")):
        after = log.split(f"CLK ^ -> Q {edge}\n")[1]
        reported[kind] = float(re.search(r"^Delay = (\S+)$", after, re.M).group(1))
    ours = _first_values(next(c for c in parse_file(OURS).subgroups("cell") if c.args[0] == DFX))
    shipped = kit.shipped_liberty()
    kits = _first_values(find_cell_text(shipped.read_text(), DFX, str(shipped)))
    for kind in reported:
        assert reported[kind] == pytest.approx(ours[kind], abs=1e-6)
        # our table differs from the kit's here, so the match above tells the two apart
        assert abs(ours[kind] - kits[kind]) > 1e-3
