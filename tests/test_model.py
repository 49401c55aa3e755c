import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

from python import adc, model, model_fit, model_seeds, post

ROOT = pathlib.Path(__file__).resolve().parents[1]
LSB = 1.0 / 16
IDEAL = np.arange(-7, 8) * LSB


# FILES

def test_printed_values_are_read(tmp_path):
    (tmp_path / "s.txt").write_text("rate = 5.0000000000e+08\nsweep = 6.0e-09\n\n")
    assert model_fit.read_printed(tmp_path / "s.txt") == {"rate": 5e8, "sweep": 6e-9}


def test_garbled_or_missing_printed_values_fail(tmp_path):
    (tmp_path / "s.txt").write_text("rate 5e8\n")
    with pytest.raises(ValueError):
        model_fit.read_printed(tmp_path / "s.txt")
    with pytest.raises(FileNotFoundError):
        model_fit.read_printed(tmp_path / "none.txt")


def test_columns_must_match_their_header(tmp_path):
    (tmp_path / "w.txt").write_text("time a b\n0 1 2\n1 3\n2 5 6\n")
    with pytest.raises(ValueError):
        model_fit.read_columns(tmp_path / "w.txt", 2)
    (tmp_path / "w.txt").write_text("time a b\n0 1 2\n1 3 4\n2 5 6\n")
    with pytest.raises(ValueError):
        model_fit.read_columns(tmp_path / "w.txt", 3)


# STATIC TRANSFER

def triangle(lag=0.2e-9, thresholds=IDEAL, gain=4.0, swing=0.3):
    """A triangle from -0.56 V to 0.56 V and back over 24 ns, and slice outputs that clip
    gain (v - threshold) at swing, delayed by `lag`."""
    time = np.linspace(0, 24e-9, 24001)
    level = np.interp(time, [0, 12e-9, 24e-9], [-0.56, 0.56, -0.56])
    late = np.interp(time - lag, [0, 12e-9, 24e-9], [-0.56, 0.56, -0.56])
    outputs = np.clip(gain * (late[:, None] - thresholds[None, :]), -swing, swing)
    return time, level, outputs


def test_thresholds_of_a_known_triangle():
    thresholds = IDEAL + np.linspace(-4e-3, 3e-3, 15)
    time, level, outputs = triangle(thresholds=thresholds)
    found, lag = model_fit.thresholds(time, level, outputs, (0, 12e-9), (12e-9, 24e-9))
    assert found == pytest.approx(thresholds, abs=2e-5)
    assert lag == pytest.approx(np.full(15, 0.2e-9 * 1.12 / 12e-9), rel=1e-3)


def test_an_inverted_output_fails():
    time, level, outputs = triangle()
    with pytest.raises(ValueError):
        model_fit.thresholds(time, level, -outputs, (0, 12e-9), (12e-9, 24e-9))


def test_gains_and_limits_of_known_curves():
    time, level, preamp = triangle(gain=2.5, swing=0.6)
    latch = np.clip(1.4 * preamp, -0.3, 0.3)
    gains = model_fit.transfer(time, level, preamp, latch, IDEAL, (0, 12e-9), (12e-9, 24e-9))
    assert gains["preamp_gain"] == pytest.approx(2.5, rel=1e-3)
    assert gains["track_gain"] == pytest.approx(1.4, rel=1e-3)
    assert gains["preamp_limit"] == pytest.approx(0.6, rel=1e-3)
    assert gains["swing"] == pytest.approx(0.3, rel=1e-3)


# TRACK PATH

GAINS = {"preamp_gain": 2.6, "preamp_limit": 0.6, "track_gain": 1.3, "swing": 0.3}


def test_soft_limit_is_linear_near_zero_and_flat_at_full_steering():
    assert model_fit.soft_limit(0.01, 0.6) == pytest.approx(0.01, rel=1e-3)
    assert model_fit.soft_limit(-0.01, 0.6) == pytest.approx(-0.01, rel=1e-3)
    assert model_fit.soft_limit(5.0, 0.6) == pytest.approx(0.6, rel=1e-6)
    assert model_fit.soft_limit(0.6, 0.6) == pytest.approx(0.6 * np.tanh(1.0))


def sine_chain(tau, delay, step=1e-12, stop=6e-9):
    """A near-Nyquist sine and the model's preamplifier outputs for a known pole and delay."""
    time = np.arange(0, stop, step)
    level = 0.49 * np.sin(2 * np.pi * 242.1875e6 * time)
    late = np.interp(time - delay, time, level, left=level[0])
    drive = model_fit.soft_limit(GAINS["preamp_gain"] * (late[:, None] - IDEAL[None, :]), GAINS["preamp_limit"])
    preamp = np.empty_like(drive)
    p = drive[0]
    for index in range(time.size):
        p = drive[index] + (p - drive[index]) * np.exp(-step / tau)
        preamp[index] = p
    return time, level, preamp


def test_preamp_pole_of_a_known_chain():
    time, level, preamp = sine_chain(0.25e-9, 20e-12)
    fit = model_fit.preamp_pole(time, level, preamp, IDEAL, GAINS, time > 2e-9)
    assert fit["preamp_tau"] == pytest.approx(0.25e-9, rel=0.03)
    assert fit["preamp_delay"] == pytest.approx(20e-12, abs=1e-15)
    assert fit["preamp_rms"] < 2e-3


