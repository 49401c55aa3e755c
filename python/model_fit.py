"""Parameters of the real-number model, measured on the waveforms of the model's decks.

No parameter is taken from a record that the model is compared on (the sine deck's 242 MHz
sine at 0.49 V and the sine_low deck's 102 MHz sine at 0.354 V). Each comes from one stimulus
of the block decks in benches/model:

| Parameter | Stimulus |
|---|---|
| threshold_1 to threshold_15 | slow triangle over the full range, clock high (slices.sp) |
| preamp_gain, preamp_limit, track_gain, swing | the same triangle, static curves |
| preamp_tau | 24 clocked samples of a full-scale (0.5 V) sine at 211 MHz (slices.sp), preamplifier outputs |
| track_tau | L1 in its track phases under the same sine |
| aperture | every slice's decisions on that sine and on four ramps at 0.75 V/ns |
| regen_tau, resolve_v | L1 from steady levels 1, 5 and 9 mV about slice 8's threshold |
| clk_to_q | the output bits over the clocked samples |
| source_tau (record bench) | the pins against the 50 Ohm sources under the 211 MHz sine |
| bias_settle, bias_release | a power-down release (bias.sp) |
| hysteresis, offset sigmas (model.py) | staircases up and down about each threshold under mismatch (offsets.sp) |
"""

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

def soft_limit(value, limit):
    """The preamplifier's steering: value near zero, `limit` at full steering."""
    return limit * np.tanh(np.asarray(value, dtype=float) / limit)


def even_step(time):
    time = np.asarray(time, dtype=float)
    if time.size < 2:
        raise ValueError("the chain needs a waveform")
    step = time[1] - time[0]
    if step <= 0 or np.ptp(np.diff(time)) > 1e-6 * step:
        raise ValueError("the chain needs an even time step")
    return step


def fit_pole(evaluate, low, high, points=25, rounds=3):
    """The time constant between low and high that minimises evaluate(candidates), by grids
    that close in around the best point. `evaluate` takes an array and returns an array."""
    best = None
    for _ in range(rounds):
        candidates = np.geomspace(low, high, points)
        errors = np.asarray(evaluate(candidates))
        if not np.any(np.isfinite(errors)):
            raise ValueError("no candidate reproduces the measurement")
        index = int(np.nanargmin(errors))
        if index in (0, points - 1) and best is None:
            raise ValueError(f"the best time constant lies at the edge of {low:g} to {high:g} s")
        best = (candidates[index], errors[index])
        ratio = (high / low) ** (1.0 / (points - 1))
        low, high = candidates[index] / ratio, candidates[index] * ratio
    return best


def preamp_errors(time, level, preamp, found, gains, taus, delays, judged, band):
    """RMS difference between the preamplifiers' outputs and the model's, for every pair of
    candidate pole and input delay, over the judged samples at which |output| < band.

    The model's preamplifier steers soft_limit(preamp_gain (v - threshold), preamp_limit) onto
    one pole, from an input `delay` late. `time` must be evenly spaced. Results are
    (taus, delays).
    """
    step = even_step(time)
    taus = np.atleast_1d(np.asarray(taus, dtype=float))
    shifts = np.round(np.atleast_1d(np.asarray(delays, dtype=float)) / step).astype(int)
    if np.any(shifts < 0):
        raise ValueError("a delay must not be negative")
    decay = np.exp(-step / taus)[:, None, None]
    drive = soft_limit(gains["preamp_gain"] * (level[:, None] - found[None, :]), gains["preamp_limit"])
    p = np.broadcast_to(drive[0], (taus.size, shifts.size, found.size)).copy()
    total = np.zeros((taus.size, shifts.size))
    count = 0
    for index in range(time.size):
        now = drive[np.maximum(index - shifts, 0)]
        p = now + (p - now) * decay
        if judged[index]:
            near = np.abs(preamp[index]) < band
            total += np.sum(((p - preamp[index]) * near) ** 2, axis=2)
            count += int(np.count_nonzero(near))
    if count == 0:
        raise ValueError("no preamplifier output passes near zero in the judged span")
    return np.sqrt(total / count)


def preamp_pole(time, level, preamp, found, gains, judged, band=0.15, delays=np.arange(0, 61e-12, 5e-12)):
    """The preamplifiers' pole and the input delay in front of it that reproduce their outputs
    near zero best, and the RMS difference there. The pole is searched on closing grids for
    every delay at once."""
    delays = np.asarray(delays, dtype=float)
    low, high, best = 20e-12, 2e-9, None
    for round_ in range(3):
        taus = np.geomspace(low, high, 25)
        errors = preamp_errors(time, level, preamp, found, gains, taus, delays, judged, band)
        t, d = np.unravel_index(int(np.argmin(errors)), errors.shape)
        if round_ == 0 and t in (0, taus.size - 1):
            raise ValueError(f"the best preamplifier pole lies at the edge of {low:g} to {high:g} s")
        best = (float(taus[t]), float(delays[d]), float(errors[t, d]))
        ratio = (high / low) ** (1.0 / 24)
        low, high = taus[t] / ratio, taus[t] * ratio
    if best[1] == delays[-1]:
        raise ValueError("the best preamplifier delay lies at the top of its candidates")
    return {"preamp_tau": best[0], "preamp_delay": best[1], "preamp_rms": best[2]}


