"""The model bench: the converter's blocks on transistors, then records of the real-number model."""

import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

from python import adc, model_fit, post

DECKS = pathlib.Path("benches/model")
MODEL = pathlib.Path("rtl/frameflash_model.sv")
BENCH = DECKS / "model_tb.sv"

# RECORDS
# The sine is the sine deck's: 31 cycles in 64 samples at 500 MS/s, 0.49 V differential,
# 17 degrees at time zero. The low sine is the sine_low deck's, 13 cycles at 0.354 V and 10
# degrees. The long record keeps the first one's frequency with 1983 cycles in 4096 samples.
# The ramp climbs from -9 LSB in 1/64 LSB steps, one a sample.
RATE = 500e6
LSB = 1.0 / adc.LEVELS
SINE = {"count": 64, "cycles": 31, "amplitude": 0.49, "phase_deg": 17.0, "warm": 8}
LOW = {"count": 64, "cycles": 13, "amplitude": 0.354, "phase_deg": 10.0, "warm": 8}
LONG = dict(SINE, count=4096, cycles=1983)
RAMP = {"steps": 18 * 64, "start": -9 * LSB, "step": LSB / 64, "warm": 8}
DRAWS = 100

# OFFSETS
# The offset draws take their sigma from the offsets deck under the kit's mismatch at these
# seeds. Every slice of the converter, on the real ladder, clock buffer and encoder, climbs a
# staircase about its own threshold without mismatch and comes down again, so each offset
# holds the ladder's resistor mismatch at the slice's two taps, both preamplifier pairs and
# L1's and L2's clocked offsets. The offset bench holds the same terms for slices 1, 8 and 15
# alone, the other slices' clock pairs lumped, and reads a rising staircase in 1 mV steps, so
# its thresholds also carry half the hysteresis. Slice 8 takes both pairs from tap 8, so the
# ladder's mismatch cancels there. The outer slices (1 and 15) get their own sigma, as the
# offset bench reports them apart. Each offset here is the middle of the thresholds from below
# and above, and their step is the hysteresis. The coarse staircase reaches 24 mV, 4 sigma of
# the offset bench's slice 8 at its worst corner, in 2 mV steps (0.4 mV rms on the middle of
# two readings); the fine one finds thresholds about a known centre. Six periods of settling
# are enough, because the operating point starts the bias at its working point; the search is
# refused if VBN has not settled.
OFFSET_SEEDS = (1, 2)
OUTER = (1, 15)
COARSE = {"settle": 6, "levels": 25, "vstart": -24e-3, "vstep": 2e-3}
FINE = {"settle": 6, "levels": 21, "vstart": -7.5e-3, "vstep": 0.75e-3}
# L2 holds the decision of the sample taken at `sample` from the next rise of the slices'
# clock; it is read this long after the sample, as the offset deck reads it.
DECISION_HELD = 1.8e-9

SLICE_COLUMNS = 4 + 1 + 4 + 2 * model_fit.SLICES
# L1's sign this long after the slices' clock falls is the decision that L2 takes on.
DECIDED_AFTER = 0.8e-9
ERROR_LINE = re.compile(r"^\s*(error|fatal)|timestep too small|aborted|could not find", re.IGNORECASE)


# DECKS

def render(template, folder, header, netlist, name=None, control=(), includes=None):
    """The deck with the signoff header and netlist in place of their two markers, files of
    `includes` in place of theirs, and the `control` lines added at the end of its control
    block."""
    text = template.read_text()
    includes = dict(includes or {})
    for marker in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", *includes):
        if f".include {marker}" not in text:
            raise ValueError(f"{template} has no '.include {marker}' line")
    for marker, path in includes.items():
        text = text.replace(f".include {marker}", f".include {path}")
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if control and len(ends) != 1:
        raise ValueError(f"{template} has no single .endc line")
    if control:
        lines[ends[0]:ends[0]] = list(control)
    title, rest = lines[0], "\n".join(lines[1:]) + "\n"
    text = f"{title}\n* Written by python/model.py from {template}\n{rest}"
    text = text.replace(".include SIGNOFF_HEADER", f".include {header}")
    text = text.replace(".include SIGNOFF_NETLIST", f".include {netlist}")
    deck = folder / (name or template.name)
    deck.write_text(text)
    return deck


def run(command, folder, log):
    """Run a command in folder with its output in log; a non-zero exit raises."""
    with open(folder / log, "w") as out:
        result = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"{' '.join(map(str, command))} exited with {result.returncode}; see {folder / log}")