def test_preamp_pole_needs_outputs_near_zero_and_a_causal_delay():
    time, level, preamp = sine_chain(0.25e-9, 0)
    with pytest.raises(ValueError):
        model_fit.preamp_pole(time, level, preamp + 1.0, IDEAL, GAINS, time > 2e-9)
    with pytest.raises(ValueError):
        model_fit.preamp_errors(time, level, preamp, IDEAL, GAINS, [0.25e-9], [-5e-12], time > 2e-9, 0.15)


def known_latch(preamp, tau, windows, time, step=1e-12):
    """L1 of the model driven by `preamp`, thrown to the far side of its swing at each window."""
    target = np.clip(GAINS["track_gain"] * preamp, -GAINS["swing"], GAINS["swing"])
    latch = np.empty_like(target)
    y = target[0]
    starts = {int(np.searchsorted(time, start)) for start, _ in windows}
    for index in range(time.size):
        if index in starts:
            y = np.where(target[index] > 0, -GAINS["swing"], GAINS["swing"])
        y = target[index] + (y - target[index]) * np.exp(-step / tau)
        latch[index] = y
    return latch


def test_track_pole_of_a_known_latch():
    time, level, preamp = sine_chain(0.25e-9, 0, stop=10e-9)
    rises = np.arange(1, 9) * 1e-9 + 0.05e-9
    falls = rises + 0.5e-9
    windows = model_fit.track_windows(rises, falls, 0, 10e-9, settle=0.0, past=0.0)
    assert len(windows) == 8 and windows[0] == pytest.approx((rises[0], falls[0]))
    latch = known_latch(preamp, 0.15e-9, windows, time)
    fit = model_fit.track_pole(time, preamp, latch, GAINS, windows)
    assert fit["track_tau"] == pytest.approx(0.15e-9, rel=0.03)
    assert fit["track_rms"] < 1e-3


def test_track_windows_need_whole_phases():
    with pytest.raises(ValueError):
        model_fit.track_windows(np.array([1e-9]), np.array([1.5e-9]), 0, 10e-9)
    # A rise whose fall comes after the span is left out.
    windows = model_fit.track_windows(np.array([1e-9, 3e-9, 5e-9]), np.array([2e-9, 4e-9, 6e-9]), 0, 5.5e-9)
    assert len(windows) == 2


def test_pole_search_finds_the_minimum_and_refuses_an_edge():
    tau, error = model_fit.fit_pole(lambda c: (np.log(c / 0.3e-9)) ** 2, 10e-12, 2e-9)
    assert tau == pytest.approx(0.3e-9, rel=0.01)
    with pytest.raises(ValueError):
        model_fit.fit_pole(lambda c: c, 10e-12, 2e-9)


def test_source_pole_of_a_known_filter():
    step = 0.5e-12
    time = np.arange(0, 4e-9, step)
    source = 0.49 * np.sin(2 * np.pi * 242e6 * time)
    pin = np.empty_like(source)
    value = 0.0
    for index, s in enumerate(source):
        value = s + (value - s) * np.exp(-step / 50e-12)
        pin[index] = value
    assert model_fit.source_pole(time, source, pin, 0, 1e-9, 4e-9) == pytest.approx(50e-12, rel=0.02)


# CLOCKED SAMPLES

def clocks(delays, period=2e-9):
    """A pin clock falling at (n + 0.5) periods and a slice clock `delays[n]` later."""
    time = np.arange(0, (len(delays) + 1) * period, 1e-12)
    edges = (np.arange(len(delays)) + 0.5) * period
    clock = np.where((time % period) < period / 2, 0.3, -0.3)
    late = np.concatenate([[0], edges + np.asarray(delays), [np.inf]])
    index = np.searchsorted(late, time, side="right") - 1
    slice_clock = np.where(index % 2 == 0, 0.3, -0.3)
    return time, clock, slice_clock


def test_clock_delay_of_a_known_delay():
    time = np.arange(0, 12e-9, 1e-12)
    clock = 0.3 * np.cos(2 * np.pi * 500e6 * time)
    late = 0.3 * np.cos(2 * np.pi * 500e6 * (time - 0.3e-9))
    assert model_fit.clock_delay(time, clock, late, 0) == pytest.approx(0.3e-9, abs=1e-13)
    with pytest.raises(ValueError):
        model_fit.clock_delay(time, clock, -late, 0)


@pytest.mark.parametrize("order", [(0.40e-9, 0.45e-9), (0.45e-9, 0.40e-9)])
def test_clock_to_output_takes_the_latest_edge(order):
    time = np.arange(0, 10e-9, 1e-12)
    clock = 0.3 * np.cos(2 * np.pi * 500e6 * time)
    edges = adc.crossings(time, clock, rising=False)
    flips = [edges[2] + order[0], edges[3] + order[1]]
    bit = np.where((time > flips[0]) & (time < flips[1]), 0.3, -0.3)
    bits = np.column_stack([bit, -bit, bit, bit])
    assert model_fit.clock_to_output(time, clock, bits, 0) == pytest.approx(0.45e-9, abs=2e-12)


def test_clock_to_output_needs_two_changes():
    time = np.arange(0, 10e-9, 1e-12)
    clock = 0.3 * np.cos(2 * np.pi * 500e6 * time)
    with pytest.raises(ValueError):
        model_fit.clock_to_output(time, clock, np.full((time.size, 4), 0.3), 0)


