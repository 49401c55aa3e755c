"""Codes, linearity and ENOB of a converter from its sampled outputs."""

import numpy as np

BITS = 4
LEVELS = 2 ** BITS


def waveform(time, signal):
    """time and signal as float arrays, which must be equal, finite and longer than a point."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be equal, non-trivial vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("waveform holds a non-finite value")
    return time, signal


def crossings(time, signal, rising):
    """Times at which signal crosses zero in the given direction, interpolated linearly."""
    time, signal = waveform(time, signal)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    before, after = signal[:-1], signal[1:]
    found = (before < 0) & (after >= 0) if rising else (before > 0) & (after <= 0)
    index = np.nonzero(found)[0]
    share = before[index] / (before[index] - after[index])
    return time[index] + share * (time[index + 1] - time[index])


def decided_spans(time, signal, level):
    """Intervals in which signal stays at or beyond +level, or at or below -level, in time order.

    Rows are start, end and side (+1 or -1). Ends inside the waveform are interpolated where
    the signal passes the level; a span open at either end of the waveform stops there.
    """
    time, signal = waveform(time, signal)
    if level <= 0:
        raise ValueError("the decision level must be positive")
    rows = []
    for side in (1, -1):
        value = side * signal
        beyond = value >= level
        change = np.diff(beyond.astype(np.int8))
        starts = np.nonzero(change == 1)[0] + 1
        ends = np.nonzero(change == -1)[0]
        begin = time[starts - 1] + (level - value[starts - 1]) / (value[starts] - value[starts - 1]) \
            * (time[starts] - time[starts - 1])
        finish = time[ends] + (value[ends] - level) / (value[ends] - value[ends + 1]) \
            * (time[ends + 1] - time[ends])
        if beyond[0]:
            begin = np.insert(begin, 0, time[0])
        if beyond[-1]:
            finish = np.append(finish, time[-1])
        rows.append(np.column_stack([begin, finish, np.full(begin.size, side)]))
    spans = np.concatenate(rows)
    return spans[np.argsort(spans[:, 0], kind="stable")]


def swings(time, signal, level):
    """Zero crossings at which signal passes from one decided side to the other, and the side
    it goes to. Wandering near zero between two spans of the same side is no swing."""
    spans = decided_spans(time, signal, level)
    turn = np.nonzero(spans[1:, 2] != spans[:-1, 2])[0]
    leave, side = spans[turn, 1], spans[turn + 1, 2].astype(int)
    rising, falling = crossings(time, signal, True), crossings(time, signal, False)
    instants = np.empty(turn.size)
    for index, (start, to) in enumerate(zip(leave, side)):
        found = rising if to > 0 else falling
        instants[index] = found[np.searchsorted(found, start)]
    return instants, side


def sample(time, signal, instants):
    """Values of signal at the given instants, which must lie inside the waveform."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise ValueError("a sampling instant lies outside the waveform")
    return np.interp(instants, time, np.asarray(signal, dtype=float))


def codes(bits, decided=0.05):
    """Binary codes from differential bit voltages, one row a sample, MSB first.

    A bit closer to zero than `decided` volts is undecided, and that is an error.
    """
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 2 or bits.shape[1] != BITS:
        raise ValueError(f"bits must have {BITS} columns, MSB first")
    if not np.all(np.isfinite(bits)):
        raise ValueError("a bit voltage is not finite")
    if np.any(np.abs(bits) < decided):
        raise ValueError("a bit is undecided")
    weights = 2 ** np.arange(BITS - 1, -1, -1)
    return (bits > 0).astype(int) @ weights


def ideal_transitions(full_scale):
    """Ideal input levels of the code transitions 1..15 of a mid-rise converter."""
    lsb = full_scale / LEVELS
    return (np.arange(1, LEVELS) - LEVELS // 2) * lsb


def ramp_transitions(levels, found):
    """Transition levels from a rising staircase, by code density.

    Every step of the staircase is held for the same number of samples. Transition k
    lies as far above the first step's lower edge as the samples of codes below k
    cover steps.
    """
    levels = np.asarray(levels, dtype=float)
    found = np.asarray(found, dtype=int)
    if levels.shape != found.shape or levels.size < LEVELS:
        raise ValueError("levels and codes must be equal vectors of a whole ramp")
    if np.any(np.diff(levels) < 0):
        raise ValueError("the ramp must not fall")
    if np.any((found < 0) | (found >= LEVELS)):
        raise ValueError("a code is out of range")
    steps, held = np.unique(levels, return_counts=True)
    rise = np.diff(steps)
    if steps.size < 2 or np.ptp(rise) > 1e-6 * rise.max() or np.ptp(held) != 0:
        raise ValueError("the ramp must rise in equal steps, each held equally long")
    start = steps[0] - rise[0] / 2
    below = np.array([np.count_nonzero(found < k) for k in range(1, LEVELS)])
    return start + below / held[0] * rise[0]


def missing_codes(found):
    """How many of the codes 0..15 never appear."""
    found = np.asarray(found, dtype=int)
    return LEVELS - len(set(found.tolist()) & set(range(LEVELS)))


def linearity(transitions, full_scale):
    """DNL of codes 1..14 and INL of transitions 1..15, both in LSB, against the ideal ladder."""
    transitions = np.asarray(transitions, dtype=float)
    if transitions.shape != (LEVELS - 1,):
        raise ValueError(f"there must be {LEVELS - 1} transitions")
    lsb = full_scale / LEVELS
    dnl = np.diff(transitions) / lsb - 1
    inl = (transitions - ideal_transitions(full_scale)) / lsb
    return dnl, inl


def worst(values):
    """The entry of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to judge")
    return float(values[np.argmax(np.abs(values))])


def enob(found, cycles):
    """ENOB from a coherent record: `cycles` whole input periods in len(found) samples."""
    found = np.asarray(found, dtype=float)
    count = found.size
    if count < 16 or not np.all(np.isfinite(found)):
        raise ValueError("the record is too short or garbled")
    if not 0 < cycles < count / 2 or np.gcd(int(cycles), count) != 1:
        raise ValueError("cycles must be coprime with the record length and below Nyquist")
    power = np.abs(np.fft.rfft(found - found.mean())) ** 2
    power[0] = 0
    signal = power[cycles]
    rest = power.sum() - signal
    if signal <= 0:
        raise ValueError("the record holds no signal at its input bin")
    if rest <= 0:
        return float("inf")
    sinad = 10 * np.log10(signal / rest)
    return float((sinad - 1.76) / 6.02)
