"""The model bench: the converter's blocks on transistors, then records of the real-number model."""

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
# 17 degrees at time zero. The long record keeps its frequency with 1983 cycles in 4096
# samples. The ramp climbs from -9 LSB in 1/64 LSB steps, one a sample.
RATE = 500e6
LSB = 1.0 / adc.LEVELS
SINE = {"count": 64, "cycles": 31, "amplitude": 0.49, "phase_deg": 17.0, "warm": 8}
LONG = dict(SINE, count=4096, cycles=1983)
RAMP = {"steps": 18 * 64, "start": -9 * LSB, "step": LSB / 64, "warm": 8}
OFFSET_SIGMA = 0.010
DRAWS = 100

SLICE_COLUMNS = 4 + 1 + 4 + 2 * model_fit.SLICES
ERROR_LINE = re.compile(r"^\s*(error|fatal)|timestep too small|aborted|could not find", re.IGNORECASE)


# DECKS

def render(template, folder, header, netlist):
    """The deck with the signoff header and netlist in place of their two markers."""
    text = template.read_text()
    for marker in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if f".include {marker}" not in text:
            raise ValueError(f"{template} has no '.include {marker}' line")
    title, _, rest = text.partition("\n")
    text = f"{title}\n* Written by python/model.py from {template}\n{rest}"
    text = text.replace(".include SIGNOFF_HEADER", f".include {header}")
    text = text.replace(".include SIGNOFF_NETLIST", f".include {netlist}")
    deck = folder / template.name
    deck.write_text(text)
    return deck


def run(command, folder, log):
    """Run a command in folder with its output in log; a non-zero exit raises."""
    with open(folder / log, "w") as out:
        result = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"{' '.join(map(str, command))} exited with {result.returncode}; see {folder / log}")


def simulate(template, folder, header, netlist):
    deck = render(template, folder, header, netlist)
    log = deck.with_suffix(".log").name
    run(["ngspice", "-b", str(deck.resolve())], folder, log)
    for line in (folder / log).read_text(errors="replace").splitlines():
        if ERROR_LINE.search(line):
            raise RuntimeError(f"{deck.name}: {line.strip()}")


# PARAMETERS

def measure_slices(folder):
    """Thresholds, track path, sampling instant, regeneration and clock-to-output from slices.sp."""
    stimulus = model_fit.read_printed(folder / "slices_stimulus.txt")
    time, columns = model_fit.read_columns(folder / "slices.txt", SLICE_COLUMNS)
    clock, slice_clock, source, pin = columns[:, 0], columns[:, 1], columns[:, 2], columns[:, 3]
    bits = columns[:, 5:9]
    latch = columns[:, 9:9 + model_fit.SLICES]
    preamp = columns[:, 9 + model_fit.SLICES:]

    # Static transfer from the triangle
    sweep = stimulus["sweep"]
    rising, falling = (0.0, 2 * sweep), (2 * sweep, 4 * sweep)
    found, _ = model_fit.thresholds(time, pin, latch, rising, falling)
    gains = model_fit.transfer(time, pin, preamp, latch, found, rising, falling)

    # Track path from the sine
    start, stop = stimulus["sine_start"], stimulus["sine_stop"]
    compare = start + 0.5 / stimulus["frequency"]
    poles = model_fit.track_poles(time, pin, preamp, latch, found, gains, start, compare, stop + 0.5e-9)
    source_tau = model_fit.source_pole(time, source, pin, start, compare, stop)

    # Clocked samples: 0 primes, 1 to 4 ramp, 5 and 6 start L1 of slice 8 from a fraction of a mV
    period = 1.0 / stimulus["rate"]
    clocked = stimulus["clock_start"] - 0.5 * period
    falls = model_fit.falling_edges(time, clock, clocked)
    rises = adc.crossings(time[time >= clocked], clock[time >= clocked], rising=True)
    edges = model_fit.falling_edges(time, slice_clock, clocked)
    samples = int(stimulus["samples"])
    if falls.size != samples or edges.size != samples:
        raise ValueError(f"the clock fell {falls.size} times at the pins and {edges.size} at the slices, expected {samples}")
    measured = model_fit.thermometer_counts(time, latch, edges[1:5], 0.6e-9)
    grid = np.arange(stop, edges[4] + 0.5 * period, 1e-12)
    apertures = np.arange(0.05e-9, 0.5 * period, 2e-12)
    counts = model_fit.clocked_counts(grid, np.interp(grid, time, pin), found, gains, poles,
                                      falls[:5], rises[rises < falls[4]], apertures)
    aperture, misses = model_fit.sampling_instant(counts[1:5], measured, apertures)
    swing = gains["swing"]
    regen = [model_fit.regeneration(time, latch[:, 7], edges[n], edges[n] + 0.8e-9, swing / 15, swing / 5)
             for n in (5, 6)]

    parameters = {f"threshold_{k + 1}": float(value) for k, value in enumerate(found)}
    parameters.update({
        "preamp_gain": gains["preamp_gain"],
        "preamp_limit": gains["preamp_limit"],
        "preamp_tau": poles["preamp_tau"],
        "track_gain": gains["track_gain"],
        "swing": swing,
        "track_tau": poles["track_tau"],
        "aperture": float(aperture),
        "regen_tau": float(np.mean(regen)),
        "resolve_v": 0.5 * swing,
        "clk_to_q": model_fit.clock_to_output(time, clock, bits, clocked),
    })
    fit = {
        "source_tau": source_tau,
        "preamp_rms": poles["preamp_rms"],
        "track_rms": poles["track_rms"],
        "track_lag": poles["track_lag"],
        "unpaired": poles["unpaired"],
        "clock_delay": model_fit.clock_delay(time, clock, slice_clock, clocked),
        "aperture_misses": misses,
    }
    return parameters, fit