def test_regeneration_of_a_known_exponential():
    time = np.arange(0, 1e-9, 1e-13)
    latch = -np.where(time < 0.3e-9, 5e-3 - 4e-3 * time / 0.3e-9, 1e-3 * np.exp((time - 0.3e-9) / 90e-12))
    assert model_fit.regeneration(time, latch, 0.25e-9, 1e-9, 0.01, 0.06) == pytest.approx(90e-12, rel=1e-3)
    with pytest.raises(ValueError):
        model_fit.regeneration(time, latch - 0.02, 0.25e-9, 1e-9, 0.01, 0.06)


def test_settling_of_a_known_exponential():
    time = np.arange(0, 300e-9, 0.1e-9)
    signal = np.where(time < 20e-9, 0, 0.7 * (1 - np.exp(-(time - 20e-9) / 10e-9)))
    assert model_fit.settling(time, signal, 20e-9) == pytest.approx(10e-9 * np.log(100), abs=0.2e-9)
    with pytest.raises(ValueError):
        model_fit.settling(time[:500], signal[:500], 20e-9)


def test_clocked_decisions_take_the_input_at_the_aperture():
    """With fast poles each slice decides on the input `aperture` after each falling edge; a
    ramp makes the decisions move with the aperture, the right way."""
    step = 1e-12
    time = np.arange(0, 8e-9, step)
    level = 0.5 * (time - 4e-9) / 4e-9  # 0.125 V/ns from -0.5 V
    falls = np.array([1.025e-9, 3.025e-9, 5.025e-9, 7.025e-9])
    rises = falls - 1e-9
    gains = {"preamp_gain": 50.0, "preamp_limit": 1.0, "track_gain": 10.0, "swing": 0.3}
    poles = {"preamp_tau": 1e-12, "track_tau": 1e-12}
    apertures = np.array([0.1e-9, 0.6e-9])
    decided = model_fit.clocked_decisions(time, level, IDEAL, gains, poles, falls, rises, apertures)
    assert decided.shape == (4, 2, 15)
    for e, edge in enumerate(falls):
        for a, aperture in enumerate(apertures):
            value = 0.5 * (edge + aperture - 4e-9) / 4e-9
            assert decided[e, a].tolist() == (IDEAL < value).tolist()
    assert np.all(decided[:, 1].sum(axis=1) >= decided[:, 0].sum(axis=1))


def test_clocked_hysteresis_holds_the_previous_decision():
    """An input 1 mV above slice 8's threshold, then 1 mV below: with 4 mV of hysteresis the
    slice keeps its first decision, low from the start; with none it follows the input."""
    step = 1e-12
    time = np.arange(0, 8e-9, step)
    level = np.where(time < 4e-9, 1e-3, -1e-3)
    falls = np.array([1.025e-9, 3.025e-9, 5.025e-9, 7.025e-9])
    gains = {"preamp_gain": 5.0, "preamp_limit": 1.0, "track_gain": 2.0, "swing": 0.3}
    found = np.array([0.0])
    for hysteresis, expected in ((0.0, [1, 1, 0, 0]), (4e-3, [0, 0, 0, 0])):
        poles = {"preamp_tau": 1e-12, "track_tau": 1e-12, "hysteresis": hysteresis}
        decided = model_fit.clocked_decisions(time, level, found, gains, poles, falls, falls - 1e-9, [0.1e-9])
        assert decided[:, 0, 0].astype(int).tolist() == expected
    poles["hysteresis"] = 1.5e-3
    level = np.where(time < 4e-9, -1e-3, 1e-3)
    decided = model_fit.clocked_decisions(time, level, found, gains, poles, falls, falls - 1e-9, [0.1e-9])
    assert decided[:, 0, 0].astype(int).tolist() == [0, 0, 1, 1]


def test_mean_hysteresis_of_known_steps():
    assert model.mean_hysteresis([[2e-3, 4e-3], [3e-3, 3e-3]]) == pytest.approx(3e-3)
    assert model.mean_hysteresis([0.0, 0.0]) == 0.0
    with pytest.raises(ValueError):
        model.mean_hysteresis([-2e-3, -4e-3])
    with pytest.raises(ValueError):
        model.mean_hysteresis([2e-3, np.nan])
    with pytest.raises(ValueError):
        model.mean_hysteresis([])


def test_decision_instant_is_the_middle_of_the_best_run():
    apertures = np.arange(10) * 1e-12
    measured = np.array([[True, False], [False, True]])
    decided = np.zeros((2, 10, 2), dtype=bool)
    decided[0, :, 0] = np.arange(10) >= 2      # right from 2 on
    decided[1, :, 1] = np.arange(10) < 8       # right up to 7
    assert model_fit.decision_instant(decided, measured, apertures) == (pytest.approx(4.5e-12), 0)
    assert model_fit.decision_instant(decided[::-1], measured[::-1], apertures) == (pytest.approx(4.5e-12), 0)
    one_wrong = measured.copy()
    one_wrong[0, 1] = True
    assert model_fit.decision_instant(decided, one_wrong, apertures)[1] == 1
    with pytest.raises(ValueError):
        model_fit.decision_instant(decided, ~measured, apertures)
    with pytest.raises(ValueError):
        model_fit.decision_instant(decided[:, :5], measured, apertures)


