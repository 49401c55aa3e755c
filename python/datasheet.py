"""Plots of the datasheet, drawn from the run folders of a whole signoff run.

    python -m python.datasheet SPEC_FOLDER OUT_FOLDER

SPEC_FOLDER is build/signoff/frameflash/spec of `signoff run signoff/frameflash.toml`. Each plot
names its source: the transistors (the extracted slice in all fifteen positions) or the model.
The least WAKE_COUNT at each corner comes from the wake runs through the wake post.
A run folder or file that is missing, or a record that does not parse, stops the script.
"""

import csv
import pathlib
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from python import adc, model, post  # noqa: E402

SIZE = (5.2, 3.4)
DPI = 100
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
CONFIGS = ("signoff/frameflash.limits.toml", "signoff/frameflash.toml")

# Rows of the electrical characteristics: row name, what it is, and what was simulated.
EXTRACTED = "extracted slice, other blocks schematic"
TABLE = (
    ("ramp_codes", "Codes missing, eighth-LSB ramp, 500 MS/s", EXTRACTED),
    ("ramp_transitions", "Worst code-transition error, same ramp", EXTRACTED),
    ("enob_tt", "ENOB, near-Nyquist sine (31 cycles in 64 samples)", EXTRACTED),
    ("active_power", "Active power at 500 MS/s", EXTRACTED),
    ("offset_sigma", "Comparator offset, sigma of 30 samples", EXTRACTED + ", mismatch"),
    ("swing", "CML swing, every gate type", EXTRACTED),
    ("tail_margin", "Least tail VDS - VDSAT", EXTRACTED),
    ("swing_mismatch", "CML swing under mismatch, 30 samples", EXTRACTED + ", mismatch"),
    ("loop_phase_margin", "Replica-bias loop phase margin", "bias schematic"),
    ("bias_startup", "Bias start-up to 1 %", "bias schematic"),
    ("bias_settle_core", "Bias settling on the converter's VBN, from PD falling", EXTRACTED),
    ("pd_current", "Supply current in power-down", EXTRACTED),
    ("ready_time", "READY after EN rises, WAKE_COUNT 13", EXTRACTED + ", sequencer logic"),
    ("wake_codes", "Largest code error after READY", EXTRACTED + ", sequencer logic"),
    ("valid_window", "Output valid window, share of the 500 MS/s period", EXTRACTED),
    ("cke_lag", "CKE crossing after CKS crossing", EXTRACTED),
    ("codes_1gsps", "Codes missing at 1 GS/s (stretch)", EXTRACTED),
    ("model_enob", "Model ENOB, same sine record", "model, parameters from the blocks"),
    ("seq_bench", "Sequencer bench failures", "logic and model"),
    ("seq_reset", "Unknown outputs after reset", "logic"),
    ("flow_setup_slack", "Sequencer setup slack, slow and fast, 5 % derate", "routed logic"),
    ("flow_hold_slack", "Sequencer hold slack, slow and fast, 5 % derate", "routed logic"),
    ("flow_violations", "Routing, antenna and unrouted violations", "routed logic"),
)


def spectrum_db(codes):
    """Power of each bin of a coherent record in dB below the largest bin, DC dropped."""
    codes = np.asarray(codes, dtype=float)
    if codes.size < 16 or not np.all(np.isfinite(codes)):
        raise ValueError("the record is too short or garbled")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power = power[1:]
    if power.max() <= 0:
        raise ValueError("the record holds no signal")
    return 10 * np.log10(np.maximum(power / power.max(), 1e-12))


def transistor_sine(spec):
    """Codes of the sine run at tt and its cycle count."""
    folder = spec / "sine" / "tt"
    stimulus = post.read_stimulus(folder / "stimulus.txt")
    time, wave = post.read_wave(folder / "wave.txt", post.COLUMNS)
    _, found = post.sampled(time, wave, int(stimulus["first"]), int(stimulus["count"]))
    return found, int(stimulus["cycles"])


