"""Parameters of the real-number model, measured on the waveforms of the model's decks."""

import pathlib

import numpy as np

from python import adc

SLICES = 15


# FILES

def read_printed(path):
    """Values that ngspice's `print a b > FILE` wrote, one "name = value" a line."""
    values = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3 or words[1] != "=":
            raise ValueError(f"{path}:{number}: expected 'name = value', got {line!r}")
        values[words[0]] = float(words[2])
    return values


def read_columns(path, count):
    """Time and `count` further columns of a wrdata file with one time scale and a header."""
    lines = pathlib.Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path} holds no waveform")
    if len(lines[0].split()) != count + 1:
        raise ValueError(f"{path} has {len(lines[0].split())} columns, expected time and {count}")
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != count + 1 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path} has rows of another width than its header, or a non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time must increase")
    return data[:, 0], data[:, 1:]


def window(time, start, stop):
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 2:
        raise ValueError(f"no waveform between {start:g} and {stop:g} s")
    return mask


def only_crossing(time, signal, rising, what):
    found = adc.crossings(time, signal, rising)
    if found.size != 1:
        raise ValueError(f"{what} crossed zero {found.size} times, expected once")
    return found[0]


# STATIC TRANSFER

def thresholds(time, level, outputs, rising, falling):
    """Each slice's threshold and its output's lag, in V of input, from a slow triangle.

    `rising` and `falling` are the (start, stop) times of the two ramps. A slice's output
    crosses zero late on both ramps by the same amount, so the input levels at the two
    crossings straddle the threshold and their mean is the threshold.
    """
    found, lag = [], []
    up, down = window(time, *rising), window(time, *falling)
    for slice_index in range(outputs.shape[1]):
        what = f"slice {slice_index + 1}'s output"
        t_up = only_crossing(time[up], outputs[up, slice_index], True, what + " on the rising ramp")
        t_down = only_crossing(time[down], outputs[down, slice_index], False, what + " on the falling ramp")
        v_up, v_down = np.interp([t_up, t_down], time, level)
        found.append(0.5 * (v_up + v_down))
        lag.append(0.5 * (v_up - v_down))
    found, lag = np.array(found), np.array(lag)
    if np.any(lag <= 0):
        raise ValueError("an output crossed ahead of its input")
    return found, lag


def static_curve(time, level, output, threshold, rising, falling, offsets):
    """Output at each offset of the input from the threshold, mean of the two ramps."""
    curve = []
    for span, sign in ((rising, 1), (falling, -1)):
        mask = window(time, *span)
        x = level[mask] - threshold
        order = np.argsort(x)
        x, y = x[order], output[mask][order]
        if sign * (level[mask][-1] - level[mask][0]) <= 0:
            raise ValueError("a ramp runs the wrong way")
        if np.min(offsets) < x[0] or np.max(offsets) > x[-1]:
            raise ValueError("an offset lies outside the ramp")
        curve.append(np.interp(offsets, x, y))
    return 0.5 * (curve[0] + curve[1])


def transfer(time, level, preamp, latch, found, rising, falling, small=0.01):
    """Gains and full-steering levels of the preamplifiers and of L1, averaged over slices.

    The gains are slopes across +-`small` V of input around each threshold. The limits are the
    outputs at the end of the triangle farther from each threshold.
    """
    offsets = np.array([-small, small])
    preamp_gain, track_gain, preamp_limit, swing = [], [], [], []
    ramps = window(time, rising[0], falling[1])
    top, bottom = np.max(level[ramps]), np.min(level[ramps])
    at_top = int(np.argmax(np.where(ramps, level, -np.inf)))
    at_bottom = int(np.argmin(np.where(ramps, level, np.inf)))
    for k, threshold in enumerate(found):
        p = static_curve(time, level, preamp[:, k], threshold, rising, falling, offsets)
        y = static_curve(time, level, latch[:, k], threshold, rising, falling, offsets)
        if p[1] - p[0] <= 0 or y[1] - y[0] <= 0:
            raise ValueError(f"slice {k + 1} does not rise through its threshold")
        preamp_gain.append((p[1] - p[0]) / (2 * small))
        track_gain.append((y[1] - y[0]) / (p[1] - p[0]))
        far = at_top if top - threshold > threshold - bottom else at_bottom
        preamp_limit.append(abs(preamp[far, k]))
        swing.append(abs(latch[far, k]))
    return {
        "preamp_gain": float(np.mean(preamp_gain)),
        "preamp_limit": float(np.mean(preamp_limit)),
        "track_gain": float(np.mean(track_gain)),
        "swing": float(np.mean(swing)),
    }


