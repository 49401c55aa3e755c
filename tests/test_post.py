import numpy as np
import pytest

from python import adc, post

PERIOD = 2e-9
LSB = 1.0 / 16


def write_run(folder, levels, thresholds=None, extra="", ready=None, columns=post.COLUMNS):
    """A run folder as a bench deck writes it: one input level a clock period."""
    thresholds = adc.ideal_transitions(1.0) if thresholds is None else thresholds
    count = len(levels) + 4
    time = np.linspace(0, count * PERIOD, count * 200 + 1)
    clock = np.cos(2 * np.pi * time / PERIOD)  # falls through zero at (n + 1/4) periods
    cycle = np.minimum((time / PERIOD).astype(int), len(levels) - 1)
    # the code of edge n shows from half a period after edge n+1 until after edge n+2
    shown = np.clip(np.floor((time - 0.5 * PERIOD) / PERIOD).astype(int) - 1, 0, len(levels) - 1)
    found = np.searchsorted(thresholds, np.asarray(levels)[shown], side="right")
    bits = [np.where((found >> bit) & 1, 0.3, -0.3) for bit in (3, 2, 1, 0)]
    table = [time, clock, np.asarray(levels)[cycle], *bits]
    if ready is not None:
        table.append(np.where(time > ready, 1.8, 0.0))
    header = "time " + " ".join(columns)
    np.savetxt(folder / "wave.txt", np.column_stack(table), header=header, comments="")
    (folder / "stimulus.txt").write_text(extra)


def test_ramp_of_ideal_converter(tmp_path):
    levels = (np.arange(-8 * 9, 8 * 9) + 0.5) * LSB / 8
    write_run(tmp_path, levels, extra=f"first 0\ncount {len(levels)}\nstep {LSB / 8}\nfull_scale 1.0\n")
    figures = post.ramp(tmp_path)
    assert figures["missing_codes"] == 0
    assert figures["transition_error_lsb"] == pytest.approx(0, abs=1e-9)


def test_ramp_sees_a_late_transition(tmp_path):
    levels = (np.arange(-8 * 9, 8 * 9) + 0.5) * LSB / 8
    thresholds = adc.ideal_transitions(1.0).copy()
    thresholds[2] += 0.75 * LSB
    write_run(tmp_path, levels, thresholds, extra=f"first 0\ncount {len(levels)}\nstep {LSB / 8}\nfull_scale 1.0\n")
    figures = post.ramp(tmp_path)
    assert figures["transition_error_lsb"] == pytest.approx(0.75)
    assert figures["inl_lsb"] == pytest.approx(0.75)


def test_sine_of_ideal_converter(tmp_path):
    count, cycles = 64, 31
    levels = 0.499 * np.sin(2 * np.pi * cycles * np.arange(count) / count + 0.3)
    write_run(tmp_path, levels, extra=f"first 0\ncount {count}\ncycles {cycles}\n")
    assert 3.8 < post.sine(tmp_path)["enob"] < 4.3


def test_wake_counts_code_errors_after_ready(tmp_path):
    levels = np.linspace(-0.4, 0.4, 30)
    thresholds = adc.ideal_transitions(1.0) + 1.5 * LSB
    columns = post.COLUMNS + ("ready",)
    extra = "vdd 1.8\nfull_scale 1.0\nrelease 1e-9\nwake_count 3\nseq_period 2e-9\n"
    write_run(tmp_path, levels, thresholds, extra=extra, ready=10.1e-9, columns=columns)
    figures = post.wake(tmp_path)
    assert figures["ready_ns"] == pytest.approx(9.1, abs=0.02)
    assert figures["code_error_lsb"] == 2
    # Thresholds 1.5 LSB high put every sample of this ramp 1 or 2 LSB low, so no count can
    # leave all samples within 1 LSB.
    assert figures["least_wake_count"] == 16


def test_wake_needs_its_count_and_period(tmp_path):
    levels = np.linspace(-0.4, 0.4, 30)
    columns = post.COLUMNS + ("ready",)
    write_run(tmp_path, levels, extra="vdd 1.8\nfull_scale 1.0\nrelease 1e-9\n", ready=10.1e-9, columns=columns)
    with pytest.raises(KeyError):
        post.wake(tmp_path)


TAKEN = np.arange(40) * 2e-9  # one sample every 2 ns from 0 to 78 ns


def test_least_wake_count_after_the_last_bad_sample():
    errors = np.zeros(TAKEN.size)
    errors[:12] = np.inf  # undecided until 22 ns
    # READY rose at 30 ns with count 13 and a 1 ns SEQCLK, so count k rises at 17 + k ns.
    assert post.least_wake_count(TAKEN, errors, 30e-9, 13, 1e-9) == 6  # 23 ns, after 22 ns
    errors[15] = 2.0  # one sample 2 LSB off at 30 ns
    assert post.least_wake_count(TAKEN, errors, 30e-9, 13, 1e-9) == 14  # 31 ns


def test_least_wake_count_takes_the_limit_inclusive_in_either_order():
    errors = np.zeros(TAKEN.size)
    errors[5], errors[10] = 1.0, 3.0
    assert post.least_wake_count(TAKEN, errors, 20e-9, 10, 1e-9) == 11  # after 20 ns
    errors[5], errors[10] = 3.0, 1.0
    assert post.least_wake_count(TAKEN, errors, 20e-9, 10, 1e-9) == 1  # after 10 ns


def test_least_wake_count_scales_with_the_period():
    errors = np.zeros(TAKEN.size)
    errors[:6] = np.inf  # undecided until 10 ns
    assert post.least_wake_count(TAKEN, errors, 40e-9, 13, 2e-9) == 0  # 14 ns
    assert post.least_wake_count(TAKEN, errors, 60e-9, 13, 4e-9) == 1  # 8 ns, then 12 ns


def test_least_wake_count_refuses_bad_input():
    errors = np.zeros(TAKEN.size)
    with pytest.raises(ValueError, match="differ"):
        post.least_wake_count(TAKEN, errors[:-1], 30e-9, 13, 1e-9)
    with pytest.raises(ValueError, match="0 to 15"):
        post.least_wake_count(TAKEN, errors, 30e-9, 16, 1e-9)
    with pytest.raises(ValueError, match="samples follow"):
        post.least_wake_count(TAKEN, errors, 120e-9, 0, 1e-9)
    errors[-1] = np.inf
    assert post.least_wake_count(TAKEN, errors, 30e-9, 13, 1e-9) == 16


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