def wake_records(spec):
    """Time, PD, VBN, READY and the codes with the instants of their falling clock edges
    (-1 where a bit is undecided), from the wake run at tt."""
    folder = spec / "wake" / "tt"
    stimulus = post.read_stimulus(folder / "stimulus.txt")
    time, wave = post.read_wave(folder / "wave.txt", post.WAKE_COLUMNS)
    bias_time, bias = post.read_wave(folder / "bias.txt", ("pd", "vbn"))
    ready = adc.crossings(time, wave["ready"] - stimulus["vdd"] / 2, rising=True)
    if ready.size != 1:
        raise ValueError(f"READY rose {ready.size} times in the wake run at tt, expected once")
    edges, _, _, codes, _, _, _ = post.wake_samples(time, wave, stimulus["full_scale"], ready[0])
    return stimulus, time, wave["ready"], bias_time, bias["pd"], bias["vbn"], edges, codes


def least_wake_counts(spec):
    """{corner: least WAKE_COUNT} from the wake run at each corner, judged by the wake post."""
    return {corner: int(post.wake(spec / "wake" / corner)["least_wake_count"]) for corner in CORNERS}


def wake_table(counts):
    """The least WAKE_COUNT at each corner and over all of them, as an RST list table."""
    if set(counts) != set(CORNERS):
        raise ValueError(f"least WAKE_COUNT needs the corners {', '.join(CORNERS)}")
    # 16 lies beyond the pins' range: no count leaves every sample within 1 LSB.
    cells = [str(counts[corner]) if counts[corner] <= 15 else "none" for corner in CORNERS]
    every = max(counts.values())
    cells.append(str(every) if every <= 15 else "none")
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner",
             *[f"     - {corner}" for corner in CORNERS], "     - every corner", "   * - Least WAKE_COUNT",
             *[f"     - {cell}" for cell in cells]]
    return "\n".join(lines) + "\n"


def output_timing(spec):
    """{corner: (clock-to-output min, max, valid window, track delay, aperture delay)} in ps,
    from the ramp run (outputs) and the wake run at each corner. The track delay is the fitted
    lead of the slices' input-referred sampling instant before CKS falls, and the aperture
    delay that instant after the pin clock falls."""
    timing = {}
    for corner in CORNERS:
        ramp = post.ramp(spec / "ramp" / corner)
        wake = post.wake(spec / "wake" / corner)
        timing[corner] = (ramp["clock_to_output_min_ps"], ramp["clock_to_output_max_ps"],
                          ramp["valid_window_ps"], wake["track_delay_ps"],
                          wake["cks_delay_ps"] - wake["track_delay_ps"])
    return timing


def timing_table(timing):
    """Output timing and aperture delay at each corner, as an RST list table."""
    if set(timing) != set(CORNERS):
        raise ValueError(f"output timing needs the corners {', '.join(CORNERS)}")
    names = ("Clock-to-output, min (ps)", "Clock-to-output, max (ps)", "Valid window (ps)",
             "Track delay before CKS falls (ps)", "Aperture delay after the pin clock falls (ps)")
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner",
             *[f"     - {corner}" for corner in CORNERS]]
    for index, name in enumerate(names):
        lines += [f"   * - {name}", *[f"     - {timing[corner][index]:.0f}" for corner in CORNERS]]
    return "\n".join(lines) + "\n"


def plot_wake(spec, picture):
    stimulus, time, ready, bias_time, pd, vbn, taken, codes = wake_records(spec)
    release = stimulus["release"]
    figure, axes = plt.subplots(3, 1, figsize=(SIZE[0], 4.6), dpi=DPI, sharex=True)
    axes[0].plot((bias_time - release) * 1e9, pd, label="PD")
    axes[0].plot((time - release) * 1e9, ready, label="READY")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="center right", fontsize=8)
    axes[1].plot((bias_time - release) * 1e9, vbn * 1e3)
    axes[1].set_ylabel("VBN (mV)")
    valid = codes >= 0
    axes[2].plot((taken[valid] - release) * 1e9, codes[valid], ".", markersize=3, label="decided")
    axes[2].plot((taken[~valid] - release) * 1e9, np.full((~valid).sum(), -0.5), "x", markersize=3,
                 color="0.5", label="undecided")
    axes[2].set_ylabel("code")
    axes[2].set_xlabel("time after EN rises (ns)")
    axes[2].legend(loc="lower right", fontsize=8)
    axes[0].set_title("Wake-up at tt, transistors (extracted slice), WAKE_COUNT 13", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture)
    plt.close(figure)


