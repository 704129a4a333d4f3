"""Bad input gives one clear line and exit code 2, before any run."""

import subprocess
import sys

import pytest

from lucidflop import cli

DFX = "sky130_fd_sc_hd__dfxtp_1"
PLAIN = "lib/plain/lucidflop_plain_tt_025C_1v80.json"


def _run(*args, env=None):
    return subprocess.run([sys.executable, "-m", "lucidflop.cli", *args], capture_output=True, text=True,
                          env=env)


@pytest.mark.parametrize("args,msg", [
    (["setup", "nokit_dff", "--arc", "CLK:D", "--edge", "rise"], "unknown cell nokit_dff"),
    (["setup", DFX, "--arc", "CLK:Q", "--edge", "rise"], "no setup arc CLK:Q"),
    (["setup", DFX, "--arc", "CLK:D", "--edge", "rise", "--related-slew", "1.6ns"], "outside the grid's range"),
    (["setup", DFX, "--arc", "CLK:D", "--edge", "rise", "--constrained-slew", "5ps"], "outside the grid's range"),
    (["setup", DFX, "--arc", "CLK:D", "--edge", "rise", "--load", "0.2pF"], "outside the grid's range"),
    (["setup", DFX, "--arc", "CLK:D", "--edge", "rise", "--load", "2"], "with a unit"),
    (["setup", DFX, "--arc", "CLK:D", "--edge", "rise", "--corner", "ss_100C_1v60"], "unknown corner"),
    (["hold", DFX, "--arc", "CLK:Q", "--edge", "fall"], "no hold arc CLK:Q"),
    (["hold", "nokit_dff", "--arc", "CLK:D", "--edge", "fall"], "unknown cell nokit_dff"),
    (["lib", "--cells", "nokit_dff"], "unknown cell nokit_dff"),
    (["lib", "--cells", "nokit_inv"], "unknown cell nokit_inv"),
    (["setup", "sky130_fd_sc_hd__inv_1", "--arc", "A:Y", "--edge", "rise"], "no setup arc A:Y"),
    (["lib", "--remeasure", "min_pulse_width"], "give --from-figures FILE"),
    (["lib", "--from-figures", PLAIN, "--remeasure", "nokit_dff:D"], "give min_pulse_width or CELL:PIN"),
    (["lib", "--from-figures", PLAIN, "--remeasure", "sky130_fd_sc_hd__sdfxtp_1:Q"], "has no constraint table of Q"),
    (["lib", "--from-figures", PLAIN, "--remeasure", "min_pulse_width", "--unseen-points"], "separate runs"),
])
def test_bad_input_is_one_line_and_exit_2(args, msg):
    r = _run(*args)
    assert r.returncode == 2, r.stderr
    assert msg in r.stderr and len(r.stderr.strip().splitlines()) == 1


def test_missing_pdk_root_is_one_line(monkeypatch):
    import os

    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    r = _run("setup", DFX, "--arc", "CLK:D", "--edge", "rise", env=env)
    assert r.returncode == 2 and "$PDK_ROOT is not set" in r.stderr
    assert len(r.stderr.strip().splitlines()) == 1


def test_quantities_take_units():
    assert cli.quantity("0.05ns", "time") == pytest.approx(5e-11)
    assert cli.quantity("50ps", "time") == pytest.approx(5e-11)
    assert cli.quantity("2fF", "cap") == pytest.approx(2e-15)
    assert cli.quantity("0.002pF", "cap") == pytest.approx(2e-15)
    with pytest.raises(cli.InputError):
        cli.quantity("2fF", "time")
