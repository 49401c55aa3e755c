"""Codes of the typical ramp run, printed and plotted."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from python import adc, post  # noqa: E402


def main(folder, picture):
    folder = pathlib.Path(folder)
    stimulus = post.read_stimulus(folder / "stimulus.txt")
    time, wave = post.read_wave(folder / "wave.txt", post.COLUMNS)
    levels, found = post.sampled(time, wave, int(stimulus["first"]), int(stimulus["count"]))
    for level, code in zip(levels, found):
        print(f"{level * 1e3:8.1f} mV  {code:2d}")
    ideal = np.searchsorted(adc.ideal_transitions(stimulus["full_scale"]), levels, side="right")
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.step(levels * 1e3, ideal, where="mid", color="0.7", label="ideal")
    axes.step(levels * 1e3, found, where="mid", label="transistors, extracted slice, tt")
    axes.set_xlabel("differential input (mV)")
    axes.set_ylabel("code")
    axes.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(picture)
    print(f"missing codes: {adc.missing_codes(found)}; plot in {picture}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