def test_measured_decisions_read_the_signs_after_each_edge():
    time = np.arange(0, 4e-9, 1e-12)
    outputs = np.where(time[:, None] < 2e-9, IDEAL[None, :] < -0.1, IDEAL[None, :] < 0.2) * 0.6 - 0.3
    decided = model_fit.measured_decisions(time, outputs, [0.5e-9, 2.5e-9], 0.6e-9)
    assert decided.sum(axis=1).tolist() == [6, 11]
    assert decided[0].tolist() == (IDEAL < -0.1).tolist()


def grow(time, start, edge, tau):
    return np.minimum(np.where(time < edge, start, start * np.exp((time - edge) / tau)), 0.3)


def test_regeneration_events_take_only_small_starts():
    time = np.arange(0, 4e-9, 1e-13)
    latch = np.column_stack([grow(time, 2e-3, 1e-9, 90e-12), grow(time, 50e-3, 1e-9, 40e-12)])
    tau, count = model_fit.regeneration_events(time, latch, [1e-9], 0.02, 0.06)
    assert tau == pytest.approx(90e-12, rel=1e-3) and count == 1
    with pytest.raises(ValueError):
        model_fit.regeneration_events(time, latch[:, 1:], [1e-9], 0.02, 0.06)


def test_regeneration_events_leave_out_a_start_too_small_to_grow_in_time():
    # From 1 uV at 90 ps L1 needs 0.99 ns to reach 60 mV, past the 0.9 ns span, so that start
    # is left out. A start of 2 mV, between low/30 and low/2, that stalls below 60 mV fails.
    time = np.arange(0, 4e-9, 1e-13)
    tiny, small = grow(time, 1e-6, 1e-9, 90e-12), grow(time, 2e-3, 1e-9, 90e-12)
    for latch in (np.column_stack([tiny, small]), np.column_stack([small, tiny])):
        tau, count = model_fit.regeneration_events(time, latch, [1e-9], 0.02, 0.06)
        assert tau == pytest.approx(90e-12, rel=1e-3) and count == 1
    with pytest.raises(ValueError):
        model_fit.regeneration_events(time, tiny[:, None], [1e-9], 0.02, 0.06)
    stalled = np.minimum(grow(time, 2e-3, 1e-9, 90e-12), 0.03)
    with pytest.raises(ValueError):
        model_fit.regeneration_events(time, stalled[:, None], [1e-9], 0.02, 0.06)


def test_release_time_of_a_known_rise():
    time = np.arange(0, 300e-9, 0.1e-9)
    signal = np.where(time < 70e-9, 0.0, 1.8)
    assert model_fit.release_time(time, signal, 1.8, 20e-9) == pytest.approx(50e-9, abs=0.1e-9)
    assert model_fit.release_time(time, signal * 2, 3.6, 30e-9) == pytest.approx(40e-9, abs=0.1e-9)


def test_release_time_refuses_a_high_start_a_glitch_or_no_rise():
    time = np.arange(0, 300e-9, 0.1e-9)
    with pytest.raises(ValueError):
        model_fit.release_time(time, np.where(time < 10e-9, 1.8, 0.0) + (time > 60e-9) * 1.8, 1.8, 20e-9)
    with pytest.raises(ValueError):
        model_fit.release_time(time, ((time > 50e-9) & (time < 60e-9) | (time > 80e-9)) * 1.8, 1.8, 20e-9)
    with pytest.raises(ValueError):
        model_fit.release_time(time, np.zeros_like(time), 1.8, 20e-9)


# RECORDS

def write_record(path, codes, warm=2):
    lines = [f"{n} {0.01 * n:.9e} {'xxxx' if n < warm else format(c, '04b')}" for n, c in enumerate(codes)]
    path.write_text("\n".join(lines) + "\n")


def test_record_codes_follow_the_latency(tmp_path):
    write_record(tmp_path / "r.txt", [0, 0, 3, 5, 7, 9, 11, 13])
    with open(tmp_path / "r.txt", "a") as out:
        out.write("# decisions late 2 wrong 1\n")
    assert model.read_decisions(tmp_path / "r.txt") == (2, 1)
    levels, codes = model.read_record(tmp_path / "r.txt", 2, 4)
    assert codes.tolist() == [7, 9, 11, 13][:4]
    assert levels == pytest.approx([0.02, 0.03, 0.04, 0.05])
    assert post.LATENCY == 2


def test_unknown_or_short_records_fail(tmp_path):
    write_record(tmp_path / "r.txt", [0, 0, 3, 5, 7, 9], warm=4)
    with pytest.raises(ValueError):
        model.read_record(tmp_path / "r.txt", 1, 3)
    write_record(tmp_path / "r.txt", [0, 0, 3, 5, 7, 9])
    with pytest.raises(ValueError):
        model.read_record(tmp_path / "r.txt", 2, 4)
    with pytest.raises(ValueError):
        model.read_decisions(tmp_path / "r.txt")


def test_ramp_linearity_sees_a_late_transition():
    step = model.RAMP["step"]
    levels = model.RAMP["start"] + step * (np.arange(model.RAMP["steps"]) + 0.5)
    codes = np.searchsorted(IDEAL, levels, side="right")
    assert model.ramp_linearity(levels, codes) == pytest.approx((0, 0, 0), abs=1e-9)
    moved = IDEAL.copy()
    moved[4] += 0.25 * LSB
    dnl, inl, missing = model.ramp_linearity(levels, np.searchsorted(moved, levels, side="right"))
    assert inl == pytest.approx(0.25, abs=1 / 64)
    assert abs(dnl) == pytest.approx(0.25, abs=1 / 64)
    assert missing == 0


