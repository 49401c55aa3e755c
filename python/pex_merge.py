"""Writes a drawn cell's extracted netlist with each device's fingers as one instance.

Magic writes every drawn finger as a device of its own: the slice's 46 devices become 168,
and a converter with fifteen extracted slices simulates about four times slower. Fingers of
one device share all four nets and their width and length, so this writes each such group as
one kit instance with m set to the finger count. The kit's models scale mismatch by
1/sqrt(l*w*mult), so mult is set to the same count, and the group's mismatch is that of its
whole area. Finger widths, areas and perimeters stay those drawn (each instance takes the
group's mean), and every capacitor and resistor of the extraction is kept as it is.

Magic numbers its devices anew on every extraction, so a group whose nets are all labelled
is named after them, gate first (Xgate__drain__source, drain and source as written), and a
bench can probe it by a name that stays put. A group with an unlabelled net keeps the name of
its first finger.

    python -m python.pex_merge EXTRACTED.spice OUT.spice
"""

import argparse
import collections
import pathlib
import re
import sys

# Kit transistors whose fingers are merged; drain and source may be exchanged.
MOS_PREFIX = ("sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_")
SUMMED = ("ad", "as", "pd", "ps")
LABELLED = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


def parse_params(words, where):
    """{name: text} from name=value words."""
    params = {}
    for word in words:
        name, sep, value = word.partition("=")
        if not sep or not name or not value:
            raise ValueError(f"{where}: {word!r} is not name=value")
        params[name.lower()] = value
    return params


def number(params, name, where):
    """A parameter as a float, which must be there."""
    if name not in params:
        raise ValueError(f"{where}: no {name}=")
    try:
        return float(params[name])
    except ValueError:
        raise ValueError(f"{where}: {name}={params[name]!r} is not a number") from None


def merge(lines, source="netlist"):
    """The netlist's lines with the fingers of each device merged, and (devices in, out)."""
    out, groups, order = [], collections.OrderedDict(), []
    in_subckt = ended = False
    devices_in = 0
    for number_, raw in enumerate(lines, 1):
        where = f"{source}:{number_}"
        line = raw.rstrip("\n")
        words = line.split()
        if not words or words[0].startswith("*"):
            out.append(line)
            continue
        if words[0].startswith("+"):
            raise ValueError(f"{where}: continuation lines are not read")
        head = words[0].lower()
        if head == ".subckt":
            if in_subckt or ended:
                raise ValueError(f"{where}: a second .subckt; one flat cell is expected")
            in_subckt = True
            out.append(line)
            continue
        if head == ".ends":
            if not in_subckt:
                raise ValueError(f"{where}: .ends without .subckt")
            names = group_names(order, groups)
            for key in order:
                out.append(write_group(key, groups[key], names[key]))
            in_subckt, ended = False, True
            out.append(line)
            continue
        if not in_subckt:
            out.append(line)
            continue
        if head.startswith("x") and len(words) >= 6 and words[5].startswith(MOS_PREFIX):
            devices_in += 1
            drain, gate, src, bulk, model = words[1:6]
            params = parse_params(words[6:], where)
            if "m" in params or "mult" in params or "nf" in params:
                raise ValueError(f"{where}: a finger with m, mult or nf; expected one finger")
            w, l = number(params, "w", where), number(params, "l", where)
            values = {name: number(params, name, where) for name in SUMMED if name in params}
            if src < drain:  # the net whose name sorts first is the drain; areas follow
                drain, src = src, drain
                values = {{"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[k]: v for k, v in values.items()}
            key = (model, drain, gate, src, bulk, params["w"], params["l"])
            if key not in groups:
                groups[key] = {"name": words[0], "count": 0, "sums": collections.Counter(), "w": w, "l": l}
                order.append(key)
            group = groups[key]
            group["count"] += 1
            group["sums"].update(values)
            continue
        if head[0] in "xcr":
            if head[0] == "x":
                devices_in += 1
            out.append(line)
            continue
        raise ValueError(f"{where}: unexpected line {line!r}")
    if not ended:
        raise ValueError(f"{source}: no complete .subckt")
    if not order:
        raise ValueError(f"{source}: no kit transistor found")
    devices_out = devices_in - sum(g["count"] for g in groups.values()) + len(groups)
    return out, devices_in, devices_out


def group_names(order, groups):
    """{key: instance name}: nets' names where all three are labelled, else the first finger's.

    Groups that share their nets but not their size or model take a count after the name.
    """
    names, taken = {}, collections.Counter()
    for key in order:
        _, drain, gate, src, _, _, _ = key
        if all(LABELLED.fullmatch(net) for net in (drain, gate, src)):
            name = f"X{gate}__{drain}__{src}"
            taken[name.lower()] += 1
            if taken[name.lower()] > 1:
                name = f"{name}__{taken[name.lower()]}"
        else:
            name = groups[key]["name"]
        names[key] = name
    if len({name.lower() for name in names.values()}) != len(names):
        raise ValueError("two merged devices would take the same name")
    return names


def write_group(key, group, name):
    """One instance for a group of fingers."""
    model, drain, gate, src, bulk, w, l = key
    n = group["count"]
    text = f"{name} {drain} {gate} {src} {bulk} {model} w={w} l={l}"
    if n > 1:
        text += f" m={n} mult={n}"
    for name in SUMMED:
        if name in group["sums"]:
            text += f" {name}={group['sums'][name] / n:.6g}"
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=pathlib.Path)
    parser.add_argument("out", type=pathlib.Path)
    args = parser.parse_args(argv)
    try:
        lines = args.extracted.read_text().splitlines()
        out, devices_in, devices_out = merge(lines, str(args.extracted))
    except (OSError, ValueError) as error:
        print(f"pex_merge: {error}", file=sys.stderr)
        return 1
    header = (f"* Generated by python/pex_merge.py from {args.extracted}: "
              f"{devices_in} extracted devices written as {devices_out}, fingers as m and mult")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join([header] + out) + "\n")
    print(f"pex_merge: {devices_in} devices written as {devices_out} in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