def measure_bias(folder):
    stimulus = model_fit.read_printed(folder / "bias_stimulus.txt")
    time, columns = model_fit.read_columns(folder / "vbn.txt", 1)
    return model_fit.settling(time, columns[:, 0], stimulus["release"])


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

def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise SystemExit(f"{name} is not set: the model bench runs under signoff")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")

    simulate(DECKS / "slices.sp", folder, header, netlist)
    simulate(DECKS / "bias.sp", folder, header, netlist)
    parameters, fit = measure_slices(folder)
    parameters["bias_settle"] = measure_bias(folder)
    write_parameters(folder / "model_params.txt", parameters, corner)

    program = build(folder)
    sine = dict(SINE, source_tau=fit["source_tau"])
    _, codes = record(program, folder, "sine", dict(sine, record="sine"))
    enob = adc.enob(codes, SINE["cycles"])
    _, codes = record(program, folder, "sine4096", dict(LONG, source_tau=fit["source_tau"], record="sine"))
    enob_long = adc.enob(codes, LONG["cycles"])
    levels, codes = record(program, folder, "ramp", dict(RAMP, source_tau=fit["source_tau"], record="ramp"))
    dnl, inl, missing = ramp_linearity(levels, codes)
    late, wrong = read_decisions(folder / "ramp.txt")
    drawn = []
    (folder / "offsets").mkdir(exist_ok=True)
    for seed in range(1, DRAWS + 1):
        _, codes = record(program, folder, f"offsets/seed{seed}", dict(sine, record="sine"),
                          [f"+offset_sigma={OFFSET_SIGMA}", f"+seed={seed}"])
        drawn.append(adc.enob(codes, SINE["cycles"]))

    figures = {
        "enob": enob,
        "enob_4096": enob_long,
        "dnl_lsb": dnl,
        "inl_lsb": inl,
        "ramp_missing_codes": missing,
        "ramp_late_decisions": late,
        "ramp_wrong_decisions": wrong,
        "enob_offsets_mean": float(np.mean(drawn)),
        "enob_offsets_min": float(np.min(drawn)),
    }
    figures.update({f"threshold_{k}_mv": 1e3 * parameters[f"threshold_{k}"] for k in range(1, model_fit.SLICES + 1)})
    figures.update({
        "preamp_gain": parameters["preamp_gain"],
        "preamp_limit_mv": 1e3 * parameters["preamp_limit"],
        "preamp_tau_ps": 1e12 * parameters["preamp_tau"],
        "track_gain": parameters["track_gain"],
        "swing_mv": 1e3 * parameters["swing"],
        "track_tau_ps": 1e12 * parameters["track_tau"],
        "aperture_ps": 1e12 * parameters["aperture"],
        "aperture_misses": fit["aperture_misses"],
        "clock_delay_ps": 1e12 * fit["clock_delay"],
        "regen_tau_ps": 1e12 * parameters["regen_tau"],
        "resolve_mv": 1e3 * parameters["resolve_v"],
        "clk_to_q_ps": 1e12 * parameters["clk_to_q"],
        "bias_settle_ns": 1e9 * parameters["bias_settle"],
        "source_tau_ps": 1e12 * fit["source_tau"],
        "preamp_fit_rms_ps": 1e12 * fit["preamp_rms"],
        "track_fit_rms_ps": 1e12 * fit["track_rms"],
        "track_fit_lag_ps": 1e12 * fit["track_lag"],
        "track_fit_unpaired": fit["unpaired"],
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
