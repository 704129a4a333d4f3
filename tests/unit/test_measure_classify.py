"""Probe outcome and the pass criteria of each state group (ff, "Q still", latch, clock gate)."""

import numpy as np
import pytest

from lucidflop.measure import (
    MeasureError,
    classify,
    clock_gate_pass,
    ff_pass,
    full_swing_pulse,
    latch_pass,
    pushout_limit,
    still_pass,
)

PS = 1e-12
VDD = 1.8


def pwl(points_ps_frac, dt_ps=1.0):
    tc = np.array([p[0] for p in points_ps_frac]) * PS
    vc = np.array([p[1] for p in points_ps_frac]) * VDD
    t = np.arange(0.0, tc[-1] / PS + dt_ps / 2, dt_ps) * PS
    return t, np.interp(t, tc, vc)


# --- classify -------------------------------------------------------------------------------------

def test_classify_all_outcomes_both_expectations():
    assert classify(1.79, VDD, True) == "captured"
    assert classify(0.01, VDD, True) == "not_captured"
    assert classify(0.01, VDD, False) == "captured"
    assert classify(1.79, VDD, False) == "not_captured"
    assert classify(0.9, VDD, True) == "unsettled"
    assert classify(0.9, VDD, False) == "unsettled"


def test_classify_band_just_inside_and_just_past():
    band = (10.0 / 100.0) * VDD
    assert classify(band, VDD, False) == "captured"
    assert classify(band * (1 + 1e-9), VDD, False) == "unsettled"
    assert classify(VDD - band * (1 - 1e-9), VDD, True) == "captured"
    assert classify(VDD - band * (1 + 1e-9), VDD, True) == "unsettled"
    # a wider band (settle_pct 20) takes 0.3 V as low
    assert classify(0.3, VDD, False, settle_pct=20.0) == "captured"
    assert classify(0.3, VDD, False) == "unsettled"


@pytest.mark.parametrize("args", [(np.nan, VDD, True), (1.0, 0.0, True), (1.0, VDD, 1), (1.0, VDD, None),
                                  (None, VDD, True), (1.0, VDD, True, 60.0)])
def test_classify_garbled_input_fails(args):
    with pytest.raises(MeasureError):
        classify(*args)


# --- ff: 10% clk-Q pushout ------------------------------------------------------------------------

def test_ff_pushout_limit_just_inside_and_just_past():
    ref = 211.7 * PS
    # the limit is ref * (1 + 10/100); 1 + 10/100 rounds to the same double as the literal 1.10
    assert 1.0 + 10.0 / 100.0 == 1.10
    limit = pushout_limit(ref)
    assert limit == ref * 1.10 == 1.10 * ref
    assert ff_pass("captured", 1.10 * ref, ref) is True
    assert ff_pass("captured", np.nextafter(limit, 0.0), ref) is True
    assert ff_pass("captured", np.nextafter(limit, 1.0), ref) is False   # one ulp past the limit
    assert ff_pass("captured", 1.1001 * ref, ref) is False
    assert ff_pass("captured", ref, ref) is True
    # another percentage moves the limit
    assert ff_pass("captured", 1.1001 * ref, ref, degrade_pct=20.0) is True


def test_ff_not_captured_fails_and_unsettled_is_an_error():
    ref = 200 * PS
    assert ff_pass("not_captured", 150 * PS, ref) is False
    assert ff_pass("not_captured", None, ref) is False
    with pytest.raises(MeasureError, match="unsettled"):
        ff_pass("unsettled", 200 * PS, ref)
    with pytest.raises(MeasureError, match="outcome"):
        ff_pass("passed", 200 * PS, ref)
    with pytest.raises(MeasureError, match="clk_q"):
        ff_pass("captured", None, ref)
    with pytest.raises(MeasureError, match="clk_q"):
        ff_pass("captured", np.nan, ref)
    with pytest.raises(MeasureError, match="reference"):
        ff_pass("captured", 200 * PS, 0.0)
    with pytest.raises(MeasureError, match="degrade_pct"):
        ff_pass("captured", 200 * PS, ref, degrade_pct=-1.0)


# --- "Q still" (hold of the old value, removal) -----------------------------------------------------

def test_still_pass_low_and_high():
    t, v = pwl([(0, 0), (1500, 0)])
    assert still_pass(t, v, VDD, False, 100 * PS, 1400 * PS) is True
    t, v = pwl([(0, 1), (1500, 1)])
    assert still_pass(t, v, VDD, True, 100 * PS, 1400 * PS) is True
    assert still_pass(t, v, VDD, False, 100 * PS, 1400 * PS) is False


def test_still_pass_glitch_inside_and_outside_the_window():
    # a glitch to 25% of VDD at 500-540 ps
    t, v = pwl([(0, 0), (500, 0), (520, 0.25), (540, 0), (1500, 0)])
    assert still_pass(t, v, VDD, False, 100 * PS, 1400 * PS) is False
    assert still_pass(t, v, VDD, False, 600 * PS, 1400 * PS) is True
    # the window's end falls mid-glitch between samples: the interpolated value counts
    t2 = np.array([0, 500, 540, 1500]) * PS
    v2 = np.array([0, 0, 0.5 * VDD, 0])
    assert still_pass(t2, v2, VDD, False, 100 * PS, 510 * PS) is False   # 0.225 V at 510 ps
    assert still_pass(t2, v2, VDD, False, 100 * PS, 505 * PS) is True    # 0.11 V at 505 ps


