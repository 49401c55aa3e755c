"""The model against the transistors under one mismatch sample: the sine record on both."""

import sys

import numpy as np

from python import adc, model, post

SINE_DECK = model.DECKS / "sine.sp"


def transistor_codes(folder):
    """Codes of the sine deck's record, read as the sine bench reads them."""
    stimulus = post.read_stimulus(folder / "stimulus.txt")
    time, wave = post.read_wave(folder / "wave.txt", post.COLUMNS)
    _, codes = post.sampled(time, wave, int(stimulus["first"]), int(stimulus["count"]))
    return codes


def probe_lines(probe, path):
    return [f"let probe = {probe}", f"print probe > {path}"]


def same_device(first, second, tolerance=1e-12):
    """True if two decks gave the probed device the same mismatch. A probe of exactly zero
    means that the device drew no mismatch, which no sample may give."""
    if first == 0 or second == 0:
        return False
    return abs(first - second) <= tolerance * max(abs(first), abs(second))


def agreement(model_codes, transistor_codes):
    """Share of samples, in percent, whose codes agree."""
    model_codes, transistor_codes = np.asarray(model_codes), np.asarray(transistor_codes)
    if model_codes.shape != transistor_codes.shape or model_codes.size == 0:
        raise ValueError("the records must hold the same samples")
    return 100.0 * float(np.mean(model_codes == transistor_codes))


def main():
    folder, header, netlist, corner = model.signoff_environment()
    if not model.has_mismatch(header):
        raise SystemExit("the seeds bench compares the model with one mismatch sample and must run with samples")
    probe = model.probe_device(netlist)

    run = model.simulate_blocks(folder, header, netlist, control=probe_lines(probe, "slices_probe.txt"),
                                beside=lambda: model.simulate(SINE_DECK, folder, header, netlist,
                                                              control=probe_lines(probe, "sine_probe.txt")))
    measured = transistor_codes(folder)

    # The thresholds as the clock runs, about those of the slices deck's triangle: the clocked
    # decision adds the offsets of L1's cross-coupled pair and of L2, which the triangle's
    # tracking L1 does not see. The model takes the middle of each slice's thresholds from
    # below and above, and the mean step between them as its hysteresis.
    static, _, _ = model.static_thresholds(run)
    rising, falling = model.clocked_thresholds(folder, header, netlist, static, model.FINE, "sample",
                                               control=probe_lines(model.probe_device(netlist, prefix=""),
                                                                   "offsets_probe.txt"))
    clocked = 0.5 * (rising + falling)
    parameters, fit = model.characterise(folder, run, corner, model.mean_hysteresis(rising - falling))
    parameters.update({f"threshold_{k + 1}": float(value) for k, value in enumerate(clocked)})
    model.write_parameters(folder / "model_params.txt", parameters, corner)

    probes = {name: model.read_probe(folder / f"{name}_probe.txt") for name in ("sine", "slices")}
    probes["offsets"] = model.read_probe(folder / "offsets_sample" / "offsets_probe.txt")
    if not (same_device(probes["sine"], probes["slices"]) and same_device(probes["sine"], probes["offsets"])):
        raise SystemExit(f"the sine, slices and offsets decks drew different devices: the probed device's "
                         f"delvto is {', '.join(f'{value:.9g} in the {name} deck' for name, value in probes.items())}")

    program = model.build(folder)
    _, modelled = model.record(program, folder, "sine", dict(model.SINE, source_tau=fit["source_tau"], record="sine"))
    transistor_enob = adc.enob(measured, model.SINE["cycles"])
    model_enob = adc.enob(modelled, model.SINE["cycles"])

    figures = {
        "transistor_enob": transistor_enob,
        "model_enob": model_enob,
        "enob_difference": model_enob - transistor_enob,
        "enob_difference_abs": abs(model_enob - transistor_enob),
        "codes_agree_pct": agreement(modelled, measured),
        "probe_delvto_mv": 1e3 * probes["slices"],
        "clocked_shift_rms_mv": 1e3 * float(np.sqrt(np.mean((clocked - static) ** 2))),
    }
    figures.update(model.parameter_figures(parameters, fit))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
