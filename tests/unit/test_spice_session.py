"""Session on ngspice: one dfxtp_1 deck on the kit (one model load for the module) and small decks of
tests/cases/spice that load no kit. Every test here runs ngspice; none is skipped."""

import os
import re
from pathlib import Path

import numpy as np
import pytest

from lucidflop.errors import LucidflopError
from lucidflop.spice.cache import Cache, cached_step
from lucidflop.spice.session import NgspiceError, Session, ngspice_version, rss_kb

pytestmark = pytest.mark.ngspice

CASES = Path(__file__).resolve().parents[1] / "cases" / "spice"
STEPS = 50
RSS_LIMIT_KB = 200 * 1024
# Measured here on this deck: with `destroy all` VmRSS stayed at 80412 kB from step 1 to 50; without
# it, flat for about 40 steps and then about 600 kB a step. 200 MB alone would not tell them apart.
RSS_GROWTH_LIMIT_KB = 1024
D_RISES = "alter @vd[pwl] = [ 0 0 0.5n 0 0.5167n 1.8 ]"  # D high before CLK's edge at 1 ns
D_STAYS_LOW = "alter @vd[pwl] = [ 0 0 1.5n 0 ]"
KEY_PARTS = {"ngspice": "ngspice-45", "kit": "k" * 64, "measure": "m" * 64}


def dfxtp_deck() -> str:
    pdk = os.environ["PDK_ROOT"]  # ngspice does not expand it: the caller substitutes the path
    return f"""* one dfxtp_1
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 25
vdd vpwr 0 1.8
vclk clk 0 pwl(0 0 1n 0 1.0167n 1.8 2n 1.8 2.0167n 0 3n 0 3.0167n 1.8)
vd d 0 pwl(0 0 1.5n 0 1.5167n 1.8)
x1 clk d 0 0 vpwr vpwr q sky130_fd_sc_hd__dfxtp_1
cq q 0 2f
.end
"""


def case(name: str) -> str:
    return (CASES / f"{name}.sp").read_text()


def entries(root: Path) -> list[Path]:
    return sorted(p for p in root.rglob("*") if p.is_file())


def final_q(waves):
    return {"v_q_final": float(waves["v(q)"][-1])}


@pytest.fixture(scope="module")
def dfxtp(tmp_path_factory):
    session = Session(dfxtp_deck(), tmp_path_factory.mktemp("dfxtp"), "dfxtp_1")
    yield session
    session.close()


# -- dfxtp_1 on the kit (one model load) ---------------------------------------------------------------
def test_fifty_steps_stay_under_200_mb(dfxtp):
    """Design review R9: alter + tran + wrdata + destroy all, 50 times in one process."""
    rss_at = {}
    for i in range(STEPS):
        d_high = i % 2 == 0
        waves = dfxtp.step([D_RISES if d_high else D_STAYS_LOW, "tran 2p 1.5n"], ["v(q)"])
        assert list(waves) == ["time", "v(q)"]
        assert waves["time"][-1] == pytest.approx(1.5e-9, abs=1e-15)
        # Q starts at 1.8 V (operating point); CLK's edge at 1 ns captures D, so each step's own D shows.
        if d_high:
            assert waves["v(q)"].min() > 1.7, f"step {i}"
        else:
            assert waves["v(q)"][-1] < 0.1, f"step {i}"
        rss_at[i + 1] = rss_kb(dfxtp.pid)
    rss = rss_at[STEPS]
    assert rss < RSS_LIMIT_KB, f"ngspice VmRSS {rss} kB after {STEPS} steps"
    assert rss - rss_at[10] < RSS_GROWTH_LIMIT_KB, f"VmRSS grew {rss - rss_at[10]} kB from step 10 to {STEPS}"
    # destroy all ran: the last step's vectors are gone.
    with pytest.raises(NgspiceError, match="no such vector q"):
        dfxtp.command("wrdata gone.wrdata v(q)")


def test_inner_node_by_its_kit_name(dfxtp):
    waves = dfxtp.step([D_RISES, "tran 2p 1.5n"], ["v(q)", "v(x1.a_891_413#)"])
    assert list(waves) == ["time", "v(q)", "v(x1.a_891_413#)"]
    assert len(waves["v(x1.a_891_413#)"]) == len(waves["time"])


def test_alter_of_unknown_source_raises_and_stores_nothing(dfxtp, tmp_path):
    cache = Cache(tmp_path / "cache")
    commands = ["alter @vnope[pwl] = [ 0 0 ]", "tran 2p 1.5n"]
    with pytest.raises(NgspiceError, match="no such device or model name vnope") as err:
        cached_step(dfxtp, cache, KEY_PARTS, commands, ["v(q)"], final_q, readout="final_q")
    assert str(dfxtp.deck_path) in str(err.value)
    assert entries(tmp_path) == []
    # The process goes on: the next step runs.
    assert cached_step(dfxtp, cache, KEY_PARTS, [D_RISES, "tran 2p 1.5n"], ["v(q)"], final_q, readout="final_q")["v_q_final"] > 1.7


def test_aborted_tran_raises(dfxtp):
    with pytest.raises(NgspiceError, match="Timestep too small|aborted") as err:
        dfxtp.step(["tran 1e-30 1.5n"], ["v(q)"])
    assert str(dfxtp.deck_path) in str(err.value)


