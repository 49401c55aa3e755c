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
# A 0.45 V sine at 39 MHz moves up to 110 mV/ns. CKS falls 0.3 ns after the pin clock, and
# the slices decide on the input 0.36 ns before that, so the input moves by up to 0.7 LSB
# between CKS and the slices' instant.

WAKE_PERIODS = 48  # edges at 0.5 to 94.5 ns, of which the last two show no code
SLICE_DELAY = 0.3e-9
TRACK = 0.36e-9
READY = 40.1e-9
BIAS_OK = 30.3e-9
WAKE_STIMULUS = "vdd 1.8\nfull_scale 1.0\nrelease 1e-9\nwake_count 3\nseq_period 2e-9\n"


def wake_input(time):
    return 0.45 * np.sin(2 * np.pi * 39.0625e6 * time)


def wake_codes(planted=None):
    codes = quantise(wake_input(falling_edges(WAKE_PERIODS) + SLICE_DELAY - TRACK))
    for sample, code in (planted or {}).items():
        codes[sample] = code
    return codes


def wake_run(decided_from=18, slice_delay=SLICE_DELAY, ready=None, vdd=1.8, planted=None, cks_from=0.0,
             bias_ok=BIAS_OK):
    """Waves of a wake run of an ideal converter sampling at the slices' clock, with its bits
    undecided for the samples before `decided_from`; `planted` maps samples to codes."""
    time = np.linspace(0, WAKE_PERIODS * PERIOD, WAKE_PERIODS * 200 + 1)
    edges = falling_edges(WAKE_PERIODS)
    codes = wake_codes(planted)
    clock = np.cos(2 * np.pi * time / PERIOD)
    bits = [bit_wave(time, codes, edges, bit, 0.25 * PERIOD, 0.05 * PERIOD) for bit in (3, 2, 1, 0)]
    for bit in bits:
        bit[time < edges[decided_from + 1] + 0.3 * PERIOD] = 0.0  # until the swing is through
    slice_clock = 0.3 * np.cos(2 * np.pi * (time - slice_delay) / PERIOD)
    slice_clock[time < cks_from] = 0.0
    ready = np.where(time > READY, vdd, 0.0) if ready is None else ready(time)
    return time, [clock, wake_input(time), *bits, ready, slice_clock, np.where(time > bias_ok, vdd, 0.0)]


def save_wake(folder, waves, extra=WAKE_STIMULUS):
    time, columns = waves
    save(folder, time, columns, names=post.WAKE_COLUMNS, extra=extra)


def clear_samples(after=READY, far=True):
    """Samples after READY whose input at the slices' instant lies more (or less) than a
    quarter LSB from every threshold, and whose ideal code is below 14."""
    edges = falling_edges(WAKE_PERIODS - post.LATENCY)
    levels = wake_input(edges + SLICE_DELAY - TRACK)
    distance = np.min(np.abs(levels[:, None] - adc.ideal_transitions(1.0)[None, :]), axis=1) / LSB
    chosen = (edges >= after) & ((distance > 0.3) if far else (distance < 0.2)) & (quantise(levels) < 14)
    return np.nonzero(chosen)[0]


def test_wake_of_ideal_converter_at_the_slices_instant(tmp_path):
    save_wake(tmp_path, wake_run())
    figures = post.wake(tmp_path)
    assert figures["ready_ns"] == pytest.approx(39.1, abs=0.02)
    assert figures["code_error_lsb"] == 0
    assert figures["exact_code_errors"] == 0
    assert figures["samples_after_ready"] == 26  # edges at 40.5 to 90.5 ns
    assert figures["cks_delay_ps"] == pytest.approx(300, abs=1)
    assert figures["track_delay_ps"] == pytest.approx(360, abs=100)
    assert figures["track_fit_error_lsb"] == 0
    # Samples up to 34.5 ns are undecided; count 1 would raise READY at 36.1 ns.
    assert figures["least_wake_count"] == 1


def test_wake_takes_the_input_at_the_slices_instant_before_the_fall_of_cks():
    time, columns = wake_run(slice_delay=0.43e-9)
    edges, taken, levels, codes, errors, delay, misses = post.wake_samples(
        time, dict(zip(post.WAKE_COLUMNS, columns)), 1.0, READY)
    assert np.allclose(taken - edges, 0.43e-9 - delay, atol=1e-13)
    assert delay == pytest.approx(TRACK + 0.13e-9, abs=100e-12) and misses == 0
    assert np.allclose(levels, wake_input(taken), atol=1e-4)
    assert np.all(codes[:18] == -1) and np.all(np.isinf(errors[:18]))
    assert np.array_equal(codes[18:], wake_codes()[18:len(codes)])