def transistor_ramp(spec):
    """Transition levels of the eighth-LSB ramp at tt and its full scale."""
    folder = spec / "ramp" / "tt"
    stimulus = post.read_stimulus(folder / "stimulus.txt")
    time, wave = post.read_wave(folder / "wave.txt", post.COLUMNS)
    levels, found = post.sampled(time, wave, int(stimulus["first"]), int(stimulus["count"]))
    step = stimulus["step"]
    levels = np.round(levels / step * 2) * step / 2
    return adc.ramp_transitions(levels, found), stimulus["full_scale"]


def plot_transfer(spec, picture, model_transitions=None):
    """Transfer curve and INL and DNL of the transitions: the transistors' eighth-LSB ramp, and
    the model's long ramp where it is given."""
    found, full_scale = transistor_ramp(spec)
    lsb = full_scale / adc.LEVELS
    figure, axes = plt.subplots(2, 1, figsize=(SIZE[0], 4.6), dpi=DPI)
    ideal = adc.ideal_transitions(full_scale)
    edges = np.concatenate([[-full_scale / 2], ideal, [full_scale / 2]])
    axes[0].stairs(np.arange(adc.LEVELS), edges * 1e3, baseline=None, color="0.7", label="ideal")
    edges = np.concatenate([[-full_scale / 2], found, [full_scale / 2]])
    axes[0].stairs(np.arange(adc.LEVELS), edges * 1e3, baseline=None, label="transistors, 1/8 LSB ramp")
    axes[0].set_xlabel("differential input (mV)")
    axes[0].set_ylabel("code")
    sets = [("transistors, 1/8 LSB ramp", found, "o-")]
    if model_transitions is not None:
        sets.append(("model, 1/64 LSB ramp", np.asarray(model_transitions, dtype=float), "s--"))
        edges = np.concatenate([[-full_scale / 2], model_transitions, [full_scale / 2]])
        axes[0].stairs(np.arange(adc.LEVELS), edges * 1e3, baseline=None, linestyle="--", label="model, 1/64 LSB ramp")
    axes[0].legend(loc="upper left", fontsize=8)
    for label, transitions, style in sets:
        dnl, inl = adc.linearity(transitions, full_scale)
        axes[1].plot(np.arange(1, adc.LEVELS), inl, style, markersize=3, label=f"INL, {label}")
        axes[1].plot(np.arange(1.5, adc.LEVELS - 1), dnl, style, markersize=3, alpha=0.5,
                     label=f"DNL, {label}")
    axes[1].set_xlabel("transition")
    axes[1].set_ylabel("LSB")
    axes[1].set_ylim(-0.6, 0.6)
    axes[1].legend(loc="lower right", fontsize=7)
    axes[0].set_title(f"Transfer curve at tt ({lsb * 1e3:.1f} mV LSB)", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture)
    plt.close(figure)


