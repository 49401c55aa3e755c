"""Builds and runs the wake-up sequencer's testbench or reset test in Icarus and prints its counts."""

import argparse
import dataclasses
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
COMPILE = ("iverilog", "-g2012", "-Wall", "-Wno-timescale")


@dataclasses.dataclass(frozen=True)
class Bench:
    name: str
    top: str
    sources: tuple
    counts: tuple  # names the testbench prints as "NAME.COUNT = N", every one required
    plusargs: tuple = ()


BENCHES = {
    "seq": Bench(
        name="seq",
        top="tb_wake_seq",
        sources=("rtl/tb_wake_seq.sv", "rtl/wake_seq.sv", "rtl/frameflash_model.sv"),
        counts=("failures", "checks"),
        plusargs=("+model_params=tests/cases/seq_model_params.txt",),
    ),
    "seqreset": Bench(
        name="seqreset",
        top="tb_wake_seq_reset",
        sources=("rtl/tb_wake_seq_reset.sv", "rtl/wake_seq.sv"),
        counts=("unknown_outputs", "looks"),
    ),
}


class RunError(RuntimeError):
    pass


def build(bench, folder, root=ROOT):
    """Compiles the bench into folder and returns the compiled file; a compile error raises."""
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / f"{bench.name}.vvp"
    compiled.unlink(missing_ok=True)
    sources = [str(pathlib.Path(root) / source) for source in bench.sources]
    command = [*COMPILE, "-s", bench.top, "-o", str(compiled), *sources]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{bench.name}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not compiled.is_file():
        raise RunError(f"{bench.name}: iverilog failed ({result.returncode}):\n{result.stderr}")
    return compiled


def simulate(bench, compiled, folder, root=ROOT, plusargs=()):
    """Runs the compiled bench from the project's root, where its plusargs' paths start, and
    returns its output; a failed simulation raises."""
    command = ["vvp", "-n", str(pathlib.Path(compiled).resolve()), *bench.plusargs, *plusargs]
    result = subprocess.run(command, capture_output=True, text=True, cwd=root)
    text = result.stdout + result.stderr
    (folder / f"{bench.name}.log").write_text(text)
    if result.returncode != 0:
        raise RunError(f"{bench.name}: vvp failed ({result.returncode}):\n{text[-2000:]}")
    return text


def counts(bench, text):
    """Each of the bench's counts, printed once as a whole number at the end of a finished run."""
    found = {}
    pattern = re.compile(rf"^{re.escape(bench.name)}\.(\w+)\s*=(.*)$")
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if not match or match.group(1) not in bench.counts:
            continue
        name, value = match.groups()
        if name in found:
            raise ValueError(f"{bench.name}.{name} is printed twice")
        if not re.fullmatch(r"\d+", value.strip()):
            raise ValueError(f"{bench.name}.{name} = {value!r} is not a count")
        found[name] = int(value)
    missing = [name for name in bench.counts if name not in found]
    if missing:
        raise ValueError(f"{bench.name}: no {', '.join(missing)} printed, so the run did not finish")
    return {name: found[name] for name in bench.counts}


def run(bench, folder, root=ROOT, plusargs=()):
    compiled = build(bench, folder, root)
    return counts(bench, simulate(bench, compiled, folder, root, plusargs))


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", help="work folder (default: SIGNOFF_DIR, else build/BENCH)")
    options = parser.parse_args(arguments)
    bench = BENCHES[options.bench]
    folder = pathlib.Path(options.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / bench.name)
    try:
        figures = run(bench, folder)
    except (RunError, ValueError, OSError) as error:
        print(f"{bench.name}: {error}", file=sys.stderr)
        return 1
    # signoff reads "NAME = N" from a command as the figure BENCH.NAME
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