# TRACK PATH

def track_chain(time, level, found, gains, preamp_taus, track_taus):
    """Preamplifier and L1 outputs of every slice for a set of candidate poles.

    The equations are those of the model: each slice's preamplifier clips
    preamp_gain (v - threshold) at preamp_limit onto the pole preamp_tau, and L1 clips
    track_gain p at swing onto the pole track_tau. `time` must be evenly spaced. The
    candidates run along the first axis of the results, which are (candidates, time, slices).
    """
    step = time[1] - time[0]
    if np.ptp(np.diff(time)) > 1e-6 * step:
        raise ValueError("the chain needs an even time step")
    preamp_taus = np.atleast_1d(np.asarray(preamp_taus, dtype=float))[:, None]
    track_taus = np.atleast_1d(np.asarray(track_taus, dtype=float))[:, None]
    decay_p = np.exp(-step / preamp_taus)
    decay_l = np.exp(-step / track_taus)
    drive = np.clip(gains["preamp_gain"] * (level[:, None] - found[None, :]), -gains["preamp_limit"], gains["preamp_limit"])
    candidates = max(preamp_taus.shape[0], track_taus.shape[0])
    p = np.broadcast_to(drive[0], (candidates, found.size)).copy()
    y = np.clip(gains["track_gain"] * p, -gains["swing"], gains["swing"])
    preamp = np.empty((candidates, time.size, found.size))
    latch = np.empty_like(preamp)
    for index in range(time.size):
        p = drive[index] + (p - drive[index]) * decay_p
        target = np.clip(gains["track_gain"] * p, -gains["swing"], gains["swing"])
        y = target + (y - target) * decay_l
        preamp[:, index] = p
        latch[:, index] = y
    return preamp, latch


def paired_crossings(time, outputs):
    """Zero crossings of each slice's output, rising and falling, as a list of arrays."""
    return [adc.crossings(time, outputs[:, k], rising) for k in range(outputs.shape[1]) for rising in (True, False)]


def timing_errors(found, measured, reach=0.5e-9):
    """Differences between two sets of crossings, slice by slice, and how many were left over.

    Each measured crossing is paired with the nearest found crossing within `reach`; a
    crossing on either side without a partner is left over.
    """
    errors, left = [], 0
    for a, b in zip(found, measured):
        used = np.zeros(a.size, dtype=bool)
        for t in b:
            gap = np.abs(a - t)
            gap[used] = np.inf
            nearest = int(np.argmin(gap)) if a.size else -1
            if nearest >= 0 and gap[nearest] <= reach:
                used[nearest] = True
                errors.append(a[nearest] - t)
            else:
                left += 1
        left += int(np.count_nonzero(~used))
    return np.array(errors), left


def timing_error(found, measured, reach=0.5e-9, centred=False):
    """RMS timing error between two sets of crossings; a crossing left over counts as
    `reach`. With `centred`, the mean of the paired errors, a pure delay, is taken out first."""
    errors, left = timing_errors(found, measured, reach)
    if errors.size + left == 0:
        raise ValueError("no crossings to compare")
    if centred and errors.size:
        errors = errors - np.mean(errors)
    return float(np.sqrt((np.sum(errors ** 2) + left * reach ** 2) / (errors.size + left)))


def fit_pole(evaluate, low, high, points=25, rounds=3):
    """The time constant between low and high that minimises evaluate(candidates), by grids
    that close in around the best point. `evaluate` takes an array and returns an array."""
    best = None
    for _ in range(rounds):
        candidates = np.geomspace(low, high, points)
        errors = np.asarray(evaluate(candidates))
        if not np.any(np.isfinite(errors)):
            raise ValueError("no candidate reproduces the measured crossings")
        index = int(np.argmin(errors))
        if index in (0, points - 1) and best is None:
            raise ValueError(f"the best time constant lies at the edge of {low:g} to {high:g} s")
        best = (candidates[index], errors[index])
        ratio = (high / low) ** (1.0 / (points - 1))
        low, high = candidates[index] / ratio, candidates[index] * ratio
    return best