def test_decks_need_both_markers(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include SIGNOFF_HEADER\n")
    with pytest.raises(ValueError):
        model.render(tmp_path / "deck.sp", tmp_path, "h.spice", "n.spice")


def test_control_lines_go_at_the_end_of_the_control_block(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include SIGNOFF_HEADER\n.include SIGNOFF_NETLIST\n"
                                      ".control\ntran 1p 1n\n.endc\n.end\n")
    deck = model.render(tmp_path / "deck.sp", tmp_path, "h.spice", "n.spice", name="out.sp", control=["print x > x.txt"])
    lines = deck.read_text().splitlines()
    assert deck.name == "out.sp"
    assert lines.index("print x > x.txt") == lines.index(".endc") - 1
    assert ".include h.spice" in lines and ".include n.spice" in lines
    (tmp_path / "two.sp").write_text("title\n.include SIGNOFF_HEADER\n.include SIGNOFF_NETLIST\n.endc\n.endc\n")
    with pytest.raises(ValueError):
        model.render(tmp_path / "two.sp", tmp_path, "h.spice", "n.spice", control=["print x"])


# MISMATCH

HEADER = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 reltol=1e-3 klu\n.temp 27\n"


def test_mismatch_header_switches_mismatch_on_at_the_seed(tmp_path):
    (tmp_path / "h.spice").write_text(HEADER)
    assert not model.has_mismatch(tmp_path / "h.spice")
    path = model.mismatch_header(tmp_path / "h.spice", 7, tmp_path / "m.spice")
    text = path.read_text()
    assert ".param MC_MM_SWITCH=1\n" in text and ".option seed=7 reltol=1e-3 klu\n" in text
    assert ".param MC_PR_SWITCH=0\n" in text and ".temp 27\n" in text
    assert model.has_mismatch(path)


@pytest.mark.parametrize("text", [HEADER.replace(".param MC_MM_SWITCH=0\n", ""),
                                  HEADER.replace(".option seed=1 reltol=1e-3 klu\n", ""),
                                  HEADER + ".param MC_MM_SWITCH=1\n"])
def test_a_header_without_one_switch_and_seed_fails(tmp_path, text):
    (tmp_path / "h.spice").write_text(text)
    with pytest.raises(ValueError):
        model.mismatch_header(tmp_path / "h.spice", 2, tmp_path / "m.spice")


NETLIST = """.subckt ladder A B
.ends ladder
.subckt slice VINP VINN VRP VRN CKP CKN VBN VCAS TP TN VDD VSS
X0 VDD TP VSS sky130_fd_pr__res_high_po_0p35 l=5.06
XVRP__amp_p__tail_a amp_p VRP tail_a VSS sky130_fd_pr__nfet_01v8_lvt w=3.33 l=0.25
XVINP__amp_n__tail_a amp_n VINP tail_a VSS sky130_fd_pr__nfet_01v8_lvt w=3.33 l=0.25
.ends slice
"""


def test_probe_is_the_first_input_device_of_slice_8(tmp_path):
    (tmp_path / "n.spice").write_text(NETLIST)
    assert model.probe_device(tmp_path / "n.spice") == \
        "@m.xcore.xslice8.xvinp__amp_n__tail_a.msky130_fd_pr__nfet_01v8_lvt[delvto]"
    (tmp_path / "s.spice").write_text(NETLIST.replace("VINP tail_a", "VINN tail_a"))
    with pytest.raises(ValueError):
        model.probe_device(tmp_path / "s.spice")
    (tmp_path / "e.spice").write_text(".subckt ladder A B\n.ends ladder\n")
    with pytest.raises(ValueError):
        model.probe_device(tmp_path / "e.spice")


def test_probe_file_holds_one_value(tmp_path):
    (tmp_path / "p.txt").write_text("probe = -1.751211951e-03\n")
    assert model.read_probe(tmp_path / "p.txt") == pytest.approx(-1.751211951e-3)
    (tmp_path / "q.txt").write_text("probe = 1\nother = 2\n")
    with pytest.raises(ValueError):
        model.read_probe(tmp_path / "q.txt")
    (tmp_path / "r.txt").write_text("probe -1e-3\n")
    with pytest.raises(ValueError):
        model.read_probe(tmp_path / "r.txt")


def test_slice_sigmas_split_the_outer_slices():
    # Inner slices at +-1 mV, outer ones at +-4 mV, all about a 2 mV mean.
    offsets = np.array([[1e-3] * 15, [-1e-3] * 15]) + 2e-3
    offsets[:, [0, 14]] = np.array([[6e-3, -2e-3], [-2e-3, 6e-3]])
    inner, outer = model.slice_sigmas(offsets)
    assert inner == pytest.approx(np.std([1e-3, -1e-3] * 13, ddof=1))
    assert outer == pytest.approx(np.std([4e-3, -4e-3] * 2, ddof=1))
    swapped_inner, swapped_outer = model.slice_sigmas(offsets, outer=(7, 8))
    assert swapped_inner > inner and swapped_outer == pytest.approx(np.std([1e-3, -1e-3] * 2, ddof=1))
    assert model.slice_sigmas(offsets + 5e-3) == pytest.approx((inner, outer))


@pytest.mark.parametrize("offsets", [np.zeros((1, 15)), np.full((2, 15), np.nan), np.zeros(15)])
def test_slice_sigmas_need_every_slice_at_two_seeds(offsets):
    with pytest.raises(ValueError):
        model.slice_sigmas(offsets)


def test_slice_sigmas_refuse_an_unknown_slice():
    with pytest.raises(ValueError):
        model.slice_sigmas(np.zeros((2, 15)), outer=(1, 16))


def test_staircase_thresholds_lie_half_a_step_below_the_first_high_step():
    time = np.arange(0, 12e-9, 1e-12)
    instants = np.arange(10) * 1e-9 + 0.5e-9
    steps = -5e-3 + 1e-3 * np.arange(10)
    flip = np.array([3.5e-9, 7.5e-9])   # outputs go high between the 4th and 5th and the 8th and 9th reads
    decisions = np.where(time[:, None] > flip[None, :], 0.3, -0.3)
    assert model_fit.staircase_thresholds(time, decisions, instants, steps) == pytest.approx([-1.5e-3, 2.5e-3])
    assert model_fit.staircase_thresholds(time, decisions[:, ::-1], instants, steps) == pytest.approx([2.5e-3, -1.5e-3])
    with pytest.raises(ValueError):
        model_fit.staircase_thresholds(time, np.full((time.size, 1), 0.3), instants, steps)
    with pytest.raises(ValueError):
        model_fit.staircase_thresholds(time, np.full((time.size, 1), -0.3), instants, steps)
    with pytest.raises(ValueError):
        model_fit.staircase_thresholds(time, decisions, instants, steps[::-1])


def test_updown_thresholds_read_both_ways():
    # Levels -2..2 mV up and down again, read at 0.5 ns + 1 ns k. Output 1 is high from the
    # fourth read up (1 mV) to the second read down (1 mV), output 2 from the third read up
    # (0 mV) to the fourth read down (-1 mV).
    time = np.arange(0, 11e-9, 1e-12)
    instants = 0.5e-9 + 1e-9 * np.arange(10)
    steps = 1e-3 * np.arange(-2, 3)
    highs = [(3e-9, 7e-9), (2e-9, 9e-9)]
    decisions = np.column_stack([np.where((time > on) & (time < off), 0.3, -0.3) for on, off in highs])
    rising, falling = model_fit.updown_thresholds(time, decisions, instants, steps)
    assert rising == pytest.approx([0.5e-3, -0.5e-3])
    assert falling == pytest.approx([0.5e-3, -1.5e-3])
    swapped = model_fit.updown_thresholds(time, decisions[:, ::-1], instants, steps)
    assert swapped[0] == pytest.approx(rising[::-1]) and swapped[1] == pytest.approx(falling[::-1])
    with pytest.raises(ValueError):
        model_fit.updown_thresholds(time, decisions, instants[:9], steps)
    with pytest.raises(ValueError):
        model_fit.updown_thresholds(time, np.full((time.size, 1), 0.3), instants, steps)


def test_bias_must_be_steady_at_the_first_sample():
    time = np.arange(0, 100e-9, 1e-9)
    vbn = 0.7 * (1 - np.exp(-time / 5e-9))
    model_fit.bias_steady(time, vbn, 40e-9)
    with pytest.raises(ValueError):
        model_fit.bias_steady(time, vbn, 10e-9)


def test_staircase_file_holds_the_steps_every_centre_and_the_levels_up_and_down(tmp_path):
    staircase = {"settle": 10, "levels": 3, "vstart": -1e-3, "vstep": 1e-3}
    path = model.write_staircase(tmp_path / "l.spice", adc.ideal_transitions(1.0), staircase)
    lines = path.read_text().splitlines()
    assert lines[0] == ".param settle=10 levels=3 vstart=-0.001 vstep=0.001"
    assert lines[1].split()[1] == "centre1=-0.4375" and lines[1].split()[-1] == "centre15=0.4375"
    assert len(lines[1].split()) == 16
    assert lines[2] == "vlevel level 0 pwl(0 -0.001"
    values = [float(word) for word in re.findall(r"\} (\S+)", "\n".join(lines[3:]).rstrip(")"))]
    assert values == [-1e-3, 0.0, 0.0, 1e-3, 1e-3, 1e-3, 1e-3, 0.0, 0.0, -1e-3]
    assert "{sample + (settle + 0)*period + 0.3n + edge}" in lines[3]
    assert lines[-1].endswith(")") and len(lines) == 8
    with pytest.raises(ValueError):
        model.write_staircase(tmp_path / "m.spice", adc.ideal_transitions(1.0), dict(staircase, levels=1))


def test_included_files_replace_their_markers(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include SIGNOFF_HEADER\n.include SIGNOFF_NETLIST\n.include LEVELS\n.end\n")
    deck = model.render(tmp_path / "deck.sp", tmp_path, "h.spice", "n.spice", includes={"LEVELS": "l.spice"})
    assert ".include l.spice" in deck.read_text().splitlines()
    with pytest.raises(ValueError):
        model.render(tmp_path / "deck.sp", tmp_path, "h.spice", "n.spice", includes={"STEPS": "s.spice"})


# THE SEEDS BENCH

def test_agreement_counts_equal_codes():
    assert model_seeds.agreement([1, 2, 3, 4], [1, 2, 3, 4]) == 100.0
    assert model_seeds.agreement([1, 2, 3, 4], [1, 2, 0, 0]) == 50.0
    assert model_seeds.agreement([1, 2, 0, 0], [1, 2, 3, 4]) == 50.0
    assert model_seeds.agreement([4, 3, 2, 1], [1, 2, 3, 4]) == 0.0
    with pytest.raises(ValueError):
        model_seeds.agreement([1, 2, 3], [1, 2, 3, 4])
    with pytest.raises(ValueError):
        model_seeds.agreement([], [])


def test_same_device_needs_equal_nonzero_probes():
    assert model_seeds.same_device(-1.751211951e-3, -1.751211951e-3)
    assert not model_seeds.same_device(-1.751211951e-3, -1.751211951e-3 * 1.001)
    assert not model_seeds.same_device(-1.751211951e-3, 1.751211951e-3)
    assert not model_seeds.same_device(0.0, 0.0)


# THE MODEL IN ICARUS

def parameters(**changes):
    values = {f"threshold_{k}": (k - 8) * LSB for k in range(1, 16)}
    values.update(preamp_gain=100.0, preamp_limit=1.0, preamp_tau=1e-13, track_gain=10.0, swing=0.3,
                  track_tau=1e-13, aperture=100e-12, regen_tau=50e-12, resolve_v=0.15, clk_to_q=300e-12,
                  bias_settle=50e-9, bias_release=30e-9, hysteresis=0.0)
    values.update(changes)
    return values


def compile_bench(tmp_path, bench=ROOT / "benches/model/model_tb.sv"):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    program = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(bench), str(ROOT / "rtl/frameflash_model.sv")],
                   check=True, capture_output=True)
    return program


