"""Figures of the converter benches from the waveforms their decks write.

A deck writes two files in its run folder: stimulus.txt, one "key value" a line, and
wave.txt from wrdata with a single time scale and vector names. The post takes the columns
by their position after time, whatever their names:

| Bench | Columns after time |
|---|---|
| ramp, sine | CLKP-CLKN at the pins, VINP-VINN, DP3-DN3, DP2-DN2, DP1-DN1, DP0-DN0 |
| wake | the same six, then READY, the slices' clock CKSP-CKSN of the core, BIAS_OK, PD and VDD |

The wake post needs the stimulus keys vdd, release, full_scale, wake_count, seq_period,
record and power_down (1 where the run holds PD high for a while, 0 where the converter is
enabled from the start). READY is timed from release to its crossing of vdd/2, so a bench that ramps the
supply writes the supply it ramps to as vdd. The input repeats every `record` samples, and
each code after READY is judged against the code of the same phase in the run's last record.

The outputs of the sample taken on one falling pin-clock edge change after the next falling
edge, when rank B opens, and hold until they change after the edge after that. Each bit's
delay from the opening edge is the mean phase of its swings over the record, and in each
output period the bit is read in the middle of the longest span in which it stays beyond
the decision level on one side. The reading therefore does not depend on the clock rate,
and a bit with no such span is undecided.

The delay is known only modulo a clock period, so the bits' common delay is placed between
EARLIEST_OUTPUT and one period later. At 2 GS/s the outputs change 400 to 500 ps after the
opening edge at tt, close to a whole period, and a delay placed from the edge itself would
give every code of a slightly slower run to the sample before.
"""

import argparse
import os
import pathlib
import sys

import numpy as np

from python import adc

COLUMNS = ("clock", "input", "bit3", "bit2", "bit1", "bit0")
WAKE_COLUMNS = COLUMNS + ("ready", "slice_clock", "bias_ok", "pd", "supply")
BIT_COLUMNS = COLUMNS[2:]
LATENCY = 2  # falling edges from a sample to the end of its output period
DECIDED = 0.05  # V of a bit, or of CKS, that counts as decided
EARLIEST_OUTPUT = 150e-12  # s after the pin clock falls; CKE alone follows the pins by about 280 ps at tt
TIMING_SHARE = 0.5  # of a bit's settled level, beyond which a register may take it
EXACT_MARGIN = 0.125  # LSB from every ideal threshold, beyond which a code must be exact
PD_ENTRY = 1e-9  # s from PD's rise that BIAS_OK is given to fall through the bias block's gates
POWERED = 0.1  # V of supply under which no level is judged
BIAS_OK_RISE = (0.3, 0.5)  # of the final supply: a BIAS_OK rise passes the first, then the second
BIAS_OK_EDGES = 5  # SEQCLK edge after a BIAS_OK rise on which READY may rise first: wake_seq's QUALIFY_EDGES + 1
TRACK_DELAYS = np.arange(0.0, 601e-12, 2e-12)  # s before the CKS fall, searched for the slices' instant


def read_stimulus(path):
    stimulus = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise ValueError(f"{path}:{number}: expected 'key value', got {line!r}")
        stimulus[words[0]] = float(words[1])
    return stimulus


def read_wave(path, columns):
    lines = pathlib.Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path} holds no waveform")
    names = lines[0].split()
    if len(names) != len(columns) + 1:
        raise ValueError(f"{path} has {len(names)} columns, expected time and {len(columns)}")
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names):
        raise ValueError(f"{path} has rows of another width than its header")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a non-finite value")
    return data[:, 0], dict(zip(columns, data[:, 1:].T))


# READING THE OUTPUT BITS

def circular_mean(phases):
    """Mean of phases given in periods, taken on the circle, in 0 to 1."""
    vector = np.mean(np.exp(2j * np.pi * np.asarray(phases, dtype=float)))
    return float(np.angle(vector) / (2 * np.pi) % 1.0)