def track_poles(time, level, preamp, latch, found, gains, start, compare, stop, step=1e-12):
    """Preamplifier and L1 poles, and a pure delay after them, that reproduce the outputs' zero
    crossings on a sine.

    The chain runs on the input from `start`, and the crossings are compared from `compare`
    to `stop`, once the chain's starting state has worn off. The poles are fitted to the
    crossings' spread about their mean delay, and track_lag is what L1's crossings still lag
    the chain's on average. Where the chain's peaks fall short of an outer threshold that L1
    crosses, the crossings are left unpaired; more than a tenth of them fails.
    """
    grid = np.arange(start, stop, step)
    x = np.interp(grid, time, level)
    judged = grid >= compare
    measured = window(time, compare, stop)
    measured_p = paired_crossings(time[measured], preamp[measured])
    measured_l = paired_crossings(time[measured], latch[measured])

    def preamp_error(candidates):
        p, _ = track_chain(grid, x, found, gains, candidates, [step])
        return [timing_error(paired_crossings(grid[judged], p[c, judged]), measured_p, centred=True)
                for c in range(len(candidates))]

    preamp_tau, preamp_rms = fit_pole(preamp_error, 10e-12, 2e-9)

    def latch_error(candidates):
        _, y = track_chain(grid, x, found, gains, [preamp_tau], candidates)
        return [timing_error(paired_crossings(grid[judged], y[c, judged]), measured_l, centred=True)
                for c in range(len(candidates))]

    track_tau, track_rms = fit_pole(latch_error, 5e-12, 2e-9)
    _, y = track_chain(grid, x, found, gains, [preamp_tau], [track_tau])
    errors, left = timing_errors(paired_crossings(grid[judged], y[0, judged]), measured_l)
    if left > 0.1 * (errors.size + left):
        raise ValueError(f"the fitted chain leaves {left} of {errors.size + left} crossings of L1 unpaired")
    return {"preamp_tau": float(preamp_tau), "track_tau": float(track_tau), "track_lag": float(-np.mean(errors)),
            "preamp_rms": float(preamp_rms), "track_rms": float(track_rms), "unpaired": left}


def source_pole(time, source, pin, start, compare, stop, step=0.5e-12):
    """Time constant of the pole between the 50 Ohm sources and the pins, judged from
    `compare` on."""
    grid = np.arange(start, stop, step)
    s = np.interp(grid, time, source)
    target = np.interp(grid, time, pin)
    compare = grid >= compare

    def error(candidates):
        decay = np.exp(-step / np.asarray(candidates))
        y = np.full(len(candidates), target[0])
        rms = np.zeros(len(candidates))
        for index in range(grid.size):
            y = s[index] + (y - s[index]) * decay
            if compare[index]:
                rms += (y - target[index]) ** 2
        return np.sqrt(rms / np.count_nonzero(compare))

    tau, _ = fit_pole(error, 1e-12, 1e-9)
    return tau


# CLOCKED SAMPLES

def falling_edges(time, clock, after):
    mask = time >= after
    return adc.crossings(time[mask], clock[mask], rising=False)


def thermometer_counts(time, outputs, edges, after):
    """How many slices decided high on each edge: their outputs' signs `after` it."""
    return np.array([int(np.count_nonzero(np.array([np.interp(edge + after, time, outputs[:, k])
                                                     for k in range(outputs.shape[1])]) > 0)) for edge in edges])


def clocked_counts(time, level, found, gains, poles, falls, rises, apertures):
    """The model's thermometer counts on each falling edge, for each candidate aperture.

    The model's equations on an even time grid: the preamplifiers always follow the input, L1
    tracks from `aperture` after a rise of the clock to `aperture` after its fall, decides on
    its sign there and starts its next track from its full swing. The run starts tracking.
    Results are (edges, candidates).
    """
    step = time[1] - time[0]
    if np.ptp(np.diff(time)) > 1e-6 * step:
        raise ValueError("the model needs an even time step")
    apertures = np.asarray(apertures, dtype=float)
    decay_p = np.exp(-step / poles["preamp_tau"])
    decay_l = np.exp(-step / poles["track_tau"])
    gain, limit, track_gain, swing = gains["preamp_gain"], gains["preamp_limit"], gains["track_gain"], gains["swing"]
    p = np.clip(gain * (level[0] - found), -limit, limit)
    y = np.tile(np.clip(track_gain * p, -swing, swing), (apertures.size, 1))
    tracking = np.ones(apertures.size, dtype=bool)
    counts = np.full((len(falls), apertures.size), -1)
    events = {}
    for kind, edges in (("rise", rises), ("fall", falls)):
        for e, edge in enumerate(edges):
            for a, index in enumerate(np.round((edge + apertures - time[0]) / step).astype(int)):
                events.setdefault(int(index), []).append((kind, e, a))
    for index in range(time.size):
        drive = np.clip(gain * (level[index] - found), -limit, limit)
        p = drive + (p - drive) * decay_p
        target = np.clip(track_gain * p, -swing, swing)
        y[tracking] = target + (y[tracking] - target) * decay_l
        for kind, e, a in events.get(index, ()):
            if kind == "rise":
                tracking[a] = True
            elif tracking[a]:
                decided = y[a] > 0
                counts[e, a] = int(np.count_nonzero(decided))
                y[a] = np.where(decided, swing, -swing)
                tracking[a] = False
    return counts