def write_parameters(path, values, extra=""):
    path.write_text("# test parameters\n" + "".join(f"{k} {v!r}\n" for k, v in values.items()) + extra)
    return path


SINE = ["+record=sine", "+rate=500e6", "+source_tau=1e-13", "+warm=8", "+count=64", "+cycles=31",
        "+amplitude=0.49", "+phase_deg=17"]


def run_model(program, path, out, settings=SINE):
    return subprocess.run(["vvp", "-n", str(program), f"+model_params={path}", f"+out={out}", *settings],
                          capture_output=True, text=True)


def test_ideal_model_quantises_the_input_at_its_sampling_instant(tmp_path):
    program = compile_bench(tmp_path)
    result = run_model(program, write_parameters(tmp_path / "p.txt", parameters()), tmp_path / "out.txt")
    assert result.returncode == 0, result.stdout + result.stderr
    _, codes = model.read_record(tmp_path / "out.txt", 8, 64)
    # Samples are taken 100 ps after each clock crossing, at (n + 0.5) periods + 25 ps.
    instants = (np.arange(8, 72) + 0.5) * 2e-9 + 25e-12 + 100e-12
    source = 0.49 * np.sin(2 * np.pi * 31 / 64 * 500e6 * instants + np.radians(17))
    expected = np.searchsorted(IDEAL, source, side="right")
    assert codes.tolist() == expected.tolist()
    assert adc.enob(codes, 31) == pytest.approx(adc.enob(expected, 31), abs=1e-12)
    assert 3.9 < adc.enob(codes, 31) < 4.2