def bit_delays(time, wave, edges):
    """Delay of each bit's swings after the falling edge that opens its output period.

    The common delay of all four bits is placed within one period from EARLIEST_OUTPUT. Each
    bit's own delay is then taken within half a period of the common one, so that a skew
    between the bits never moves one of them into the output period of another sample.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise ValueError("the clock fell fewer than twice")
    phases = []
    for name in BIT_COLUMNS:
        turns, _ = adc.swings(time, wave[name], DECIDED)
        index = np.searchsorted(edges, turns, side="right") - 1
        keep = (index >= 0) & (index < edges.size - 1)
        index = index[keep]
        phases.append((turns[keep] - edges[index]) / (edges[index + 1] - edges[index]))
    pooled = np.concatenate(phases)
    # With no swing at all every code is the same, and any window reads it.
    common = circular_mean(pooled) if pooled.size else 0.5
    period = float(np.median(np.diff(edges)))
    placed = EARLIEST_OUTPUT + (common * period - EARLIEST_OUTPUT) % period
    delays = []
    for own in phases:
        phase = circular_mean(own) if own.size else common
        delays.append(placed + ((phase - common + 0.5) % 1.0 - 0.5) * period)
    return np.array(delays)


def read_bits(time, wave, edges, first, count):
    """Bit voltages of samples first..first+count-1, MSB first, each read in the middle of
    its own valid window, for each sample whether all four bits were decided, and the
    instants at which they were read (NaN where undecided)."""
    edges = np.asarray(edges, dtype=float)
    if first < 0 or count < 1:
        raise ValueError("no samples to read")
    if edges.size < first + count + LATENCY:
        raise ValueError(f"the run holds {edges.size} clock edges, fewer than the {first + count + LATENCY} needed")
    delays = bit_delays(time, wave, edges)
    opens = edges[first + LATENCY - 1:first + count + LATENCY - 1]
    closes = edges[first + LATENCY:first + count + LATENCY]
    values = np.zeros((count, adc.BITS))
    decided = np.ones((count, adc.BITS), dtype=bool)
    instants = np.full((count, adc.BITS), np.nan)
    for bit, name in enumerate(BIT_COLUMNS):
        spans = adc.decided_spans(time, wave[name], DECIDED)
        starts = np.clip(opens + delays[bit], time[0], time[-1])
        ends = np.clip(closes + delays[bit], time[0], time[-1])
        for sample in range(count):
            low = np.maximum(spans[:, 0], starts[sample])
            high = np.minimum(spans[:, 1], ends[sample])
            if not spans.size or np.max(high - low) <= 0:
                decided[sample, bit] = False
                continue
            best = int(np.argmax(high - low))
            instants[sample, bit] = 0.5 * (low[best] + high[best])
            values[sample, bit] = np.interp(instants[sample, bit], time, wave[name])
    return values, decided.all(axis=1), instants


def sampled(time, wave, first, count):
    """Input and code of samples first..first+count-1, one a falling clock edge."""
    edges = adc.crossings(time, wave["clock"], rising=False)
    bits, decided, _ = read_bits(time, wave, edges, first, count)
    if not decided.all():
        raise ValueError(f"a bit is undecided in the output period of sample {first + int(np.argmin(decided))}")
    return adc.sample(time, wave["input"], edges[first:first + count]), adc.codes(bits, DECIDED)


# OUTPUT TIMING
# A user registers DP/DN on a clock of their own, so each bit counts as valid only beyond
# half of its own settled level (TIMING_SHARE of the median level at its readings), well
# clear of the 50 mV at which a code is read.

def output_timing(time, wave, edges, first, count):
    """Delays of the outputs after the falling pin-clock edge that opens their output period.

    For each sample and bit the valid span is the interval around the bit's reading instant
    in which it stays beyond TIMING_SHARE of its level on one side. Its start after the
    opening edge is the clock-to-output delay of that sample, and its end after the next edge
    is the output's hold. Returns each bit's latest delay and least hold, and the valid
    window common to all four bits, one period less the spread between the latest delay and
    the least hold, all in s.
    """
    edges = np.asarray(edges, dtype=float)
    _, decided, instants = read_bits(time, wave, edges, first, count)
    if not decided.all():
        raise ValueError(f"a bit is undecided in the output period of sample {first + int(np.argmin(decided))}")
    opens = edges[first + LATENCY - 1:first + count + LATENCY - 1]
    closes = edges[first + LATENCY:first + count + LATENCY]
    period = float(np.median(closes - opens))
    delay, hold = np.zeros(adc.BITS), np.zeros(adc.BITS)
    for bit, name in enumerate(BIT_COLUMNS):
        readings = np.interp(instants[:, bit], time, wave[name])
        level = TIMING_SHARE * float(np.median(np.abs(readings)))
        spans = adc.decided_spans(time, wave[name], level)
        index = np.searchsorted(spans[:, 0], instants[:, bit], side="right") - 1
        inside = (index >= 0) & (spans[np.clip(index, 0, None), 1] >= instants[:, bit])
        if not inside.all():
            sample = first + int(np.argmin(inside))
            raise ValueError(f"bit {adc.BITS - 1 - bit} of sample {sample} never reaches half its level")
        delay[bit] = np.max(spans[index, 0] - opens)
        hold[bit] = np.min(spans[index, 1] - closes)
    return delay, hold, period - (delay.max() - hold.min())


def timing_figures(time, wave, first, count):
    """The ramp post's output timing figures, in ps and in percent of the period."""
    edges = adc.crossings(time, wave["clock"], rising=False)
    delay, hold, window = output_timing(time, wave, edges, first, count)
    period = float(np.median(np.diff(edges)))
    figures = {f"bit{adc.BITS - 1 - bit}_delay_ps": 1e12 * delay[bit] for bit in range(adc.BITS)}
    figures.update({f"bit{adc.BITS - 1 - bit}_hold_ps": 1e12 * hold[bit] for bit in range(adc.BITS)})
    figures.update({
        "clock_to_output_max_ps": 1e12 * delay.max(),
        "clock_to_output_min_ps": 1e12 * hold.min(),
        "valid_window_ps": 1e12 * window,
        "valid_window_pct": 100 * window / period,
    })
    return figures