def sampling_instant(counts, measured, apertures):
    """The middle of the longest run of candidate apertures whose counts agree with the
    measured ones on the most edges, and how many edges disagree there."""
    counts, measured = np.asarray(counts), np.asarray(measured)
    if counts.shape[0] != measured.size or np.any(counts < 0):
        raise ValueError("every edge needs a count for every candidate")
    agree = np.sum(counts == measured[:, None], axis=0)
    best = agree == agree.max()
    runs, start = [], None
    for index, flag in enumerate(np.append(best, False)):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            runs.append((index - start, start, index - 1))
            start = None
    length, first, last = max(runs)
    if first == 0 or last == apertures.size - 1:
        raise ValueError("the best apertures reach the edge of the candidates")
    return 0.5 * (apertures[first] + apertures[last]), int(measured.size - agree.max())


def clock_delay(time, clock, slice_clock, after, skip=1):
    """Delay from the pins' falling clock to the slices' clock falling, mean over edges."""
    pins = falling_edges(time, clock, after)
    slices = falling_edges(time, slice_clock, after)
    if pins.size < skip + 2 or slices.size < pins.size:
        raise ValueError("too few clock edges")
    delays = slices[:pins.size] - pins
    if np.any(delays <= 0) or np.any(delays[skip:] >= np.min(np.diff(pins)) / 2):
        raise ValueError("the slices' clock does not follow the pins' clock")
    return float(np.mean(delays[skip:]))


def clock_to_output(time, clock, bits, after, first=2):
    """Delay from the pins' falling clock to the last output bit that changes after it.

    Edges from `first` on are judged, and the largest delay of any edge is returned.
    """
    edges = falling_edges(time, clock, after)
    delays = []
    for n in range(first, edges.size):
        stop = edges[n + 1] if n + 1 < edges.size else time[-1]
        mask = (time >= edges[n]) & (time <= stop)
        moved = [crossing for k in range(bits.shape[1]) for rising in (True, False)
                 for crossing in adc.crossings(time[mask], bits[mask, k], rising)]
        if moved:
            delays.append(max(moved) - edges[n])
    if len(delays) < 2:
        raise ValueError("the output code changed after fewer than two clock edges")
    return float(max(delays))


def regeneration(time, latch, edge, stop, low, high):
    """L1's regeneration time constant: the time its output takes from `low` to `high` in
    magnitude, over ln(high / low), after its smallest point from 0.1 ns before the slices'
    clock `edge` to `stop`."""
    mask = window(time, edge - 0.1e-9, stop)
    t, y = time[mask], np.abs(latch[mask])
    least = int(np.argmin(y))
    if y[least] >= low:
        raise ValueError(f"L1 started regenerating from {y[least]:g} V, above {low:g} V")
    t, y = t[least:], y[least:]
    times = []
    for level in (low, high):
        above = np.nonzero(y >= level)[0]
        if above.size == 0:
            raise ValueError(f"L1 did not reach {level:g} V")
        i = above[0]
        times.append(np.interp(level, [y[i - 1], y[i]], [t[i - 1], t[i]]))
    return float((times[1] - times[0]) / np.log(high / low))


def settling(time, signal, start, band=0.01):
    """Time from `start` until the signal stays within `band` of its final value."""
    final = signal[-1]
    outside = np.nonzero((np.abs(signal - final) > band * abs(final)) & (time >= start))[0]
    if final == 0 or not np.any(time >= start):
        raise ValueError("no settled value to judge")
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size or time[last + 1] - start > 0.8 * (time[-1] - start):
        raise ValueError("the signal settled too late in the run to be judged")
    return float(time[last + 1] - start)