def test_thresholds_from_the_file_move_the_codes(tmp_path):
    program = compile_bench(tmp_path)
    path = write_parameters(tmp_path / "p.txt", parameters(threshold_13=6 * LSB))
    assert run_model(program, path, tmp_path / "out.txt").returncode == 0
    _, codes = model.read_record(tmp_path / "out.txt", 8, 64)
    assert 12 in codes.tolist() and 13 not in codes.tolist()


@pytest.mark.parametrize("line", ["swing 0.3x", "swing 0.3 0.4", "swingg 0.3", "swing", "swing 0.3\nswing 0.3"])
def test_a_garbled_parameter_file_stops_the_model(tmp_path, line):
    program = compile_bench(tmp_path)
    values = parameters()
    del values["swing"]
    path = write_parameters(tmp_path / "p.txt", values, line + "\n")
    assert run_model(program, path, tmp_path / "out.txt").returncode != 0


def test_a_missing_parameter_file_stops_the_model(tmp_path):
    program = compile_bench(tmp_path)
    assert run_model(program, tmp_path / "none.txt", tmp_path / "out.txt").returncode != 0


def test_codes_are_unknown_in_power_down_and_while_the_bias_settles(tmp_path):
    program = compile_bench(tmp_path, ROOT / "tests/cases/model_power_down_tb.sv")
    result = run_model(program, write_parameters(tmp_path / "p.txt", parameters()), tmp_path / "out.txt", [])
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [line.split() for line in (tmp_path / "out.txt").read_text().splitlines()]
    # PD falls at 41 ns and the bias settles 50 ns later, so the first valid sample is taken at
    # 91.1 ns and read before the second edge after it. PD is high again from 131 ns to 150 ns
    # but for 135 to 145 ns; codes are then unknown to the end of the record at 218.9 ns, and
    # valid from 200 ns on again, read from 204.9 ns.
    assert len(rows) == 110
    for time, pd, code, _ in rows:
        valid = 94 < float(time) < 131 or float(time) > 204
        assert code == ("1001" if valid else "xxxx"), (time, pd, code)