def simulate(template, folder, header, netlist, name=None, control=(), includes=None):
    deck = render(template, folder, header, netlist, name, control, includes)
    log = deck.with_suffix(".log").name
    run(["ngspice", "-b", str(deck.resolve())], folder, log)
    for line in (folder / log).read_text(errors="replace").splitlines():
        if ERROR_LINE.search(line):
            raise RuntimeError(f"{deck.name}: {line.strip()}")
    return deck


# MISMATCH

def mismatch_header(header, seed, path):
    """A copy of the signoff header with the kit's mismatch switched on and drawn from `seed`.

    The header must hold the kit's mismatch switch and the seed option once each, as signoff
    writes them; anything else fails, so that no run goes without mismatch unnoticed.
    """
    text = pathlib.Path(header).read_text()
    switch = re.findall(r"^\.param MC_MM_SWITCH=[01]$", text, re.MULTILINE)
    option = re.findall(r"^\.option seed=\d+( .*)?$", text, re.MULTILINE)
    if len(switch) != 1 or len(option) != 1:
        raise ValueError(f"{header} does not set the mismatch switch and the seed once each")
    text = re.sub(r"^\.param MC_MM_SWITCH=[01]$", ".param MC_MM_SWITCH=1", text, flags=re.MULTILINE)
    text = re.sub(r"^\.option seed=\d+", f".option seed={int(seed)}", text, flags=re.MULTILINE)
    pathlib.Path(path).write_text(text)
    return path


