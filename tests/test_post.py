import pathlib
import re

import numpy as np
import pytest

from python import adc, post

PERIOD = 2e-9
LSB = 1.0 / 16
RAMP = (np.arange(-8 * 9, 8 * 9) + 0.5) * LSB / 8  # eighth-LSB steps, half a step off every threshold
SWING = 0.3


# SYNTHETIC RUNS
# The pin clock is a cosine, so it falls through zero at (n + 1/4) periods. The code of
# sample n starts to show `delay` after edge n + 1 and takes `rise` to swing through.

def falling_edges(count, period=PERIOD):
    return (np.arange(count) + 0.25) * period


def bit_wave(time, codes, edges, bit, delay, rise):
    turns = edges[1:len(codes) + 1] + delay
    shown = np.searchsorted(turns, time, side="right") - 1
    new = np.where((codes[np.clip(shown, 0, None)] >> bit) & 1, SWING, -SWING)
    old = np.where((codes[np.clip(shown - 1, 0, None)] >> bit) & 1, SWING, -SWING)
    share = np.clip((time - turns[np.clip(shown, 0, None)]) / rise, 0, 1) if rise > 0 else 1.0
    return np.where(shown >= 0, old + (new - old) * share, old)


def run_waves(codes, levels, period=PERIOD, delays=(0.25,) * 4, rise=0.0, extra_periods=4, points=200):
    """Time, pin clock, stepped input and the four bits, MSB first, of a converter giving
    `codes` for the input `levels`, one a period; delays are in periods."""
    codes = np.asarray(codes, dtype=int)
    count = len(codes) + extra_periods
    time = np.linspace(0, count * period, count * points + 1)
    edges = falling_edges(count, period)
    clock = np.cos(2 * np.pi * time / period)
    cycle = np.minimum((time / period).astype(int), len(levels) - 1)
    bits = [bit_wave(time, codes, edges, bit, delay * period, rise * period)
            for bit, delay in zip((3, 2, 1, 0), delays)]
    return time, [clock, np.asarray(levels)[cycle], *bits]


def save(folder, time, columns, names=post.COLUMNS, extra=""):
    header = "time " + " ".join(names)
    np.savetxt(folder / "wave.txt", np.column_stack([time, *columns]), header=header, comments="")
    (folder / "stimulus.txt").write_text(extra)


def quantise(levels, thresholds=None):
    thresholds = adc.ideal_transitions(1.0) if thresholds is None else thresholds
    return np.searchsorted(thresholds, levels, side="right")


def ramp_stimulus(step=LSB / 8):
    return f"first 0\ncount {len(RAMP)}\nstep {step}\nfull_scale 1.0\n"


def write_run(folder, levels, thresholds=None, extra=""):
    time, columns = run_waves(quantise(levels, thresholds), levels)
    save(folder, time, columns, extra=extra)


# RAMP