def test_wake_counts_exact_code_errors_only_clear_of_the_thresholds(tmp_path):
    far, near = clear_samples(far=True), clear_samples(far=False)
    codes = wake_codes()
    planted = {far[0]: codes[far[0]] + 1, far[3]: codes[far[3]] + 1, near[0]: codes[near[0]] + 1}
    save_wake(tmp_path, wake_run(planted=planted))
    figures = post.wake(tmp_path)
    assert figures["exact_code_errors"] == 2
    assert figures["code_error_lsb"] == 1


# Samples 20 and 23 are taken at 40.5 and 46.5 ns; count k raises READY at 34.1 + 2k ns, and
# an error of 1 LSB is within the limit.
@pytest.mark.parametrize("errors, count", [((2, 1), 4), ((1, 2), 7)])
def test_wake_takes_the_largest_code_error_in_either_order(tmp_path, errors, count):
    far = clear_samples(far=True)
    codes = wake_codes()
    planted = {far[0]: codes[far[0]] + errors[0], far[1]: codes[far[1]] + errors[1]}
    save_wake(tmp_path, wake_run(planted=planted))
    figures = post.wake(tmp_path)
    assert figures["code_error_lsb"] == 2
    assert figures["exact_code_errors"] == 2
    assert figures["least_wake_count"] == count


def test_wake_times_ready_at_half_the_final_supply(tmp_path):
    # READY follows a supply that ramps to 1.62 V: it crosses 0.81 V 5 ns into its 10 ns rise,
    # where half of 1.8 V would be reached 0.56 ns later.
    def ready(time):
        return np.clip((time - 36e-9) / 10e-9, 0, 1) * 1.62
    stimulus = WAKE_STIMULUS.replace("vdd 1.8", "vdd 1.62")
    save_wake(tmp_path, wake_run(ready=ready, vdd=1.62, cks_from=20e-9), extra=stimulus)
    figures = post.wake(tmp_path)
    assert figures["ready_ns"] == pytest.approx(40.0, abs=0.02)
    assert figures["samples_after_ready"] == 25  # from 42.5 ns
    assert figures["code_error_lsb"] == 0


def test_wake_without_slice_clock_before_ready_counts_those_samples_bad(tmp_path):
    # CKS swings from 39 ns only, so the decided samples at 38.5 ns and before have no
    # sampling instant: count 3 is the first whose READY (40.1 ns) follows them.
    save_wake(tmp_path, wake_run(decided_from=10, cks_from=39e-9))
    assert post.wake(tmp_path)["least_wake_count"] == 3


def test_wake_refuses_garbled_or_missing_input(tmp_path):
    time, columns = wake_run()
    save(tmp_path, time, columns[:-1], names=post.COLUMNS + ("ready",), extra=WAKE_STIMULUS)
    with pytest.raises(ValueError, match="columns"):
        post.wake(tmp_path)

    save_wake(tmp_path, wake_run(), extra=WAKE_STIMULUS.replace("wake_count 3\n", ""))
    with pytest.raises(KeyError):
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

    time, columns = wake_run()
    columns[1][500] = np.nan
    save_wake(tmp_path, (time, columns))
    with pytest.raises(ValueError, match="non-finite"):
        post.wake(tmp_path)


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
    assert post.least_wake_count(TAKEN, errors, 40e-9, 13, 2e-9, 0.0) == 0  # 14 ns
    assert post.least_wake_count(TAKEN, errors, 60e-9, 13, 4e-9, 0.0) == 1  # 8 ns, then 12 ns


def test_least_wake_count_waits_for_bias_ok():
    errors = np.zeros(TAKEN.size)
    errors[:14] = np.inf  # undecided until 26 ns
    # READY rose at 30 ns with count 13 and a 1 ns SEQCLK; BIAS_OK rose at 25.5 ns, so no
    # count raises READY before the second edge after it, at 27 ns.
    assert post.least_wake_count(TAKEN, errors, 30e-9, 13, 1e-9, 25.5e-9) == 0
    errors[14] = 2.0  # 2 LSB off at 28 ns
    assert post.least_wake_count(TAKEN, errors, 30e-9, 13, 1e-9, 25.5e-9) == 12  # 29 ns
    with pytest.raises(ValueError, match="before BIAS_OK"):
        post.least_wake_count(TAKEN, errors, 30e-9, 13, 1e-9, 31e-9)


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