def track_windows(rises, falls, start, stop, settle=0.3e-9, past=0.1e-9):
    """(start, stop) of each whole track phase of L1 between `start` and `stop`: from `settle`
    after the slices' clock rises to `past` after it falls."""
    windows = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        if later.size and later[0] + past <= stop:
            windows.append((rise + settle, later[0] + past))
    if len(windows) < 2:
        raise ValueError("fewer than two whole track phases to judge")
    return windows


def track_errors(time, preamp, latch, gains, windows, taus, band):
    """RMS difference between L1's outputs and the model's L1 while tracking, L1 driven by the
    measured preamplifier outputs and started from the measured L1 in each window, for each
    candidate pole, where |L1| < band. `time` must be evenly spaced."""
    step = even_step(time)
    taus = np.atleast_1d(np.asarray(taus, dtype=float))
    first = np.array([int(np.searchsorted(time, start)) for start, _ in windows])
    length = min(int(np.searchsorted(time, stop)) - index for index, (_, stop) in zip(first, windows))
    if length < 2 or first[-1] + length > time.size:
        raise ValueError("a track window lies outside the waveform")
    decay = np.exp(-step / taus)[:, None, None]
    y = np.broadcast_to(latch[first], (taus.size,) + latch[first].shape).copy()
    total = np.zeros(taus.size)
    count = 0
    for offset in range(1, length):
        index = first + offset
        target = np.clip(gains["track_gain"] * preamp[index], -gains["swing"], gains["swing"])
        y = target + (y - target) * decay
        near = np.abs(latch[index]) < band
        total += np.sum(((y - latch[index]) * near) ** 2, axis=(1, 2))
        count += int(np.count_nonzero(near))
    if count == 0:
        raise ValueError("L1 never passes near zero while tracking")
    return np.sqrt(total / count)


def track_pole(time, preamp, latch, gains, windows, band=0.15):
    """L1's pole while the clock runs, and the RMS difference it leaves."""
    tau, rms = fit_pole(lambda taus: track_errors(time, preamp, latch, gains, windows, taus, band), 10e-12, 2e-9)
    return {"track_tau": float(tau), "track_rms": float(rms)}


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


def measured_decisions(time, outputs, edges, after):
    """Each slice's decision on each edge: the sign of its output `after` the edge. Results
    are (edges, slices)."""
    return np.array([[np.interp(edge + after, time, outputs[:, k]) > 0 for k in range(outputs.shape[1])]
                     for edge in edges])


def clocked_decisions(time, level, found, gains, poles, falls, rises, apertures):
    """The model's decisions on each falling edge, for each candidate aperture.

    The model's equations on an even time grid: the preamplifiers always follow the input, L1
    tracks from `aperture` after a rise of the clock to `aperture` after its fall, decides on
    its sign there, pushed toward the previous decision by half of poles["hysteresis"] (V of
    input, none before the first), and starts its next track from its full swing. The run
    starts tracking with every previous decision low. Results are (edges, candidates, slices).
    """
    step = even_step(time)
    apertures = np.asarray(apertures, dtype=float)
    decay_p = np.exp(-step / poles["preamp_tau"])
    decay_l = np.exp(-step / poles["track_tau"])
    track_gain, swing = gains["track_gain"], gains["swing"]
    push = 0.5 * poles.get("hysteresis", 0.0) * gains["preamp_gain"] * track_gain
    drive = soft_limit(gains["preamp_gain"] * (level[:, None] - found[None, :]), gains["preamp_limit"])
    p = drive[0].copy()
    y = np.tile(np.clip(track_gain * p, -swing, swing), (apertures.size, 1))
    last = np.zeros((apertures.size, found.size), dtype=bool)
    tracking = np.ones(apertures.size, dtype=bool)
    decided = np.zeros((len(falls), apertures.size, found.size), dtype=bool)
    taken = np.zeros((len(falls), apertures.size), dtype=bool)
    events = {}
    for kind, edges in (("rise", rises), ("fall", falls)):
        for e, edge in enumerate(edges):
            for a, index in enumerate(np.round((edge + apertures - time[0]) / step).astype(int)):
                events.setdefault(int(index), []).append((kind, e, a))
    for index in range(time.size):
        p = drive[index] + (p - drive[index]) * decay_p
        target = np.clip(track_gain * p, -swing, swing)
        y[tracking] = target + (y[tracking] - target) * decay_l
        for kind, e, a in events.get(index, ()):
            if kind == "rise":
                tracking[a] = True
            elif tracking[a]:
                decided[e, a] = y[a] + np.where(last[a], push, -push) > 0
                last[a] = decided[e, a]
                taken[e, a] = True
                y[a] = np.where(decided[e, a], swing, -swing)
                tracking[a] = False
    if not np.all(taken):
        raise ValueError("an edge was not sampled for every candidate aperture")
    return decided