def plot_spectrum(spec, picture, model_codes=None, model_cycles=None):
    found, cycles = transistor_sine(spec)
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    if model_codes is not None:
        db = spectrum_db(model_codes)
        bins = np.arange(1, db.size + 1) / len(model_codes)
        axes.plot(bins * 500, db, color="0.6", linewidth=0.6,
                  label=f"model, {len(model_codes)} samples, ENOB {adc.enob(model_codes, model_cycles):.2f}")
    db = spectrum_db(found)
    bins = np.arange(1, db.size + 1) / len(found)
    axes.plot(bins * 500, db, "o-", markersize=3,
              label=f"transistors, {len(found)} samples, ENOB {adc.enob(found, cycles):.2f}")
    axes.set_xlabel("frequency (MHz) at 500 MS/s")
    axes.set_ylabel("dB below the signal")
    axes.set_ylim(-90, 5)
    axes.legend(loc="lower left", fontsize=8)
    axes.set_title("Near-Nyquist sine at tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture)
    plt.close(figure)


def read_limits(root):
    """{row: (min, max, unit)} of every [[spec]] in the converter's configuration files."""
    limits = {}
    for name in CONFIGS:
        with open(pathlib.Path(root) / name, "rb") as stream:
            for spec in tomllib.load(stream).get("spec", []):
                if spec["name"] in limits:
                    continue
                limits[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("unit", ""))
    return limits


def read_values(path):
    """{row: {corner: [values]}} from a signoff spec/values.csv."""
    values = {}
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise ValueError(f"{path} is not a signoff values table")
    for row in rows:
        corner = row["where"].split(",")[0].split(" ")[0]
        try:
            value = float(row["value"])
        except ValueError:
            value = float("nan")
        if not np.isfinite(value):
            raise ValueError(f"{path}: {row['row']} at {row['where']} is {row['value']!r}")
        values.setdefault(row["row"], {}).setdefault(corner, []).append(value)
    return values


def number(value):
    return "" if value is None else f"{value:.4g}"


def table(values, limits):
    """The electrical characteristics as an RST list table: limit, min, tt and max over the
    corners that the row ran at."""
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 34 10 9 9 9 9 20", "",
             "   * - Characteristic", "     - Limit", "     - Min", "     - tt", "     - Max",
             "     - Unit", "     - Simulated"]
    for name, words, source in TABLE:
        if name not in limits:
            raise ValueError(f"no row {name} in the configuration")
        low, high, unit = limits[name]
        limit = " to ".join(number(v) for v in (low, high) if v is not None)
        if low is not None and high is None:
            limit = f">= {number(low)}"
        elif high is not None and low is None:
            limit = f"<= {number(high)}"
        found = values.get(name)
        if not found:
            cells = ("not run", "", "")
        else:
            every = [v for corner in found.values() for v in corner]
            typical = found.get("tt")
            if not typical:
                tt = ""
            elif min(typical) == max(typical):
                tt = number(typical[0])
            else:
                tt = f"{number(min(typical))} to {number(max(typical))}"
            cells = (number(min(every)), tt, number(max(every)))
        lines += [f"   * - {words}", f"     - {limit}", *[f"     - {c}" for c in cells],
                  f"     - {unit}", f"     - {source}"]
    return "\n".join(lines) + "\n"


def model_records(spec):
    """The model's 4096-sample sine codes and its 1/64-LSB ramp transitions at tt, from the
    model bench's run folder."""
    folder = spec / "model" / "tt"
    _, sine = model.read_record(folder / "sine4096.txt", model.LONG["warm"], model.LONG["count"])
    levels, codes = model.read_record(folder / "ramp.txt", model.RAMP["warm"], model.RAMP["steps"])
    step = model.RAMP["step"]
    levels = np.round(levels / step * 2) * step / 2
    return sine, adc.ramp_transitions(levels, codes)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    spec, out = pathlib.Path(argv[0]), pathlib.Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    try:
        rows = table(read_values(spec / "values.csv"), read_limits(pathlib.Path.cwd()))
        (out / "datasheet_table.rst").write_text(
            f".. Generated by python/datasheet.py from {spec}/values.csv; do not edit.\n\n" + rows)
        (out / "datasheet_wake.rst").write_text(
            f".. Generated by python/datasheet.py from the wake runs in {spec}; do not edit.\n\n"
            + wake_table(least_wake_counts(spec)))
        (out / "datasheet_timing.rst").write_text(
            f".. Generated by python/datasheet.py from the ramp and wake runs in {spec}; do not edit.\n\n"
            + timing_table(output_timing(spec)))
        plot_wake(spec, out / "wake_tt.png")
        sine, transitions = model_records(spec)
        plot_spectrum(spec, out / "spectrum_tt.png", sine, model.LONG["cycles"])
        plot_transfer(spec, out / "transfer_tt.png", transitions)
    except (OSError, ValueError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
