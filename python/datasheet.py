"""Plots of the datasheet, drawn from the run folders of a whole signoff run.

    python -m python.datasheet SPEC_FOLDER OUT_FOLDER

SPEC_FOLDER is build/signoff/frameflash/spec of `signoff run signoff/frameflash.toml`. Each plot
names its source: the transistors (the extracted slice in all fifteen positions) or the model.
A run folder or file that is missing, or a record that does not parse, stops the script.
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from python import adc, post  # noqa: E402

SIZE = (5.2, 3.4)
DPI = 100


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
    """Time, PD, VBN, READY and the codes with their instants, from the wake run at tt."""
    folder = spec / "wake" / "tt"
    stimulus = post.read_stimulus(folder / "stimulus.txt")
    time, wave = post.read_wave(folder / "wave.txt", post.COLUMNS + ("ready",))
    bias_time, bias = post.read_wave(folder / "bias.txt", ("pd", "vbn"))
    edges = adc.crossings(time, wave["clock"], rising=False)
    read = edges[post.LATENCY:] - post.READ_AHEAD
    bits = np.column_stack([adc.sample(time, wave[name], read) for name in post.COLUMNS[2:]])
    decided = np.all(np.abs(bits) >= 0.05, axis=1)
    codes = np.where(decided, (bits > 0).astype(int) @ (2 ** np.arange(adc.BITS - 1, -1, -1)), -1)
    return stimulus, time, wave["ready"], bias_time, bias["pd"], bias["vbn"], read, codes


def plot_wake(spec, picture):
    stimulus, time, ready, bias_time, pd, vbn, read, codes = wake_records(spec)
    release = stimulus["release"]
    figure, axes = plt.subplots(3, 1, figsize=(SIZE[0], 4.6), dpi=DPI, sharex=True)
    axes[0].plot((bias_time - release) * 1e9, pd, label="PD")
    axes[0].plot((time - release) * 1e9, ready, label="READY")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="center right", fontsize=8)
    axes[1].plot((bias_time - release) * 1e9, vbn * 1e3)
    axes[1].set_ylabel("VBN (mV)")
    valid = codes >= 0
    axes[2].plot((read[valid] - release) * 1e9, codes[valid], ".", markersize=3, label="decided")
    axes[2].plot((read[~valid] - release) * 1e9, np.full((~valid).sum(), -0.5), "x", markersize=3,
                 color="0.5", label="undecided")
    axes[2].set_ylabel("code")
    axes[2].set_xlabel("time after EN rises (ns)")
    axes[2].legend(loc="lower right", fontsize=8)
    axes[0].set_title("Wake-up at tt, transistors (extracted slice), WAKE_COUNT 13", fontsize=9)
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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    spec, out = pathlib.Path(argv[0]), pathlib.Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    try:
        plot_wake(spec, out / "wake_tt.png")
        plot_spectrum(spec, out / "spectrum_tt.png")
    except (OSError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