def test_ramp_of_ideal_converter(tmp_path):
    write_run(tmp_path, RAMP, extra=ramp_stimulus())
    figures = post.ramp(tmp_path)
    assert figures["missing_codes"] == 0
    assert figures["transition_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["sparkles"] == 0


def test_ramp_sees_a_late_transition(tmp_path):
    thresholds = adc.ideal_transitions(1.0).copy()
    thresholds[2] += 0.75 * LSB
    write_run(tmp_path, RAMP, thresholds, extra=ramp_stimulus())
    figures = post.ramp(tmp_path)
    assert figures["transition_error_lsb"] == pytest.approx(0.75)
    assert figures["inl_lsb"] == pytest.approx(0.75)
    assert figures["sparkles"] == 0


@pytest.mark.parametrize("planted, moved", [(0, 0.125), (15, -0.125)])
def test_ramp_counts_one_planted_sparkle(tmp_path, planted, moved):
    codes = quantise(RAMP)
    middle = len(RAMP) // 2 + 3  # ideal code 8
    assert codes[middle] == 8
    codes[middle] = planted
    time, columns = run_waves(codes, RAMP)
    save(tmp_path, time, columns, extra=ramp_stimulus())
    figures = post.ramp(tmp_path)
    assert figures["sparkles"] == 1
    # Code density spreads the sparkle over half the transitions by one step, an eighth of
    # an LSB, so missing codes and transition error alone would not show it.
    assert figures["missing_codes"] == 0
    assert figures["inl_lsb"] == pytest.approx(moved)
    assert figures["transition_error_lsb"] <= 0.125 + 1e-9


def test_ramp_with_an_undecided_bit_fails(tmp_path):
    time, columns = run_waves(quantise(RAMP), RAMP)
    edges = falling_edges(len(RAMP) + 4)
    sample = 80
    held = (time > edges[sample + 1]) & (time < edges[sample + 2] + 0.5 * PERIOD)
    columns[4][held] = 0.02  # bit 1 never leaves the undecided band in that output period
    save(tmp_path, time, columns, extra=ramp_stimulus())
    with pytest.raises(ValueError, match="undecided in the output period of sample 80"):
        post.ramp(tmp_path)


def test_window_reader_follows_bits_skewed_against_each_other_and_the_clock(tmp_path):
    # Bit 0 swings from 0.95 periods after its opening edge, so at 100 ps before the clock
    # falls it still shows the sample before; bit 3 is through its swing by 0.7 periods.
    delays = (0.55, 0.7, 0.8, 0.95)
    codes = quantise(RAMP)
    time, columns = run_waves(codes, RAMP, delays=delays, rise=0.15)
    edges = adc.crossings(time, columns[0], rising=False)
    instants = edges[post.LATENCY:post.LATENCY + len(RAMP)] - 100e-12
    fixed = adc.codes(np.column_stack([np.interp(instants, time, bit) for bit in columns[2:]]))
    late = np.nonzero(np.diff(codes & 1))[0] + 1
    assert np.array_equal(np.nonzero(fixed != codes)[0], late)
    wave = dict(zip(post.COLUMNS, columns))
    levels, found = post.sampled(time, wave, 0, len(RAMP))
    assert np.array_equal(found, codes)
    assert np.allclose(levels, RAMP)


@pytest.mark.parametrize("period, delays", [
    (PERIOD, (0.8, 0.9, 0.97, 1.05)),
    (0.5e-9, (0.8, 0.85, 0.92, 1.0)),  # 400 to 500 ps, as the transistors at 2 GS/s
])
def test_window_reader_follows_bits_that_straddle_the_next_clock_edge(tmp_path, period, delays):
    codes = quantise(RAMP)
    time, columns = run_waves(codes, RAMP, period=period, delays=delays, rise=0.1)
    _, found = post.sampled(time, dict(zip(post.COLUMNS, columns)), 0, len(RAMP))
    assert np.array_equal(found, codes)


def test_ramp_at_two_gigasamples_with_a_short_window(tmp_path):
    period = 0.5e-9
    codes = quantise(RAMP)
    time, columns = run_waves(codes, RAMP, period=period, delays=(0.5,) * 4)
    edges = falling_edges(len(RAMP) + 4, period)
    # Each bit rests undecided for the first 65 % of its output period, as a latch would
    # that regenerates late, so only 35 % of the period is valid.
    phase = ((time - edges[0] - 0.5 * period) / period) % 1.0
    for bit in columns[2:]:
        bit[phase < 0.65] = 0.0
    instants = edges[post.LATENCY:post.LATENCY + len(RAMP)] - 100e-12
    assert np.all(np.abs(np.interp(instants, time, columns[5])) < post.DECIDED)
    save(tmp_path, time, columns, extra=ramp_stimulus())
    figures = post.ramp(tmp_path)
    assert figures["missing_codes"] == 0
    assert figures["transition_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["sparkles"] == 0


# OUTPUT TIMING
# A bit swings linearly through its 0.6 V in `rise` periods, so it leaves its old side (half
# of 0.3 V) a quarter of the rise after its turn and reaches the new side three quarters in.

@pytest.mark.parametrize("delays", [(0.2, 0.3, 0.4, 0.6), (0.6, 0.4, 0.3, 0.2)])
def test_output_timing_of_skewed_bits_in_either_order(delays):
    codes = quantise(RAMP)
    time, columns = run_waves(codes, RAMP, delays=delays, rise=0.1)
    figures = post.timing_figures(time, dict(zip(post.COLUMNS, columns)), 0, len(RAMP))
    for bit, delay in zip((3, 2, 1, 0), delays):
        assert figures[f"bit{bit}_delay_ps"] == pytest.approx((delay + 0.075) * PERIOD * 1e12, abs=1)
        assert figures[f"bit{bit}_hold_ps"] == pytest.approx((delay + 0.025) * PERIOD * 1e12, abs=1)
    assert figures["clock_to_output_max_ps"] == pytest.approx(0.675 * PERIOD * 1e12, abs=1)
    assert figures["clock_to_output_min_ps"] == pytest.approx(0.225 * PERIOD * 1e12, abs=1)
    assert figures["valid_window_ps"] == pytest.approx(0.55 * PERIOD * 1e12, abs=2)
    assert figures["valid_window_pct"] == pytest.approx(55, abs=0.1)


def test_output_timing_window_shrinks_with_a_dip_and_fails_undecided():
    codes = quantise(RAMP)
    time, columns = run_waves(codes, RAMP, delays=(0.25,) * 4, rise=0.1)
    wave = dict(zip(post.COLUMNS, columns))
    assert post.timing_figures(time, wave, 0, len(RAMP))["valid_window_pct"] == pytest.approx(95, abs=0.1)

    # Bit 2 dips to 0.1 V for 0.2 periods, from 0.05 periods after the edge that closes
    # sample 40's output period: it still reads right, but a register may not take it.
    edges = adc.crossings(time, columns[0], rising=False)
    dip = (time > edges[42] + 0.05 * PERIOD) & (time < edges[42] + 0.25 * PERIOD)
    columns[3][dip] = 0.1 * np.sign(columns[3][dip])
    wave = dict(zip(post.COLUMNS, columns))
    figures = post.timing_figures(time, wave, 0, len(RAMP))
    assert figures["bit2_hold_ps"] == pytest.approx(0.05 * PERIOD * 1e12, abs=11)
    assert figures["valid_window_pct"] == pytest.approx(100 - 32.5 + 5, abs=0.6)

    held = (time > edges[42] + 0.2 * PERIOD) & (time < edges[43] + 0.35 * PERIOD)
    columns[3][held] = 0.1 * np.sign(columns[3][held])  # read, but never past half its level
    with pytest.raises(ValueError, match="bit 2 of sample 41 never reaches half its level"):
        post.timing_figures(time, dict(zip(post.COLUMNS, columns)), 0, len(RAMP))

    columns[3][(time > edges[42] + 0.2 * PERIOD) & (time < edges[43] + 0.35 * PERIOD)] = 0.02
    with pytest.raises(ValueError, match="undecided in the output period of sample 41"):
        post.timing_figures(time, dict(zip(post.COLUMNS, columns)), 0, len(RAMP))


def test_bit_delays_are_each_bits_own():
    codes = quantise(RAMP)
    time, columns = run_waves(codes, RAMP, delays=(0.2, 0.3, 0.4, 0.6), rise=0.1)
    edges = adc.crossings(time, columns[0], rising=False)
    delays = post.bit_delays(time, dict(zip(post.COLUMNS, columns)), edges)
    # The swing's zero crossing lies half way through its rise.
    assert np.allclose(delays, (np.array([0.2, 0.3, 0.4, 0.6]) + 0.05) * PERIOD, atol=2e-12)


def test_circular_mean_wraps_across_the_edge():
    assert post.circular_mean([0.95, 0.07]) == pytest.approx(0.01, abs=1e-9)
    assert post.circular_mean([0.07, 0.95]) == pytest.approx(0.01, abs=1e-9)
    assert post.circular_mean([0.2, 0.4]) == pytest.approx(0.3, abs=1e-9)


def test_sparkles_count_codes_more_than_one_off():
    levels = np.array([-0.5, -0.01, 0.01, 0.3, 0.49])
    assert post.sparkles(levels, np.array([0, 7, 8, 12, 15]), 1.0) == 0
    assert post.sparkles(levels, np.array([1, 6, 9, 12, 15]), 1.0) == 0
    assert post.sparkles(levels, np.array([2, 7, 8, 12, 0]), 1.0) == 2
    with pytest.raises(ValueError):
        post.sparkles(levels, np.array([0, 7, 8]), 1.0)
    with pytest.raises(ValueError):
        post.sparkles(np.array([np.nan]), np.array([0]), 1.0)


# SINE

def test_sine_of_ideal_converter(tmp_path):
    count, cycles = 64, 31
    levels = 0.499 * np.sin(2 * np.pi * cycles * np.arange(count) / count + 0.3)
    write_run(tmp_path, levels, extra=f"first 0\ncount {count}\ncycles {cycles}\n")
    assert 3.8 < post.sine(tmp_path)["enob"] < 4.3


# WAKE
# The input runs 15 cycles in 32 samples, so it repeats every 32 samples and moves up to
# 0.66 mV/ps. CKS falls 0.3 ns after the pin clock, and the slices decide on the input
# 0.36 ns before that.

WAKE_PERIODS = 96  # edges at 0.5 to 190.5 ns; 94 samples show a code, the last 32 the record
RECORD = 32
SLICE_DELAY = 0.3e-9
TRACK = 0.36e-9
READY = 40.1e-9
BIAS_OK = 20.3e-9
POWER_DOWN = 10e-9  # PD falls
WAKE_STIMULUS = "vdd 1.8\nfull_scale 1.0\nrelease 1e-9\nwake_count 3\nseq_period 2e-9\nrecord 32\npower_down 1\n"


def wake_input(time):
    return 0.45 * np.sin(2 * np.pi * 15 / RECORD / PERIOD * time + 0.2)


def wake_codes(planted=None, late=0.0, late_from=0):
    instants = falling_edges(WAKE_PERIODS) + SLICE_DELAY - TRACK
    instants[late_from:] += late
    codes = quantise(wake_input(instants))
    for sample, code in (planted or {}).items():
        codes[sample] = code
    return codes


def wake_run(decided_from=18, slice_delay=SLICE_DELAY, ready=None, vdd=1.8, planted=None, cks_from=0.0,
             bias_ok=None, late=0.0, late_from=0, supply=None):
    """Waves of a wake run of an ideal converter sampling at the slices' clock, with its bits
    undecided for the samples before `decided_from`; `planted` maps samples to codes, and
    samples from `late_from` on are taken `late` s after the slices' instant."""
    time = np.linspace(0, WAKE_PERIODS * PERIOD, WAKE_PERIODS * 200 + 1)
    edges = falling_edges(WAKE_PERIODS)
    codes = wake_codes(planted, late, late_from)
    clock = np.cos(2 * np.pi * time / PERIOD)
    bits = [bit_wave(time, codes, edges, bit, 0.25 * PERIOD, 0.05 * PERIOD) for bit in (3, 2, 1, 0)]
    for bit in bits:
        bit[time < edges[decided_from + 1] + 0.3 * PERIOD] = 0.0  # until the swing is through
    slice_clock = 0.3 * np.cos(2 * np.pi * (time - slice_delay) / PERIOD)
    slice_clock[time < cks_from] = 0.0
    ready = np.where(time > READY, vdd, 0.0) if ready is None else ready(time)
    bias_ok = np.where(time > BIAS_OK, vdd, 0.0) if bias_ok is None else bias_ok(time)
    pd = np.where(time < POWER_DOWN, vdd, 0.0)
    supply = np.full(time.size, vdd) if supply is None else supply(time)
    return time, [clock, wake_input(time), *bits, ready, slice_clock, bias_ok, pd, supply]


def save_wake(folder, waves, extra=WAKE_STIMULUS):
    time, columns = waves
    save(folder, time, columns, names=post.WAKE_COLUMNS, extra=extra)


def clear_samples(after=READY, far=True):
    """Judged samples after READY whose input at the slices' instant lies more (or less) than
    a quarter LSB from every threshold, and whose ideal code is below 14."""
    edges = falling_edges(WAKE_PERIODS - post.LATENCY - RECORD)
    levels = wake_input(edges + SLICE_DELAY - TRACK)
    distance = np.min(np.abs(levels[:, None] - adc.ideal_transitions(1.0)[None, :]), axis=1) / LSB
    chosen = (edges >= after) & ((distance > 0.3) if far else (distance < 0.2)) & (quantise(levels) < 14)
    return np.nonzero(chosen)[0]


def test_wake_of_ideal_converter_at_the_slices_instant(tmp_path):
    save_wake(tmp_path, wake_run())
    figures = post.wake(tmp_path)
    assert figures["ready_ns"] == pytest.approx(39.1, abs=0.02)
    assert figures["bias_ok_rises"] == 1
    assert figures["ready_after_bias_ok_ns"] == pytest.approx(19.8, abs=0.02)
    assert figures["bias_ok_at_ready_pct"] == pytest.approx(100)
    assert figures["bias_ok_least_after_ready_pct"] == pytest.approx(100)
    assert figures["bias_ok_power_down_v"] == 0
    assert figures["code_error_lsb"] == 0
    assert figures["exact_code_errors"] == 0
    assert figures["samples_after_ready"] == 42  # edges at 40.5 to 122.5 ns, before the last record
    assert figures["cks_delay_ps"] == pytest.approx(300, abs=1)
    assert figures["track_delay_ps"] == pytest.approx(360, abs=20)
    assert figures["track_fit_error_lsb"] == 0
    # Samples up to 34.5 ns are undecided; count 1 would raise READY at 36.1 ns.
    assert figures["least_wake_count"] == 1


def test_wake_counts_samples_taken_50_ps_late_after_ready(tmp_path):
    # Samples 20 to 61 are taken 50 ps late, the last record on time, as if READY came
    # before the clock had settled. Five of the 42 codes move, all clear of the thresholds
    # by an eighth of an LSB at the true instant; the delay fitted on 32 samples is known to
    # a few tens of ps, which can put two of them inside the margin.
    time, columns = wake_run(late=50e-12, late_from=20)
    codes = wake_codes(late=50e-12, late_from=20)
    codes[62:] = wake_codes()[62:]
    edges = falling_edges(WAKE_PERIODS)
    columns[2:6] = [bit_wave(time, codes, edges, bit, 0.25 * PERIOD, 0.05 * PERIOD) for bit in (3, 2, 1, 0)]
    for bit in columns[2:6]:
        bit[time < edges[19] + 0.3 * PERIOD] = 0.0
    save_wake(tmp_path, (time, columns))
    figures = post.wake(tmp_path)
    assert np.count_nonzero(codes[20:62] != wake_codes()[20:62]) == 5
    assert figures["code_error_lsb"] == 1
    assert 3 <= figures["exact_code_errors"] <= 5

    # The same converter sampling late throughout repeats its codes: latency, not a wake error.
    save_wake(tmp_path, wake_run(late=50e-12, late_from=0))
    assert post.wake(tmp_path)["exact_code_errors"] == 0


def test_wake_takes_the_input_at_the_slices_instant_before_the_fall_of_cks():
    time, columns = wake_run(slice_delay=0.43e-9)
    edges, taken, levels, codes, errors, delay, misses = post.wake_samples(
        time, dict(zip(post.WAKE_COLUMNS, columns)), 1.0, READY)
    assert np.allclose(taken - edges, 0.43e-9 - delay, atol=1e-13)
    assert delay == pytest.approx(TRACK + 0.13e-9, abs=20e-12) and misses == 0
    assert np.allclose(levels, wake_input(taken), atol=1e-4)
    assert np.all(codes[:18] == -1) and np.all(np.isinf(errors[:18]))
    assert np.array_equal(codes[18:], wake_codes()[18:len(codes)])


def test_wake_counts_exact_code_errors_only_clear_of_the_thresholds(tmp_path):
    far, near = clear_samples(far=True), clear_samples(far=False)
    codes = wake_codes()
    planted = {far[0]: codes[far[0]] + 1, far[1]: codes[far[1]] + 1, near[0]: codes[near[0]] + 1}
    save_wake(tmp_path, wake_run(planted=planted))
    figures = post.wake(tmp_path)
    assert figures["exact_code_errors"] == 2
    assert figures["code_error_lsb"] == 1


def test_wake_judges_against_the_last_record_not_the_ideal_converter(tmp_path):
    # A converter whose top threshold sits an LSB high gives the same wrong code in every
    # record, as the slow corners' dynamic loss does near the peaks: no wake error.
    thresholds = adc.ideal_transitions(1.0).copy()
    thresholds[-1] += LSB
    codes = quantise(wake_input(falling_edges(WAKE_PERIODS) + SLICE_DELAY - TRACK), thresholds)
    assert np.any(codes != wake_codes())
    planted = dict(enumerate(codes))
    save_wake(tmp_path, wake_run(planted=planted))
    figures = post.wake(tmp_path)
    assert figures["code_error_lsb"] == 0
    assert figures["exact_code_errors"] == 0


@pytest.mark.parametrize("errors", [(2, 1), (1, 2)])
def test_wake_takes_the_largest_code_error_in_either_order(tmp_path, errors):
    # Count k raises READY at 34.1 + 2k ns, and an error of 1 LSB is within the limit, so the
    # least count is the first whose READY follows the sample 2 LSB off.
    far = clear_samples(far=True)
    codes = wake_codes()
    planted = {far[0]: codes[far[0]] + errors[0], far[1]: codes[far[1]] + errors[1]}
    save_wake(tmp_path, wake_run(planted=planted))
    figures = post.wake(tmp_path)
    assert figures["code_error_lsb"] == 2
    assert figures["exact_code_errors"] == 2
    bad = falling_edges(WAKE_PERIODS)[far[int(np.argmax(errors))]]
    assert figures["least_wake_count"] == int(np.floor((bad - 34.1e-9) / 2e-9)) + 1


def test_wake_times_ready_at_half_the_final_supply(tmp_path):
    # READY follows a supply that ramps to 1.62 V: it crosses 0.81 V 5 ns into its 10 ns rise,
    # where half of 1.8 V would be reached 0.56 ns later.
    def ready(time):
        return np.clip((time - 36e-9) / 10e-9, 0, 1) * 1.62
    stimulus = WAKE_STIMULUS.replace("vdd 1.8", "vdd 1.62")
    save_wake(tmp_path, wake_run(ready=ready, vdd=1.62, cks_from=20e-9), extra=stimulus)
    figures = post.wake(tmp_path)
    assert figures["ready_ns"] == pytest.approx(40.0, abs=0.02)
    assert figures["samples_after_ready"] == 41  # from 42.5 ns
    assert figures["code_error_lsb"] == 0


def test_wake_without_slice_clock_before_ready_counts_those_samples_bad(tmp_path):
    # CKS swings from 39 ns only, so the decided samples at 38.5 ns and before have no
    # sampling instant: count 3 is the first whose READY (40.1 ns) follows them.
    save_wake(tmp_path, wake_run(decided_from=10, cks_from=39e-9))
    assert post.wake(tmp_path)["least_wake_count"] == 3


def test_wake_counts_every_rise_of_bias_ok(tmp_path):
    # A pulse to 1.0 V at 15 ns, then the real rise at 20.3 ns: two rises.
    def bias_ok(time):
        return np.where((time > 15e-9) & (time < 16e-9), 1.0, 0.0) + np.where(time > BIAS_OK, 1.8, 0.0)
    save_wake(tmp_path, wake_run(bias_ok=bias_ok))
    figures = post.wake(tmp_path)
    assert figures["bias_ok_rises"] == 2
    assert figures["ready_after_bias_ok_ns"] == pytest.approx(25.1, abs=0.02)


def test_wake_reads_bias_ok_at_and_after_ready(tmp_path):
    # BIAS_OK drops to a sixth of the supply from 50 to 52 ns.
    def bias_ok(time):
        return np.where(time > BIAS_OK, 1.8, 0.0) - np.where((time > 50e-9) & (time < 52e-9), 1.5, 0.0)
    save_wake(tmp_path, wake_run(bias_ok=bias_ok))
    figures = post.wake(tmp_path)
    assert figures["bias_ok_at_ready_pct"] == pytest.approx(100)
    assert figures["bias_ok_least_after_ready_pct"] == pytest.approx(100 / 6, abs=0.1)
    assert figures["bias_ok_rises"] == 2


def test_wake_reads_bias_ok_in_power_down(tmp_path):
    # High at 5 ns, inside power-down, and again at the real rise.
    def bias_ok(time):
        return np.where((time > 5e-9) & (time < 6e-9), 0.7, 0.0) + np.where(time > BIAS_OK, 1.8, 0.0)
    save_wake(tmp_path, wake_run(bias_ok=bias_ok))
    figures = post.wake(tmp_path)
    assert figures["bias_ok_power_down_v"] == pytest.approx(0.7)
    assert figures["bias_ok_rises"] == 1  # 0.7 V stays under half the supply


def test_wake_without_power_down_reads_no_power_down_level(tmp_path):
    time, columns = wake_run()
    columns[post.WAKE_COLUMNS.index("pd")] = np.zeros(time.size)
    save_wake(tmp_path, (time, columns), extra=WAKE_STIMULUS.replace("power_down 1", "power_down 0"))
    assert "bias_ok_power_down_v" not in post.wake(tmp_path)
    save_wake(tmp_path, (time, columns))
    with pytest.raises(ValueError, match="PD is never high"):
        post.wake(tmp_path)


def test_wake_refuses_garbled_or_missing_input(tmp_path):
    time, columns = wake_run()
    save(tmp_path, time, columns[:-1], names=post.WAKE_COLUMNS[:-1], extra=WAKE_STIMULUS)
    with pytest.raises(ValueError, match="columns"):
        post.wake(tmp_path)

    for key in ("wake_count 3\n", "record 32\n", "power_down 1\n"):
        save_wake(tmp_path, wake_run(), extra=WAKE_STIMULUS.replace(key, ""))
        with pytest.raises(KeyError):
            post.wake(tmp_path)

    save_wake(tmp_path, wake_run(), extra=WAKE_STIMULUS.replace("record 32", "record 70"))
    with pytest.raises(ValueError, match="samples follow READY"):
        post.wake(tmp_path)

    save_wake(tmp_path, wake_run(cks_from=60e-9))
    with pytest.raises(ValueError, match="slices' clock"):
        post.wake(tmp_path)

    save_wake(tmp_path, wake_run(decided_from=21))
    with pytest.raises(ValueError, match="undecided after READY"):
        post.wake(tmp_path)

    save_wake(tmp_path, wake_run(ready=lambda time: np.where((time > 30e-9) & (time < 32e-9) | (time > READY), 1.8, 0.0)))
    with pytest.raises(ValueError, match="READY rose 2 times"):
        post.wake(tmp_path)

    save_wake(tmp_path, wake_run(bias_ok=lambda time: np.where(time > 45e-9, 1.8, 0.0)))
    with pytest.raises(ValueError, match="before BIAS_OK"):
        post.wake(tmp_path)

    time, columns = wake_run()
    columns[1][500] = np.nan
    save_wake(tmp_path, (time, columns))
    with pytest.raises(ValueError, match="non-finite"):
        post.wake(tmp_path)


# BIAS_OK AND THE LAST RECORD

def test_rises_need_the_low_level_between_them():
    time = np.linspace(0, 10, 1001)
    signal = np.interp(time, [0, 1, 2, 3, 4, 5, 6, 7, 8], [0, 1, 1, 0.4, 1, 1, 0.1, 1, 1])
    # 0.4 stays above the low level, so the second climb is no rise.
    assert np.allclose(post.rises(time, signal, 0.3, 0.5), [0.5, 6 + 4 / 9])
    assert np.allclose(post.rises(time, 1 - signal, 0.3, 0.5), [2 + 0.5 / 0.6, 5 + 0.5 / 0.9])  # the start is no rise
    assert post.rises(time, np.full(time.size, 0.2), 0.3, 0.5).size == 0
    with pytest.raises(ValueError, match="low level"):
        post.rises(time, signal, 0.5, 0.3)
    with pytest.raises(ValueError):
        post.rises(time[:-1], signal, 0.3, 0.5)


def test_power_down_peak_skips_the_entry_and_low_supply():
    time = np.linspace(0, 20e-9, 2001)
    pd = np.where((time > 2e-9) & (time < 12e-9), 1.8, 0.0)
    supply = np.full(time.size, 1.8)
    bias_ok = np.where(time < 2.5e-9, 1.8, 0.0)  # falls 0.5 ns into power-down
    assert post.power_down_peak(time, pd, supply, bias_ok) == 0
    bias_ok[(time > 8e-9) & (time < 9e-9)] = 0.4
    assert post.power_down_peak(time, pd, supply, bias_ok) == pytest.approx(0.4)
    bias_ok[(time > 8e-9) & (time < 9e-9)] = 0.0
    bias_ok[(time > 13e-9) & (time < 14e-9)] = 0.9  # after PD falls
    assert post.power_down_peak(time, pd, supply, bias_ok) == 0
    with pytest.raises(ValueError, match="never high"):
        post.power_down_peak(time, pd, np.full(time.size, 0.05), bias_ok)
    with pytest.raises(ValueError, match="equal"):
        post.power_down_peak(time, pd, supply[:-1], bias_ok)


def test_record_errors_against_the_same_phase_of_the_last_record():
    codes = np.array([-1, 9, 3, 7, 1, 5, 4, 8, 1, 5])  # records of 4: the last is 4 8 1 5... of phase 2
    errors, expected = post.record_errors(codes, 4)
    # The last record starts at sample 6, so sample k is judged against sample 6 + (k - 6) % 4.
    assert np.array_equal(expected, [1, 5, 4, 8, 1, 5])
    assert np.array_equal(errors, [np.inf, 4, 1, 1, 0, 0])
    with pytest.raises(ValueError, match="undecided in the last record"):
        post.record_errors(np.array([1, 2, 3, 4, 5, 6, 7, -1]), 4)
    with pytest.raises(ValueError, match="none before a last record"):
        post.record_errors(codes, 10)


# The input sweeps 1.2 V in 10 ns, about 2 LSB a ns, and each code is taken at its instant
# less the delay, so the delay is pinned to a few ps.
SWEEP_INSTANTS = np.arange(200) * 0.05e-9 + 1e-9
SWEEP_TIME = np.linspace(0, 12e-9, 24001)
SWEEP = (SWEEP_TIME - 6e-9) * 0.12e9


@pytest.mark.parametrize("delay", [0.2e-9, 0.4e-9])
def test_track_delay_finds_a_known_delay(delay):
    codes = quantise(np.interp(SWEEP_INSTANTS - delay, SWEEP_TIME, SWEEP))
    found, misses = post.track_delay(SWEEP_TIME, SWEEP, SWEEP_INSTANTS, codes, 1.0)
    assert found == pytest.approx(delay, abs=4e-12)
    assert misses == 0


def test_track_delay_leaves_a_planted_error_in_the_fit():
    codes = quantise(np.interp(SWEEP_INSTANTS - 0.3e-9, SWEEP_TIME, SWEEP))
    codes[100] += 2
    found, misses = post.track_delay(SWEEP_TIME, SWEEP, SWEEP_INSTANTS, codes, 1.0)
    assert found == pytest.approx(0.3e-9, abs=4e-12)
    assert misses == 2


def test_track_delay_refuses_garbled_input():
    codes = quantise(np.interp(SWEEP_INSTANTS, SWEEP_TIME, SWEEP))
    with pytest.raises(ValueError, match="undecided or out of range"):
        post.track_delay(SWEEP_TIME, SWEEP, SWEEP_INSTANTS, np.where(codes == 3, -1, codes), 1.0)
    with pytest.raises(ValueError, match="equal"):
        post.track_delay(SWEEP_TIME, SWEEP, SWEEP_INSTANTS[:-1], codes, 1.0)
    instants = SWEEP_INSTANTS.copy()
    instants[3] = np.nan
    with pytest.raises(ValueError, match="finite"):
        post.track_delay(SWEEP_TIME, SWEEP, instants, codes, 1.0)


def test_slice_instants_take_the_first_fall_of_cks_within_a_period():
    time = np.linspace(0, 20e-9, 20001)
    edges = falling_edges(10)
    cks = 0.3 * np.cos(2 * np.pi * (time - 0.4e-9) / PERIOD)
    cks[time < 6e-9] = 0.01 * np.sin(2 * np.pi * time[time < 6e-9] / 37e-12)  # power-down: wanders near zero
    found = post.slice_instants(time, cks, edges)
    assert np.all(np.isnan(found[:3]))
    assert np.allclose(found[3:], edges[3:] + 0.4e-9, atol=1e-12)


# LEAST WAKE_COUNT

TAKEN = np.arange(40) * 2e-9  # one sample every 2 ns from 0 to 78 ns


def test_least_wake_count_after_the_last_bad_sample():
    errors = np.zeros(TAKEN.size)
    errors[:12] = np.inf  # undecided until 22 ns
    # READY rose at 30 ns with count 13 and a 1 ns SEQCLK, so count k rises at 17 + k ns.
    assert post.least_wake_count(TAKEN, errors, 30e-9, 13, 1e-9, 0.0) == 6  # 23 ns, after 22 ns
    errors[15] = 2.0  # one sample 2 LSB off at 30 ns
    assert post.least_wake_count(TAKEN, errors, 30e-9, 13, 1e-9, 0.0) == 14  # 31 ns


def test_least_wake_count_takes_the_limit_inclusive_in_either_order():
    errors = np.zeros(TAKEN.size)
    errors[5], errors[10] = 1.0, 3.0
    assert post.least_wake_count(TAKEN, errors, 20e-9, 10, 1e-9, 0.0) == 11  # after 20 ns
    errors[5], errors[10] = 3.0, 1.0
    assert post.least_wake_count(TAKEN, errors, 20e-9, 10, 1e-9, 0.0) == 1  # after 10 ns


def test_least_wake_count_scales_with_the_period():
    errors = np.zeros(TAKEN.size)
    errors[:6] = np.inf  # undecided until 10 ns
    # BIAS_OK long before, so that only the count decides
    assert post.least_wake_count(TAKEN, errors, 40e-9, 13, 2e-9, -1e-6) == 0  # 14 ns
    assert post.least_wake_count(TAKEN, errors, 60e-9, 13, 4e-9, -1e-6) == 1  # 8 ns, then 12 ns


def test_least_wake_count_waits_for_bias_ok():
    errors = np.zeros(TAKEN.size)
    errors[:14] = np.inf  # undecided until 26 ns
    # READY rose at 30 ns with count 13 and a 1 ns SEQCLK; BIAS_OK rose at 22.5 ns, so no
    # count raises READY before the fifth edge after it, at 27 ns.
    assert post.least_wake_count(TAKEN, errors, 30e-9, 13, 1e-9, 22.5e-9) == 0
    errors[14] = 2.0  # 2 LSB off at 28 ns
    assert post.least_wake_count(TAKEN, errors, 30e-9, 13, 1e-9, 22.5e-9) == 12  # 29 ns
    with pytest.raises(ValueError, match="before BIAS_OK"):
        post.least_wake_count(TAKEN, errors, 30e-9, 13, 1e-9, 31e-9)


def test_least_wake_count_follows_the_qualifying_edges():
    errors = np.zeros(TAKEN.size)
    errors[:12] = np.inf  # undecided until 22 ns
    # BIAS_OK rose at 19.5 ns: READY may rise on its second edge (21 ns) or its fifth (24 ns).
    assert post.least_wake_count(TAKEN, errors, 30e-9, 13, 1e-9, 19.5e-9, bias_ok_edges=2) == 6
    assert post.least_wake_count(TAKEN, errors, 30e-9, 13, 1e-9, 19.5e-9, bias_ok_edges=5) == 0


def test_bias_ok_edges_follow_the_sequencers_qualifying_count():
    text = (pathlib.Path(__file__).resolve().parent.parent / "rtl" / "wake_seq.sv").read_text()
    found = re.search(r"localparam\s+int\s+QUALIFY_EDGES\s*=\s*(\d+)\s*;", text)
    assert found, "wake_seq.sv has no QUALIFY_EDGES"
    assert post.BIAS_OK_EDGES == int(found.group(1)) + 1


def test_least_wake_count_refuses_bad_input():
    errors = np.zeros(TAKEN.size)
    with pytest.raises(ValueError, match="differ"):
        post.least_wake_count(TAKEN, errors[:-1], 30e-9, 13, 1e-9, 0.0)
    with pytest.raises(ValueError, match="0 to 15"):
        post.least_wake_count(TAKEN, errors, 30e-9, 16, 1e-9, 0.0)
    with pytest.raises(ValueError, match="samples follow"):
        post.least_wake_count(TAKEN, errors, 120e-9, 0, 1e-9, 0.0)
    errors[-1] = np.inf
    assert post.least_wake_count(TAKEN, errors, 30e-9, 13, 1e-9, 0.0) == 16


# FILES

def test_missing_or_garbled_files_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        post.ramp(tmp_path)
    (tmp_path / "stimulus.txt").write_text("first\n")
    (tmp_path / "wave.txt").write_text("time clock\n0 1\n")
    with pytest.raises(ValueError):
        post.ramp(tmp_path)


def test_short_run_fails(tmp_path):
    levels = (np.arange(-8, 8) + 0.5) * LSB
    write_run(tmp_path, levels, extra=f"first 0\ncount {len(levels) + 10}\nstep {LSB}\nfull_scale 1.0\n")
    with pytest.raises(ValueError, match="clock edges"):
        post.ramp(tmp_path)