def decision_instant(decided, measured, apertures):
    """The middle of the longest run of candidate apertures whose decisions agree with the
    measured ones most often, and how many decisions disagree there.

    `decided` is (edges, candidates, slices) and `measured` (edges, slices).
    """
    decided, measured = np.asarray(decided, dtype=bool), np.asarray(measured, dtype=bool)
    if decided.ndim != 3 or measured.shape != (decided.shape[0], decided.shape[2]) \
            or decided.shape[1] != len(apertures):
        raise ValueError("every edge needs a decision of every slice for every candidate")
    agree = np.sum(decided == measured[:, None, :], axis=(0, 2))
    best = agree == agree.max()
    runs, start = [], None
    for index, flag in enumerate(np.append(best, False)):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            runs.append((index - start, start, index - 1))
            start = None
    length, first, last = max(runs)
    if first == 0 or last == len(apertures) - 1:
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


def release_time(time, signal, supply, start):
    """Time from `start` until a logic output rises through half the supply, to stay high.
    It must be low from the beginning up to `start`."""
    level = 0.5 * supply
    before = time <= start
    if not np.any(before) or np.any(signal[before] >= level):
        raise ValueError("the output is not low before the release")
    rises = adc.crossings(time, signal - level, rising=True)
    falls = adc.crossings(time, signal - level, rising=False)
    if rises.size != 1 or falls.size != 0 or signal[-1] < level:
        raise ValueError(f"the output rose {rises.size} times and fell {falls.size} times, expected one rise")
    return float(rises[0] - start)


def regeneration_events(time, outputs, edges, low, high, span=0.9e-9, least=1):
    """L1's regeneration time constant, the median over every output and edge at which L1
    starts regenerating below low/2, where the exponential has room to show. A start below
    low/30 that does not reach `high` within the span is left out; any other start that does
    not fails. Fewer than `least` measured starts fail."""
    taus = []
    for edge in edges:
        mask = window(time, edge - 0.1e-9, edge + span)
        for k in range(outputs.shape[1]):
            start = np.min(np.abs(outputs[mask, k]))
            if start > low / 2:
                continue
            try:
                taus.append(regeneration(time, outputs[:, k], edge, edge + span, low, high))
            except ValueError:
                if start >= low / 30:
                    raise
    if len(taus) < least:
        raise ValueError(f"L1 started regenerating from a small level {len(taus)} times, fewer than {least}")
    return float(np.median(taus)), len(taus)


def staircase_thresholds(time, decisions, instants, steps):
    """Each output's threshold on a rising staircase: half a step below the first step at which
    it is high at its read instant. A flip on the first step, or none, leaves the threshold
    outside the staircase and fails."""
    steps = np.asarray(steps, dtype=float)
    if steps.size < 2 or np.any(np.diff(steps) <= 0) or len(instants) != steps.size:
        raise ValueError("the staircase must rise, one read instant a step")
    found = []
    for k in range(decisions.shape[1]):
        high = np.interp(instants, time, decisions[:, k]) > 0
        if not np.any(high) or high[0]:
            raise ValueError(f"output {k + 1} does not flip inside the staircase")
        first = int(np.argmax(high))
        found.append(steps[first] - 0.5 * (steps[first] - steps[first - 1]))
    return np.array(found)


def updown_thresholds(time, decisions, instants, steps):
    """Each output's thresholds on a staircase that climbs `steps` and comes down them again,
    one read instant a level: from below, half a step below the first high level; from above,
    half a step above the first low level on the way down."""
    steps = np.asarray(steps, dtype=float)
    if len(instants) != 2 * steps.size:
        raise ValueError("the staircase needs one read instant a level on the way up and on the way down")
    rising = staircase_thresholds(time, decisions, instants[:steps.size], steps)
    falling = -staircase_thresholds(time, -np.asarray(decisions), instants[steps.size:], -steps[::-1])
    return rising, falling


def bias_steady(time, vbn, first, band=0.005):
    """Refuse a run whose bias still moves at the first sample: VBN there must lie within
    `band` of its final value, as the offset deck requires."""
    start = np.interp(first, time, vbn)
    if vbn[-1] <= 0 or abs(start - vbn[-1]) > band * vbn[-1]:
        raise ValueError("the bias was still settling at the first sample")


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
