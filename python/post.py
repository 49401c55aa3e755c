"""Figures of the converter benches from the waveforms their decks write.

A deck writes two files in its run folder: stimulus.txt, one "key value" a line, and
wave.txt from wrdata with a single time scale and vector names, holding the input clock
(CLKP-CLKN at the pins), the differential input and the four output bits, MSB first.
"""

import argparse
import os
import pathlib
import sys

import numpy as np

from python import adc

COLUMNS = ("clock", "input", "bit3", "bit2", "bit1", "bit0")
# A code is read this long before the clock falls, at the end of the phase in which the
# outputs hold, and belongs to the sample taken two falling edges earlier.
READ_AHEAD = 100e-12
LATENCY = 2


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
    return data[:, 0], dict(zip(columns, data[:, 1:].T))


def sampled(time, wave, first, count):
    """Input and code of samples first..first+count-1, one a falling clock edge."""
    edges = adc.crossings(time, wave["clock"], rising=False)
    if edges.size < first + count + LATENCY:
        raise ValueError(f"the run holds {edges.size} clock edges, fewer than the {first + count + LATENCY} needed")
    taken = edges[first:first + count]
    read = edges[first + LATENCY:first + count + LATENCY] - READ_AHEAD
    bits = np.column_stack([adc.sample(time, wave[name], read) for name in COLUMNS[2:]])
    return adc.sample(time, wave["input"], taken), adc.codes(bits)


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
    }


def sine(folder):
    stimulus = read_stimulus(folder / "stimulus.txt")
    time, wave = read_wave(folder / "wave.txt", COLUMNS)
    _, found = sampled(time, wave, int(stimulus["first"]), int(stimulus["count"]))
    return {"enob": adc.enob(found, int(stimulus["cycles"])), "missing_codes": adc.missing_codes(found)}


def wake(folder):
    stimulus = read_stimulus(folder / "stimulus.txt")
    columns = COLUMNS + ("ready",)
    time, wave = read_wave(folder / "wave.txt", columns)
    ready = adc.crossings(time, wave["ready"] - stimulus["vdd"] / 2, rising=True)
    if ready.size != 1:
        raise ValueError(f"READY rose {ready.size} times, expected once")
    edges = adc.crossings(time, wave["clock"], rising=False)
    first = int(np.searchsorted(edges, ready[0]))
    count = edges.size - first - LATENCY
    if count < 8:
        raise ValueError(f"only {count} samples follow READY")
    levels, found = sampled(time, wave, first, count)
    expected = ideal_codes(levels, stimulus["full_scale"])
    errors = sample_errors(time, wave, edges, stimulus["full_scale"])
    return {
        "ready_ns": (ready[0] - stimulus["release"]) * 1e9,
        "code_error_lsb": float(np.max(np.abs(found - expected))),
        "samples_after_ready": count,
        "least_wake_count": least_wake_count(edges[:errors.size], errors, ready[0],
                                             int(stimulus["wake_count"]), stimulus["seq_period"]),
    }


def ideal_codes(levels, full_scale):
    """Codes of an ideal converter for differential input levels."""
    return np.clip(np.floor(np.asarray(levels) / (full_scale / adc.LEVELS)) + adc.LEVELS // 2, 0, adc.LEVELS - 1)


def sample_errors(time, wave, edges, full_scale):
    """Code error in LSB of the sample taken at each falling edge that has its code in the
    record; a sample with an undecided bit counts as an infinite error."""
    taken = edges[:edges.size - LATENCY]
    read = edges[LATENCY:] - READ_AHEAD
    bits = np.column_stack([adc.sample(time, wave[name], read) for name in COLUMNS[2:]])
    codes = (bits > 0).astype(int) @ (2 ** np.arange(adc.BITS - 1, -1, -1))
    errors = np.abs(codes - ideal_codes(adc.sample(time, wave["input"], taken), full_scale)).astype(float)
    errors[np.any(np.abs(bits) < 0.05, axis=1)] = np.inf
    return errors


def least_wake_count(taken, errors, ready_time, wake_count, seq_period, limit=1.0, least_samples=8):
    """Least WAKE_COUNT after which every sample is within `limit` LSB.

    READY rises exactly WAKE_COUNT SEQCLK periods after PD falls, so with the count run it
    would have risen at ready_time + (k - wake_count) * seq_period for count k. The samples
    taken from then on must all be within the limit. 16, beyond the pins' range, means that
    no count does.
    """
    taken, errors = np.asarray(taken, dtype=float), np.asarray(errors, dtype=float)
    if taken.size != errors.size or taken.size == 0:
        raise ValueError("sample instants and errors differ in number or are empty")
    if not 0 <= wake_count <= 15 or seq_period <= 0:
        raise ValueError("the count must lie in 0 to 15 and the period be positive")
    for count in range(16):
        after = taken >= ready_time + (count - wake_count) * seq_period
        if after.sum() < least_samples:
            raise ValueError(f"only {after.sum()} samples follow READY at count {count}")
        if np.max(errors[after]) <= limit:
            return count
    return 16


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