def test_bias_ok_rises_its_release_after_pd_falls_and_never_early(tmp_path):
    program = compile_bench(tmp_path, ROOT / "tests/cases/model_power_down_tb.sv")
    result = run_model(program, write_parameters(tmp_path / "p.txt", parameters()), tmp_path / "out.txt", [])
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [line.split() for line in (tmp_path / "out.txt").read_text().splitlines()]
    # bias_release 30 ns: high from 71 ns until PD rises at 131 ns. The release scheduled by
    # PD's fall at 135 ns would come at 165 ns, after PD has risen again at 145 ns, so it is
    # dropped, and BIAS_OK rises at 180 ns, 30 ns after the last fall.
    for time, pd, _, bias_ok in rows:
        high = 71 < float(time) < 131 or float(time) > 180
        assert bias_ok == ("1" if high else "0"), (time, pd, bias_ok)
    late = run_model(program, write_parameters(tmp_path / "q.txt", parameters(bias_release=60e-9)),
                     tmp_path / "late.txt", [])
    assert late.returncode == 0, late.stdout + late.stderr
    rows = [line.split() for line in (tmp_path / "late.txt").read_text().splitlines()]
    assert [row[3] for row in rows if 95 < float(row[0]) < 101] == ["0", "0", "0"]
    assert [row[3] for row in rows if 101 < float(row[0]) < 107] == ["1", "1", "1"]


def test_a_parameter_file_without_bias_release_stops_the_model(tmp_path):
    program = compile_bench(tmp_path)
    values = parameters()
    del values["bias_release"]
    assert run_model(program, write_parameters(tmp_path / "p.txt", values), tmp_path / "out.txt").returncode != 0


def test_a_bubble_takes_the_encoder_equations_answer(tmp_path):
    # Slice 9 flips below slice 8, so between them slices 1 to 7 and 9 are high: Gray 0101,
    # binary 0110.
    program = compile_bench(tmp_path)
    path = write_parameters(tmp_path / "p.txt", parameters(threshold_9=-0.5 * LSB))
    settings = ["+record=ramp", "+rate=500e6", "+source_tau=1e-13", "+warm=8", "+steps=128",
                f"+start={-LSB}", f"+step={LSB / 64}"]
    assert run_model(program, path, tmp_path / "out.txt", settings).returncode == 0
    levels, codes = model.read_record(tmp_path / "out.txt", 8, 128)
    assert set(codes[(levels > -0.5 * LSB) & (levels < 0)].tolist()) == {6}
    assert set(codes[levels < -0.5 * LSB].tolist()) == {7}
    assert set(codes[levels > 0].tolist()) == {9}


def test_a_sample_on_a_threshold_is_a_wrong_decision(tmp_path):
    # The ramp's levels lie half a step off the thresholds, so a threshold moved by half a
    # step puts samples exactly on it: L1 starts from nothing and never resolves.
    program = compile_bench(tmp_path)
    step = LSB / 64
    path = write_parameters(tmp_path / "p.txt", parameters(threshold_8=0.5 * step))
    settings = ["+record=ramp", "+rate=500e6", "+source_tau=1e-13", "+warm=8", "+steps=16",
                f"+start={-8 * step}", f"+step={step}"]
    assert run_model(program, path, tmp_path / "out.txt", settings).returncode == 0
    assert model.read_decisions(tmp_path / "out.txt") == (0, 1)


def test_outer_sigma_draws_offsets_of_slices_1_and_15_alone(tmp_path):
    program = compile_bench(tmp_path)
    path = write_parameters(tmp_path / "p.txt", parameters())
    assert run_model(program, path, tmp_path / "plain.txt").returncode == 0
    _, plain = model.read_record(tmp_path / "plain.txt", 8, 64)
    moved = {}
    for name, sigmas in (("outer", ["+offset_sigma=0", "+offset_sigma_outer=0.03"]),
                         ("inner", ["+offset_sigma=0.03", "+offset_sigma_outer=0"])):
        result = run_model(program, path, tmp_path / f"{name}.txt", SINE + sigmas + ["+seed=3"])
        assert result.returncode == 0, result.stdout + result.stderr
        _, codes = model.read_record(tmp_path / f"{name}.txt", 8, 64)
        changed = codes != plain
        assert np.any(changed)
        moved[name] = set(np.concatenate([codes[changed], plain[changed]]).tolist())
    assert moved["outer"] <= {0, 1, 14, 15}
    assert not moved["inner"] <= {0, 1, 14, 15}


def test_hysteresis_moves_the_threshold_of_a_rising_ramp(tmp_path):
    # Every sample before the flip was decided low, so a rising ramp flips half the hysteresis
    # above the threshold: 4 steps of hysteresis move the first high sample of slice 8 by 2.
    program = compile_bench(tmp_path)
    step = LSB / 64
    settings = ["+record=ramp", "+rate=500e6", "+source_tau=1e-13", "+warm=8", "+steps=16",
                f"+start={-8 * step}", f"+step={step}"]
    first = {}
    for hysteresis in (0.0, 4 * step):
        # The push on L1 is the hysteresis through the static gains, so they must be the
        # converter's, not the near-ideal ones of the other records.
        path = write_parameters(tmp_path / "p.txt", parameters(preamp_gain=2.6, preamp_limit=0.6, track_gain=1.3,
                                                               hysteresis=hysteresis))
        assert run_model(program, path, tmp_path / "out.txt", settings).returncode == 0
        levels, codes = model.read_record(tmp_path / "out.txt", 8, 16)
        first[hysteresis] = float(levels[np.argmax(codes >= 8)])
    assert first[0.0] == pytest.approx(0.5 * step)
    assert first[4 * step] == pytest.approx(2.5 * step)