# -- small decks (no kit) -------------------------------------------------------------------------------
def test_nothing_starts_before_the_first_command(tmp_path):
    session = Session(case("rc"), tmp_path / "run", "rc")
    assert not session.started and session.pid is None
    assert not (tmp_path / "run").exists()
    session.close()


def test_hit_does_not_start_ngspice(tmp_path):
    cache = Cache(tmp_path / "cache")
    commands, vectors = ["tran 10p 3n"], ["v(out)"]

    def final_out(waves):
        return {"v_out_final": float(waves["v(out)"][-1])}

    with Session(case("rc"), tmp_path / "w00", "rc") as first:
        value = cached_step(first, cache, KEY_PARTS, commands, vectors, final_out, readout="final_out")
        assert first.started
    # 1 V step through 1 kohm into 1 pF from 1.05 ns, read at 3 ns: 1 - exp(-1.95) = 0.858 V
    assert value["v_out_final"] == pytest.approx(1 - np.exp(-1.95), abs=5e-3)
    second = Session(case("rc"), tmp_path / "w01", "rc")
    assert cached_step(second, cache, KEY_PARTS, commands, vectors, final_out, readout="final_out") == value
    assert not second.started
    assert not (tmp_path / "w01").exists()  # not even the deck was written
    second.close()


def test_measure_that_raises_stores_nothing(tmp_path):
    cache = Cache(tmp_path / "cache")

    def no_crossing(waves):
        raise LucidflopError("v(out) has no 90% crossing")

    with Session(case("rc"), tmp_path / "run", "rc") as session:
        with pytest.raises(LucidflopError, match="no 90% crossing"):
            cached_step(session, cache, KEY_PARTS, ["tran 10p 3n"], ["v(out)"], no_crossing, readout="no_crossing")
        assert session.steps == 1
    assert entries(tmp_path / "cache") == []


def test_unknown_model_fails_the_load_and_stores_nothing(tmp_path):
    cache = Cache(tmp_path / "cache")
    session = Session(case("unknown_model"), tmp_path / "run")
    with pytest.raises(NgspiceError, match="load failed") as err:
        cached_step(session, cache, KEY_PARTS, ["tran 1p 1n"], ["v(d)"], final_q, readout="final_q")
    text = str(err.value)
    assert str(session.deck_path) in text and "vq" in text
    assert "last" in text and str(session.log_path) in text  # the log's last lines follow
    assert entries(tmp_path / "cache") == []
    with pytest.raises(NgspiceError, match="failed earlier"):
        session.command("tran 1p 1n")
    assert session.returncode is not None  # the process was ended, not left behind
    session.close()


def test_missing_include_names_the_return_code(tmp_path):
    session = Session(case("missing_include"), tmp_path / "run")
    with pytest.raises(NgspiceError, match="return code 1") as err:
        session.command("tran 1p 1n")
    assert "nofile.spice" in str(err.value)
    assert str(session.deck_path) in str(err.value)
    session.close()


def test_unknown_command_raises(tmp_path):
    with Session(case("rc"), tmp_path / "run", "rc") as session:
        with pytest.raises(NgspiceError, match="no such command available") as err:
            session.command("bogus")
        assert str(session.deck_path) in str(err.value)


def test_garbled_wrdata_names_deck_and_file(tmp_path):
    # An ac plot's vector is complex: wrdata writes two columns for it and 'frequency' as the scale.
    with Session(case("rc"), tmp_path / "run", "rc") as session:
        with pytest.raises(NgspiceError, match="header") as err:
            session.step(["ac dec 2 1 10"], ["v(out)"])
        assert str(session.deck_path) in str(err.value)
        assert str(session.wave_path) in str(err.value)


def test_unknown_vector_raises(tmp_path):
    with Session(case("rc"), tmp_path / "run", "rc") as session:
        with pytest.raises(NgspiceError, match="no such vector nope"):
            session.step(["tran 10p 3n"], ["v(nope)"])
        waves = session.step(["tran 10p 3n"], ["v(out)"])  # the session goes on
        assert waves["v(out)"][-1] > 0.8


def test_log_holds_the_dialogue(tmp_path):
    with Session(case("rc"), tmp_path / "run", "rc") as session:
        session.step(["tran 10p 3n"], ["v(out)"])
    assert session.returncode == 0
    log = session.log_path.read_text()
    for said in ("set num_threads=1", "set wr_singlescale", "set wr_vecnames", "tran 10p 3n", "destroy all"):
        assert said in log


def test_error_inside_with_ends_the_process(tmp_path):
    with pytest.raises(NgspiceError):
        with Session(case("rc"), tmp_path / "run", "rc") as session:
            session.command("bogus")
    assert session.returncode is not None


def test_ngspice_version():
    assert re.fullmatch(r"ngspice-\d+", ngspice_version())


def test_missing_ngspice_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LucidflopError, match="ngspice"):
        ngspice_version()
    session = Session(case("rc"), tmp_path / "run", "rc")
    with pytest.raises(LucidflopError, match="ngspice is not on PATH"):
        session.command("tran 10p 3n")
    assert not session.started


def test_wrdata_prints_sixteen_digits(tmp_path):
    # with wrdata's default nine digits two time points 1e-17 s apart printed as one time
    with Session(case("rc"), tmp_path / "run", "rc") as session:
        session.step(["tran 10p 3n"], ["v(out)"])
        row = session.wave_path.read_text().splitlines()[2].split()
    mantissa = row[0].split("e")[0].replace("-", "").replace(".", "")
    assert len(mantissa) == 16