# CODES AGAINST THE IDEAL CONVERTER

def ideal_codes(levels, full_scale):
    """Codes of an ideal converter for differential input levels."""
    return np.clip(np.floor(np.asarray(levels) / (full_scale / adc.LEVELS)) + adc.LEVELS // 2, 0, adc.LEVELS - 1)


def sparkles(levels, found, full_scale):
    """Samples whose code lies more than one code from the ideal code of their input level."""
    levels, found = np.asarray(levels, dtype=float), np.asarray(found)
    if levels.shape != found.shape or levels.size == 0 or not np.all(np.isfinite(levels)):
        raise ValueError("levels and codes must be equal, non-empty and finite")
    return int(np.count_nonzero(np.abs(found - ideal_codes(levels, full_scale)) > 1))


def exact_code_errors(levels, found, full_scale, margin=EXACT_MARGIN, expected=None):
    """Samples whose input lies more than `margin` LSB from every ideal threshold and whose
    code is not exactly the expected code (the ideal converter's unless given)."""
    levels, found = np.asarray(levels, dtype=float), np.asarray(found)
    if levels.shape != found.shape or levels.size == 0 or not np.all(np.isfinite(levels)):
        raise ValueError("levels and codes must be equal, non-empty and finite")
    expected = ideal_codes(levels, full_scale) if expected is None else np.asarray(expected)
    if expected.shape != found.shape:
        raise ValueError("expected codes and codes must be equal")
    distance = np.min(np.abs(levels[:, None] - adc.ideal_transitions(full_scale)[None, :]), axis=1)
    clear = distance > margin * full_scale / adc.LEVELS
    return int(np.count_nonzero(clear & (found != expected)))


def least_wake_count(taken, errors, ready_time, wake_count, seq_period, bias_ok_time, limit=1.0,
                     least_samples=8, bias_ok_edges=None):
    """Least WAKE_COUNT after which every sample is within `limit` LSB.

    READY rises WAKE_COUNT SEQCLK periods after PD falls, but never before the
    `bias_ok_edges`-th SEQCLK edge after BIAS_OK rises (its synchroniser and qualifying
    count). With the count run it would have risen on the edges of the run, at
    ready_time + (k - wake_count) * seq_period for count k or on that edge, whichever is
    later. The samples taken from then on must all be within the limit. 16, beyond the pins'
    range, means that no count does.
    """
    bias_ok_edges = BIAS_OK_EDGES if bias_ok_edges is None else bias_ok_edges
    taken, errors = np.asarray(taken, dtype=float), np.asarray(errors, dtype=float)
    if taken.size != errors.size or taken.size == 0:
        raise ValueError("sample instants and errors differ in number or are empty")
    if not 0 <= wake_count <= 15 or seq_period <= 0:
        raise ValueError("the count must lie in 0 to 15 and the period be positive")
    if not bias_ok_time <= ready_time:
        raise ValueError("READY rose before BIAS_OK")
    earliest = ready_time + (np.floor((bias_ok_time - ready_time) / seq_period) + bias_ok_edges) * seq_period
    for count in range(16):
        after = taken >= max(ready_time + (count - wake_count) * seq_period, earliest)
        if after.sum() < least_samples:
            raise ValueError(f"only {after.sum()} samples follow READY at count {count}")
        if np.max(errors[after]) <= limit:
            return count
    return 16


# WAKE RUNS

def rises(time, signal, low, high):
    """Instants at which signal reaches `high` after having been at or below `low`; a start
    above `low` counts as having been high. Crossings are interpolated."""
    time, signal = adc.waveform(time, signal)
    if not low < high:
        raise ValueError("the low level must lie under the high one")
    found = []
    armed = signal[0] <= low
    for index in np.nonzero((signal <= low) | (signal >= high))[0]:
        if signal[index] <= low:
            armed = True
        elif armed:
            armed = False
            if index == 0:
                continue
            share = (high - signal[index - 1]) / (signal[index] - signal[index - 1])
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return np.array(found)


def power_down_peak(time, pd, supply, bias_ok, entry=PD_ENTRY):
    """Largest BIAS_OK over every interval in which PD stands above half the supply of the
    same instant, from `entry` after PD's rise on; a run with no such interval raises."""
    time, pd = adc.waveform(time, pd)
    supply, bias_ok = np.asarray(supply, dtype=float), np.asarray(bias_ok, dtype=float)
    if supply.shape != time.shape or bias_ok.shape != time.shape:
        raise ValueError("PD, the supply and BIAS_OK must be equal vectors")
    down = (pd > supply / 2) & (supply > POWERED)
    for start in adc.crossings(time, pd - supply / 2, rising=True):
        down &= ~((time >= start) & (time < start + entry))
    if not down.any():
        raise ValueError("PD is never high")
    return float(np.max(bias_ok[down]))


def record_errors(codes, record):
    """Code error in LSB of every sample before the run's last `record` samples against the
    sample of the same input phase in that last record, and the codes it is judged against.

    The input repeats every `record` samples, so a converter that has settled gives the
    same code there. Undecided samples (code -1) have an infinite error, and an undecided
    sample in the last record raises.
    """
    codes = np.asarray(codes)
    if record < 2 or codes.size <= record:
        raise ValueError(f"{codes.size} samples leave none before a last record of {record}")
    last = codes.size - record
    reference = codes[last:]
    if np.any(reference < 0):
        raise ValueError("a bit is undecided in the last record")
    expected = reference[(np.arange(last) - last) % record]
    errors = np.where(codes[:last] < 0, np.inf, np.abs(codes[:last] - expected)).astype(float)
    return errors, expected


def slice_instants(time, slice_clock, edges):
    """Instant at which the slices sample on each falling pin-clock edge: the first fall of
    their clock (CKS) after it and within one period, NaN where CKS does not swing."""
    edges = np.asarray(edges, dtype=float)
    turns, side = adc.swings(time, slice_clock, DECIDED)
    falls = turns[side < 0]
    period = float(np.median(np.diff(edges)))
    index = np.searchsorted(falls, edges)
    found = np.full(edges.size, np.nan)
    inside = index < falls.size
    found[inside] = falls[index[inside]]
    found[found >= edges + period] = np.nan
    return found


def track_delay(time, signal, instants, codes, full_scale, delays=TRACK_DELAYS):
    """Delay of the slices' input-referred sampling instant before their clock's fall.

    The preamplifier and L1's track path delay the input on its way to the latch, so the
    input that the slices decide on is the one some hundreds of ps before CKS falls. A fixed
    delay is latency, not error, so it is found from the codes as a sine fit finds its phase:
    the middle of the longest run of delays at which the codes' summed error against the
    ideal converter is least. Returns the delay and that summed error in LSB.
    """
    instants, codes = np.asarray(instants, dtype=float), np.asarray(codes)
    if instants.size != codes.size or instants.size == 0 or not np.all(np.isfinite(instants)):
        raise ValueError("sampling instants and codes must be equal, non-empty and finite")
    if np.any((codes < 0) | (codes >= adc.LEVELS)):
        raise ValueError("a code is undecided or out of range")
    errors = np.array([np.abs(codes - ideal_codes(adc.sample(time, signal, instants - delay), full_scale)).sum()
                       for delay in delays])
    best = errors == errors.min()
    runs = np.split(np.arange(delays.size), np.nonzero(np.diff(best.astype(int)))[0] + 1)
    longest = max((run for run in runs if best[run[0]]), key=len)
    return float(delays[longest].mean()), float(errors.min())


def wake_samples(time, wave, full_scale, ready_time, fitted=None):
    """Every sample of a wake run whose output period lies in the record.

    Returns the falling pin-clock edges, the slices' input-referred sampling instants, the
    input there, the codes (-1 where a bit is undecided), the code errors in LSB against that
    input (infinite where a bit is undecided or CKS did not fall) and the track delay with the
    summed error it leaves. The delay is found from the last `fitted` samples, where the
    converter has settled, or from every sample after ready_time.
    """
    edges = adc.crossings(time, wave["clock"], rising=False)
    count = edges.size - LATENCY
    bits, decided, _ = read_bits(time, wave, edges, 0, count)
    falls = slice_instants(time, wave["slice_clock"], edges)[:count]
    chosen = edges[:count] >= ready_time
    if fitted is not None:
        chosen &= np.arange(count) >= count - fitted
    after = chosen & decided & np.isfinite(falls)
    if np.count_nonzero(after) < 8:
        raise ValueError(f"only {np.count_nonzero(after)} decided samples follow READY")
    weights = 2 ** np.arange(adc.BITS - 1, -1, -1)
    delay, misses = track_delay(time, wave["input"], falls[after], (bits[after] > 0).astype(int) @ weights, full_scale)
    taken = falls - delay
    clocked = np.isfinite(taken)
    levels = np.full(count, np.nan)
    levels[clocked] = adc.sample(time, wave["input"], taken[clocked])
    codes = np.where(decided, (bits > 0).astype(int) @ (2 ** np.arange(adc.BITS - 1, -1, -1)), -1)
    errors = np.full(count, np.inf)
    valid = decided & clocked
    errors[valid] = np.abs(codes[valid] - ideal_codes(levels[valid], full_scale))
    return edges[:count], taken, levels, codes, errors, delay, misses


# BENCHES

def ramp(folder):
    stimulus = read_stimulus(folder / "stimulus.txt")
    time, wave = read_wave(folder / "wave.txt", COLUMNS)
    levels, found = sampled(time, wave, int(stimulus["first"]), int(stimulus["count"]))
    # The staircase is flat around each edge, so the sampled input is its step value.
    step = stimulus["step"]
    levels = np.round(levels / step * 2) * step / 2
    transitions = adc.ramp_transitions(levels, found)
    dnl, inl = adc.linearity(transitions, stimulus["full_scale"])
    return {
        "missing_codes": adc.missing_codes(found),
        "transition_error_lsb": abs(adc.worst(inl)),
        "inl_lsb": adc.worst(inl),
        "dnl_lsb": adc.worst(dnl),
        "sparkles": sparkles(levels, found, stimulus["full_scale"]),
        **timing_figures(time, wave, int(stimulus["first"]), int(stimulus["count"])),
    }


def sine(folder):
    stimulus = read_stimulus(folder / "stimulus.txt")
    time, wave = read_wave(folder / "wave.txt", COLUMNS)
    _, found = sampled(time, wave, int(stimulus["first"]), int(stimulus["count"]))
    return {"enob": adc.enob(found, int(stimulus["cycles"])), "missing_codes": adc.missing_codes(found)}


def wake(folder):
    stimulus = read_stimulus(folder / "stimulus.txt")
    full_scale, vdd, release = stimulus["full_scale"], stimulus["vdd"], stimulus["release"]
    wake_count, seq_period, record = int(stimulus["wake_count"]), stimulus["seq_period"], int(stimulus["record"])
    time, wave = read_wave(folder / "wave.txt", WAKE_COLUMNS)
    ready = adc.crossings(time, wave["ready"] - vdd / 2, rising=True)
    if ready.size != 1:
        raise ValueError(f"READY rose {ready.size} times, expected once")
    ready = ready[0]

    # BIAS_OK
    bias_ok = rises(time, wave["bias_ok"], BIAS_OK_RISE[0] * vdd, BIAS_OK_RISE[1] * vdd)
    if bias_ok.size == 0 or bias_ok[0] > ready:
        raise ValueError("READY rose before BIAS_OK")
    share = wave["bias_ok"] / np.maximum(wave["supply"], POWERED)
    after_ready = time >= ready

    # CODES AGAINST THE LAST RECORD
    edges, taken, levels, codes, errors, delay, misses = wake_samples(time, wave, full_scale, ready, record)
    repeat, expected = record_errors(codes, record)
    judged = repeat.size
    errors = np.where(np.isfinite(errors[:judged]), repeat, np.inf)
    after = edges[:judged] >= ready
    count = int(after.sum())
    if count < 8:
        raise ValueError(f"only {count} samples follow READY before the last record")
    if np.any(codes[:judged][after] < 0):
        raise ValueError("a bit is undecided after READY")
    if np.any(np.isnan(taken[:judged][after])):
        raise ValueError("the slices' clock did not fall on every sample after READY")
    figures = {
        "ready_ns": (ready - release) * 1e9,
        "bias_ok_rises": bias_ok.size,
        "ready_after_bias_ok_ns": (ready - bias_ok[0]) * 1e9,
        "bias_ok_at_ready_pct": 100 * float(np.interp(ready, time, share)),
        "bias_ok_least_after_ready_pct": 100 * float(np.min(share[after_ready])),
    }
    # A run that declares a power-down interval must have one.
    if stimulus["power_down"]:
        figures["bias_ok_power_down_v"] = power_down_peak(time, wave["pd"], wave["supply"], wave["bias_ok"])
    return figures | {
        "code_error_lsb": float(np.max(errors[after])),
        "exact_code_errors": exact_code_errors(levels[:judged][after], codes[:judged][after], full_scale,
                                               expected=expected[after]),
        "samples_after_ready": count,
        "least_wake_count": least_wake_count(edges[:judged], errors, ready, wake_count, seq_period, bias_ok[0]),
        "cks_delay_ps": float(np.mean(taken[:judged][after] + delay - edges[:judged][after])) * 1e12,
        "track_delay_ps": delay * 1e12,
        "track_fit_error_lsb": misses,
    }


BENCHES = {"ramp": ramp, "sine": sine, "wake": wake}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(arguments)
    if not options.folder:
        parser.error("no run folder: give one or set SIGNOFF_DIR")
    for name, value in BENCHES[options.bench](pathlib.Path(options.folder)).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