def test_still_pass_band_just_inside_and_just_past():
    band = (10.0 / 100.0) * VDD
    t = np.array([0, 500, 520, 540, 1500]) * PS
    assert still_pass(t, np.array([0, 0, band, 0, 0]), VDD, False, 100 * PS, 1400 * PS) is True
    assert still_pass(t, np.array([0, 0, band * (1 + 1e-9), 0, 0]), VDD, False, 100 * PS, 1400 * PS) is False


def test_still_pass_ending_at_the_other_rail_fails_and_unsettled_is_an_error():
    t, v = pwl([(0, 0), (1000, 0), (1100, 1), (1500, 1)])
    assert still_pass(t, v, VDD, False, 100 * PS, 900 * PS) is False
    t, v = pwl([(0, 0), (1000, 0), (1100, 0.5), (1500, 0.5)])
    with pytest.raises(MeasureError, match="unsettled"):
        still_pass(t, v, VDD, False, 100 * PS, 900 * PS)


@pytest.mark.parametrize("t_from, t_to, message", [(900, 100, "empty"), (100, 1600, "outside"),
                                                   (np.nan, 100, "finite")])
def test_still_pass_bad_window_fails(t_from, t_to, message):
    t, v = pwl([(0, 0), (1500, 0)])
    with pytest.raises(MeasureError, match=message):
        still_pass(t, v, VDD, False, t_from * PS, t_to * PS)


def test_still_pass_garbled_waveform_fails():
    with pytest.raises(MeasureError, match="empty"):
        still_pass([], [], VDD, False, 0.0, 1e-9)
    with pytest.raises(MeasureError, match="non-finite"):
        still_pass([0.0, 1e-9, 2e-9], [0.0, np.nan, 0.0], VDD, False, 0.0, 1e-9)
    with pytest.raises(MeasureError, match="not strictly increasing"):
        still_pass([0.0, 1e-9, 1e-9], [0.0, 0.0, 0.0], VDD, False, 0.0, 1e-9)
    with pytest.raises(MeasureError, match="differ in length"):
        still_pass([0.0, 1e-9, 2e-9], [0.0, 0.0], VDD, False, 0.0, 1e-9)


# --- latch: D-Q pushout on the transparent plateau, value held after GATE closes -----------------

def test_latch_pass():
    d_q_ref = 305.0 * PS            # D-Q on the transparent plateau
    assert latch_pass(d_q_ref, d_q_ref, True) is True
    assert latch_pass(1.10 * d_q_ref, d_q_ref, True) is True
    assert latch_pass(1.1001 * d_q_ref, d_q_ref, True) is False
    assert latch_pass(d_q_ref, d_q_ref, False) is False      # on the plateau, but the value is lost
    with pytest.raises(MeasureError, match="held_after_close"):
        latch_pass(d_q_ref, d_q_ref, 1)
    with pytest.raises(MeasureError, match="d_q"):
        latch_pass(None, d_q_ref, True)


# --- clock gate: GCLK rise pushout, full-swing pulse, fall after CLK's fall --------------------------

def test_clock_gate_pass_and_the_runt_pulse():
    ref = 120.0 * PS
    assert clock_gate_pass(ref, ref, True, True) is True
    assert clock_gate_pass(1.10 * ref, ref, True, True) is True
    assert clock_gate_pass(1.1001 * ref, ref, True, True) is False
    assert clock_gate_pass(ref, ref, False, True) is False     # runt pulse at reference rise delay
    assert clock_gate_pass(ref, ref, True, False) is False     # GCLK fall cut short by GATE
    with pytest.raises(MeasureError, match="full_swing_pulse"):
        clock_gate_pass(ref, ref, "yes", True)


def test_full_swing_pulse_and_runt():
    full = pwl([(0, 0), (100, 0), (130, 1), (600, 1), (630, 0), (1000, 0)])
    runt = pwl([(0, 0), (100, 0), (130, 0.6), (160, 0), (1000, 0)])
    stuck = pwl([(0, 0), (100, 0), (130, 1), (1000, 1)])
    assert full_swing_pulse(*full, VDD, 50 * PS, 900 * PS) is True
    assert full_swing_pulse(*runt, VDD, 50 * PS, 900 * PS) is False
    assert full_swing_pulse(*stuck, VDD, 50 * PS, 900 * PS) is False
    assert full_swing_pulse(*full, VDD, 200 * PS, 900 * PS) is False   # window starts high
    with pytest.raises(MeasureError, match="outside"):
        full_swing_pulse(*full, VDD, 50 * PS, 2000 * PS)
    with pytest.raises(MeasureError, match="empty"):
        full_swing_pulse([], [], VDD, 0.0, 1e-9)