def has_mismatch(header):
    """True if the header switches the kit's mismatch on."""
    found = re.findall(r"^\.param MC_MM_SWITCH=([01])$", pathlib.Path(header).read_text(), re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{header} does not set the mismatch switch once")
    return found[0] == "1"


def probe_device(netlist, position=8, prefix="xcore."):
    """The ngspice name of a mismatch parameter of slice `position`'s first input device (gate
    VINP), read from the slice's subcircuit in the netlist, with the slices under `prefix`. It
    is the same instance under the schematic's and the extracted names."""
    text = pathlib.Path(netlist).read_text()
    body = re.search(r"^\.subckt slice (.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if body is None:
        raise ValueError(f"{netlist} holds no slice subcircuit")
    for line in body.group(1).splitlines():
        words = line.split()
        if len(words) >= 6 and words[0][0] in "xX" and words[2].upper() == "VINP" and "fet" in words[5]:
            return f"@m.{prefix}xslice{position}.{words[0].lower()}.m{words[5].lower()}[delvto]"
    raise ValueError(f"{netlist}: no device of the slice has its gate on VINP")


def read_probe(path):
    """The value that a probe line printed, one "name = value" line."""
    values = model_fit.read_printed(path)
    if len(values) != 1:
        raise ValueError(f"{path} holds {len(values)} values, expected one")
    return next(iter(values.values()))


# PARAMETERS

def read_slices(folder):
    """The slices deck's stimulus, time and columns."""
    stimulus = model_fit.read_printed(folder / "slices_stimulus.txt")
    time, columns = model_fit.read_columns(folder / "slices.txt", SLICE_COLUMNS)
    return stimulus, time, columns


def static_thresholds(run):
    """Every slice's threshold from the slices deck's triangle, in V, with the spans of its two
    ramps. `run` is what read_slices returns."""
    stimulus, time, columns = run
    sweep = stimulus["sweep"]
    rising, falling = (0.0, 2 * sweep), (2 * sweep, 4 * sweep)
    found, _ = model_fit.thresholds(time, columns[:, 3], columns[:, 9:9 + model_fit.SLICES], rising, falling)
    return found, rising, falling


def measure_slices(run, hysteresis):
    """Thresholds, track path, sampling instant, regeneration and clock-to-output from the
    slices deck's run, the slices' decisions taken with the clocked `hysteresis` (V)."""
    stimulus, time, columns = run
    clock, slice_clock, source, pin = columns[:, 0], columns[:, 1], columns[:, 2], columns[:, 3]
    bits = columns[:, 5:9]
    latch = columns[:, 9:9 + model_fit.SLICES]
    preamp = columns[:, 9 + model_fit.SLICES:]

    # Static transfer from the triangle
    found, rising, falling = static_thresholds(run)
    gains = model_fit.transfer(time, pin, preamp, latch, found, rising, falling)

    # Clock edges: the sine's samples, one idle sample, then the ramp samples 0 to 10
    period = 1.0 / stimulus["rate"]
    clocked = stimulus["clock_start"] - 0.5 * period
    falls = model_fit.falling_edges(time, clock, clocked)
    rises = adc.crossings(time[time >= clocked], clock[time >= clocked], rising=True)
    edges = model_fit.falling_edges(time, slice_clock, clocked)
    slice_rises = adc.crossings(time[time >= clocked], slice_clock[time >= clocked], rising=True)
    sine_samples, warm = int(stimulus["sine_samples"]), int(stimulus["warm"])
    samples = int(stimulus["samples"])
    if falls.size != samples or edges.size != samples:
        raise ValueError(f"the clock fell {falls.size} times at the pins and {edges.size} at the slices, expected {samples}")
    ramps = sine_samples + 1

    # Track path from the sine as the slices work, on a grid of half the preamplifier delays'
    # 5 ps step
    step = 2.5e-12
    grid = np.arange(stimulus["sine_on"], stimulus["sine_off"], step)
    level = np.interp(grid, time, pin)
    judged = grid >= edges[warm] - 0.5 * period
    on_grid = np.column_stack([np.interp(grid, time, preamp[:, k]) for k in range(model_fit.SLICES)])
    preamp_fit = model_fit.preamp_pole(grid, level, on_grid, found, gains, judged)
    windows = model_fit.track_windows(slice_rises, edges, edges[warm - 1], edges[sine_samples - 1] + 0.2e-9)
    latch_grid = np.column_stack([np.interp(grid, time, latch[:, k]) for k in range(model_fit.SLICES)])
    track_fit = model_fit.track_pole(grid, on_grid, latch_grid, gains, windows)
    source_tau = model_fit.source_pole(time, source, pin, stimulus["sine_on"], stimulus["sine_start"] + 2e-9,
                                       stimulus["sine_off"], step=1e-12)

    # Sampling instant: every slice's decision on the sine's samples and on ramp samples 1 to 4
    poles = {"preamp_tau": preamp_fit["preamp_tau"], "track_tau": track_fit["track_tau"], "hysteresis": hysteresis}
    judged_edges = np.r_[warm:sine_samples, ramps + 1:ramps + 5]
    measured = model_fit.measured_decisions(time, latch, edges[judged_edges], DECIDED_AFTER)
    step = 2e-12
    grid = np.arange(stimulus["sine_on"], edges[ramps + 4] + 0.5 * period, step)
    apertures = np.arange(0.05e-9, 0.5 * period, step)
    decided = model_fit.clocked_decisions(grid, np.interp(grid, time, pin), found, gains, poles,
                                          falls[:ramps + 5], rises[rises < falls[ramps + 4]], apertures)
    aperture, misses = model_fit.decision_instant(decided[judged_edges], measured, apertures)
    swing = gains["swing"]
    regen_tau, regen_events = model_fit.regeneration_events(time, latch[:, 7:8], edges[ramps + 5:ramps + 11],
                                                            swing / 15, swing / 5)

    parameters = {f"threshold_{k + 1}": float(value) for k, value in enumerate(found)}
    parameters.update({
        "preamp_gain": gains["preamp_gain"],
        "preamp_limit": gains["preamp_limit"],
        "preamp_tau": preamp_fit["preamp_tau"],
        "track_gain": gains["track_gain"],
        "swing": swing,
        "track_tau": track_fit["track_tau"],
        "aperture": float(aperture),
        "regen_tau": regen_tau,
        "resolve_v": 0.5 * swing,
        "clk_to_q": model_fit.clock_to_output(time, clock, bits, clocked),
        "hysteresis": float(hysteresis),
    })
    fit = {
        "source_tau": source_tau,
        "preamp_delay": preamp_fit["preamp_delay"],
        "preamp_rms": preamp_fit["preamp_rms"],
        "track_rms": track_fit["track_rms"],
        "clock_delay": model_fit.clock_delay(time, clock, slice_clock, clocked),
        "aperture_misses": misses,
        "aperture_decisions": int(measured.size),
        "regen_events": regen_events,
    }
    return parameters, fit


def measure_bias(folder):
    """VBN's settling and BIAS_OK's rise, both from the release of power-down."""
    stimulus = model_fit.read_printed(folder / "bias_stimulus.txt")
    time, columns = model_fit.read_columns(folder / "vbn.txt", 2)
    settle = model_fit.settling(time, columns[:, 0], stimulus["release"])
    release = model_fit.release_time(time, columns[:, 1], stimulus["supply"], stimulus["release"])
    return settle, release


def write_staircase(path, centres, staircase):
    """The offsets deck's staircase, up through `levels` steps and down again, and each slice's
    centre: .param lines and the source vlevel on node `level`. Level j is flat from 0.3 ns
    after sample settle+j-1, with 50 ps edges, and the deck's `sample`, `period` and `edge` place
    it."""
    count = int(staircase["levels"])
    if count < 2 or staircase["vstep"] <= 0:
        raise ValueError("the staircase needs two levels or more and a rising step")
    values = [staircase["vstart"] + staircase["vstep"] * n for n in (*range(count), *reversed(range(count)))]
    points = [f"0 {values[0]:.9g}"]
    for j in range(1, len(values)):
        change = f"sample + (settle + {j - 1})*period + 0.3n"
        points.append(f"{{{change}}} {values[j - 1]:.9g} {{{change} + edge}} {values[j]:.9g}")
    lines = [".param " + " ".join(f"{name}={value:.9g}" for name, value in staircase.items()),
             ".param " + " ".join(f"centre{k + 1}={value:.9g}" for k, value in enumerate(centres)),
             "vlevel level 0 pwl(" + points[0]]
    lines += [f"+ {point}" for point in points[1:]]
    lines[-1] += ")"
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    return path


def clocked_thresholds(folder, header, netlist, centres, staircase, name, control=()):
    """Every slice's threshold as the clock runs, from below and from above, from the offsets
    deck run in its own folder, folder/offsets_NAME: each slice climbs its own staircase about
    its centre and comes down again. From below, the threshold lies half a step below the first
    level at which L2 holds a high decision; from above, half a step above the first level at
    which it holds a low one. Results are two arrays of slices, in V."""
    place = pathlib.Path(folder) / f"offsets_{name}"
    place.mkdir(exist_ok=True)
    levels = write_staircase(place / "levels.spice", centres, staircase)
    simulate(DECKS / "offsets.sp", place, pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve(),
             control=control, includes={"OFFSET_LEVELS": levels.resolve()})
    stimulus = model_fit.read_printed(place / "offsets_stimulus.txt")
    time, columns = model_fit.read_columns(place / "offsets.txt", 1 + model_fit.SLICES)
    count = int(stimulus["levels"])
    instants = stimulus["sample"] + (stimulus["settle"] + np.arange(2 * count)) * stimulus["period"] + DECISION_HELD
    model_fit.bias_steady(time, columns[:, 0], instants[0])
    steps = stimulus["vstart"] + stimulus["vstep"] * np.arange(count)
    rising, falling = model_fit.updown_thresholds(time, columns[:, 1:], instants, steps)
    centres = np.asarray(centres, dtype=float)
    return centres + rising, centres + falling


def measure_offsets(folder, header, netlist, centres, seeds=OFFSET_SEEDS):
    """Every slice's clocked offset under mismatch at each seed, the middle of its thresholds
    from below and above against its threshold without mismatch (centres, from the slices deck
    at the same corner), and the hysteresis, the mean step between the two. Each staircase
    climbs about that threshold, so a slice whose taps are wrong is still found. Offsets are
    (seeds, slices), in V."""
    centres = np.asarray(centres, dtype=float)

    # The seeds' runs share nothing, so they run side by side, each on one thread.
    def search(seed):
        run_header = mismatch_header(header, seed, pathlib.Path(folder) / f"header_seed{seed}.spice")
        return clocked_thresholds(folder, run_header, netlist, centres, COARSE, f"seed{seed}")

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(seeds)) as pool:
        found = list(pool.map(search, seeds))
    offsets = np.array([0.5 * (rising + falling) for rising, falling in found]) - centres
    return offsets, mean_hysteresis([rising - falling for rising, falling in found])


def mean_hysteresis(steps):
    """Mean step between every slice's thresholds from below and from above. A mean below zero
    means that the readings are swapped or garbled, and fails."""
    steps = np.ravel(np.asarray(steps, dtype=float))
    if steps.size == 0 or not np.all(np.isfinite(steps)):
        raise ValueError("no finite threshold steps")
    mean = float(np.mean(steps))
    if mean < 0:
        raise ValueError(f"the thresholds from above lie {-1e3 * mean:.3g} mV above those from below")
    return mean


def slice_sigmas(offsets, outer=OUTER):
    """Sigma of the inner and of the outer slices' offsets, each group about its own mean.
    `offsets` is (seeds, slices) with slices numbered from 1."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 2 or offsets.shape[0] < 2 or not np.all(np.isfinite(offsets)):
        raise ValueError("offsets must hold every slice at two seeds or more")
    chosen = np.zeros(offsets.shape[1], dtype=bool)
    for number in outer:
        if not 1 <= number <= offsets.shape[1]:
            raise ValueError(f"there is no slice {number}")
        chosen[number - 1] = True
    return float(np.std(offsets[:, ~chosen], ddof=1)), float(np.std(offsets[:, chosen], ddof=1))


def write_parameters(path, parameters, corner):
    lines = [f"# Generated by python/model.py from the slices and bias decks at corner {corner}"]
    lines += [f"{name} {value:.9g}" for name, value in parameters.items()]
    path.write_text("\n".join(lines) + "\n")


# MODEL RECORDS

def build(folder):
    """The record bench and the model, compiled by Verilator into folder/model_tb."""
    if shutil.which("verilator") is None:
        raise RuntimeError("verilator is not installed")
    root = pathlib.Path.cwd()
    # Loops left rolled compile in half the time and run as fast.
    run(["verilator", "--binary", "--timing", "--build-jobs", "1", "--unroll-count", "1", "--top-module", "model_tb",
         "-Mdir", "verilated", "-o", "model_tb", str(root / BENCH), str(root / MODEL)], folder, "verilator.log")
    return folder / "verilated" / "model_tb"


def record(program, folder, name, settings, extra=()):
    """Codes of one record: the code of sample n is read LATENCY falling edges later."""
    out = folder / f"{name}.txt"
    arguments = [str(program), f"+model_params={folder / 'model_params.txt'}", f"+out={out}",
                 f"+rate={RATE}", f"+source_tau={settings['source_tau']:.9g}"]
    arguments += [f"+{key}={value}" for key, value in settings.items() if key != "source_tau"]
    arguments += list(extra)
    run(arguments, folder, f"{name}.log")
    return read_record(out, settings["warm"], settings.get("count", settings.get("steps")))


def read_record(path, warm, count):
    """Source levels and codes of samples warm..warm+count-1 from the record bench's file.

    A code is read LATENCY falling edges after its sample. Codes before the record may be
    unknown (power-up); one inside it fails.
    """
    lines = pathlib.Path(path).read_text().splitlines()
    rows = []
    for number, line in enumerate(lines, 1):
        if line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 3 or not re.fullmatch(r"[01xXzZ]{4}", words[2]) or words[0] != str(number - 1):
            raise ValueError(f"{path}:{number}: expected 'index level code', got {line!r}")
        known = re.fullmatch(r"[01]{4}", words[2]) is not None
        rows.append((float(words[1]), int(words[2], 2) if known else None))
    if len(rows) < warm + count + post.LATENCY:
        raise ValueError(f"{path} holds {len(rows)} samples, fewer than {warm + count + post.LATENCY}")
    levels = np.array([level for level, _ in rows[warm:warm + count]])
    codes = [code for _, code in rows[warm + post.LATENCY:warm + count + post.LATENCY]]
    if None in codes:
        raise ValueError(f"{path}: a code inside the record is unknown")
    return levels, np.array(codes)


def read_decisions(path):
    """The model's late and wrong decisions over a record, from its bench's last line."""
    found = re.findall(r"^# decisions late (\d+) wrong (\d+)$", pathlib.Path(path).read_text(), re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{path} does not count the model's decisions once")
    return int(found[0][0]), int(found[0][1])


def ramp_linearity(levels, codes):
    """Worst DNL and INL of a staircase record whose levels sit between its steps' edges."""
    step = RAMP["step"]
    levels = np.round(levels / step * 2) * step / 2
    transitions = adc.ramp_transitions(levels, codes)
    dnl, inl = adc.linearity(transitions, 1.0)
    return adc.worst(dnl), adc.worst(inl), adc.missing_codes(codes)


# FIGURES

def signoff_environment():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise SystemExit(f"{name} is not set: the bench runs under signoff")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    return folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ.get("SIGNOFF_CORNER", "unknown")


def simulate_blocks(folder, header, netlist, control=(), beside=None):
    """The slices and bias decks, each run once, side by side with `beside` (a function of no
    arguments that runs a further deck) if given; `control` lines go into the slices deck.
    Returns the slices deck's run."""
    tasks = [lambda: simulate(DECKS / "slices.sp", folder, header, netlist, control=control),
             lambda: simulate(DECKS / "bias.sp", folder, header, netlist)]
    if beside is not None:
        tasks.append(beside)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        for done in [pool.submit(task) for task in tasks]:
            done.result()
    return read_slices(folder)


def characterise(folder, run, corner, hysteresis):
    """The model's parameters from the slices and bias decks' runs, also in model_params.txt."""
    parameters, fit = measure_slices(run, hysteresis)
    parameters["bias_settle"], parameters["bias_release"] = measure_bias(folder)
    write_parameters(folder / "model_params.txt", parameters, corner)
    return parameters, fit


def parameter_figures(parameters, fit):
    figures = {f"threshold_{k}_mv": 1e3 * parameters[f"threshold_{k}"] for k in range(1, model_fit.SLICES + 1)}
    figures.update({
        "preamp_gain": parameters["preamp_gain"],
        "preamp_limit_mv": 1e3 * parameters["preamp_limit"],
        "preamp_tau_ps": 1e12 * parameters["preamp_tau"],
        "preamp_delay_ps": 1e12 * fit["preamp_delay"],
        "track_gain": parameters["track_gain"],
        "swing_mv": 1e3 * parameters["swing"],
        "track_tau_ps": 1e12 * parameters["track_tau"],
        "aperture_ps": 1e12 * parameters["aperture"],
        "aperture_misses": fit["aperture_misses"],
        "aperture_decisions": fit["aperture_decisions"],
        "clock_delay_ps": 1e12 * fit["clock_delay"],
        "regen_tau_ps": 1e12 * parameters["regen_tau"],
        "regen_events": fit["regen_events"],
        "resolve_mv": 1e3 * parameters["resolve_v"],
        "clk_to_q_ps": 1e12 * parameters["clk_to_q"],
        "hysteresis_mv": 1e3 * parameters["hysteresis"],
        "bias_settle_ns": 1e9 * parameters["bias_settle"],
        "bias_release_ns": 1e9 * parameters["bias_release"],
        "source_tau_ps": 1e12 * fit["source_tau"],
        "preamp_fit_rms_mv": 1e3 * fit["preamp_rms"],
        "track_fit_rms_mv": 1e3 * fit["track_rms"],
    })
    return figures


def main():
    folder, header, netlist, corner = signoff_environment()
    if has_mismatch(header):
        raise SystemExit("the model bench draws its own offsets and must run without mismatch samples")

    run = simulate_blocks(folder, header, netlist)
    static, _, _ = static_thresholds(run)
    offsets, hysteresis_v = measure_offsets(folder, header, netlist, static)
    inner, outer = slice_sigmas(offsets)
    parameters, fit = characterise(folder, run, corner, hysteresis_v)

    program = build(folder)
    sine = dict(SINE, source_tau=fit["source_tau"])
    _, codes = record(program, folder, "sine", dict(sine, record="sine"))
    enob = adc.enob(codes, SINE["cycles"])
    _, codes = record(program, folder, "sine_low", dict(LOW, source_tau=fit["source_tau"], record="sine"))
    enob_low = adc.enob(codes, LOW["cycles"])
    _, codes = record(program, folder, "sine4096", dict(LONG, source_tau=fit["source_tau"], record="sine"))
    enob_long = adc.enob(codes, LONG["cycles"])
    levels, codes = record(program, folder, "ramp", dict(RAMP, source_tau=fit["source_tau"], record="ramp"))
    dnl, inl, missing = ramp_linearity(levels, codes)
    late, wrong = read_decisions(folder / "ramp.txt")
    drawn = []
    (folder / "offsets").mkdir(exist_ok=True)
    for seed in range(1, DRAWS + 1):
        _, codes = record(program, folder, f"offsets/seed{seed}", dict(sine, record="sine"),
                          [f"+offset_sigma={inner:.9g}", f"+offset_sigma_outer={outer:.9g}", f"+seed={seed}"])
        drawn.append(adc.enob(codes, SINE["cycles"]))

    figures = {
        "enob": enob,
        "enob_low": enob_low,
        "enob_4096": enob_long,
        "dnl_lsb": dnl,
        "inl_lsb": inl,
        "ramp_missing_codes": missing,
        "ramp_late_decisions": late,
        "ramp_wrong_decisions": wrong,
        "offset_sigma_mv": 1e3 * inner,
        "offset_sigma_outer_mv": 1e3 * outer,
        "offset_samples": int(offsets.size),
        "enob_offsets_mean": float(np.mean(drawn)),
        "enob_offsets_min": float(np.min(drawn)),
    }
    figures.update(parameter_figures(parameters, fit))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
