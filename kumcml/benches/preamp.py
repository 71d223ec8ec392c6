# Preamplifier step bench runs

import argparse
import math
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kumcml import pdk
from kumcml.benches import runner

FIGURES = ("pre_gain_hi", "pre_tau_hi_ps", "pre_gain_mid", "pre_tau_mid_ps")
CORNERS = ("typ", "slow", "fast", "cold_low")
_LINE = re.compile(r"^\s*(pre_\w+)\s*=\s*(\S+)\s*$")


class StepError(ValueError):
    pass


def figures(text: str) -> dict:
    """The four figures of a step bench log, each once and finite."""
    found = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if not match:
            continue
        name = match[1]
        if name not in FIGURES:
            raise StepError(f"unknown figure in: {line.strip()}")
        if name in found:
            raise StepError(f"{name} printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise StepError(f"can't read {match[2]!r} as a number in: {line.strip()}") from None
        if not math.isfinite(value) or value <= 0:
            raise StepError(f"{name} = {match[2]} is not a positive number")
        found[name] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise StepError(f"the log lacks {', '.join(missing)}; the bench stopped early or a measure failed")
    return found


def run_corner(folder: Path, corner, cells: str, body: str, init: Path) -> dict:
    """One corner in its own folder, on one thread."""
    text = runner.deck(f"preamplifier step bench at {corner.name}", corner, None, cells, body)
    return runner.run_one(folder, text, init, read=figures)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m kumcml.benches.preamp",
                                     description="Gain and tau_P of the preamplifiers, by the step bench, at each corner.")
    parser.add_argument("--cells", nargs="+", required=True, help="netlists of cmp_thr and cmp_zero (extracted)")
    parser.add_argument("--deck", default="benches/preamp.sp")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("-o", "--output", required=True, help="run folder, one sub-folder a corner; emptied first")
    args = parser.parse_args(argv)
    try:
        corners = [pdk.corner(name.strip()) for name in args.corners.split(",")]
        if args.jobs < 1:
            raise StepError("--jobs takes at least 1")
        if shutil.which("ngspice") is None:
            raise StepError("ngspice is not on PATH")
        cells = "".join(Path(path).read_text() + "\n" for path in args.cells)
        for name in ("cmp_thr", "cmp_zero"):
            if not re.search(rf"(?im)^\.subckt\s+{name}\s", cells):
                raise StepError(f"the netlists hold no subcircuit {name}")
        body = runner.bench_body(Path(args.deck).read_text())

        # one run folder a corner
        output = Path(args.output)
        if output.exists():
            shutil.rmtree(output)
        init = runner.spice_init(output / "spice")
        print(f"preamp: {len(corners)} runs on {args.jobs} workers", file=sys.stderr)
        with ThreadPoolExecutor(args.jobs) as pool:
            found = list(pool.map(lambda corner: run_corner(output / corner.name, corner, cells, body, init), corners))
    except (StepError, runner.RunError, OSError, pdk.KitError) as error:
        print(f"preamp: error: {error}", file=sys.stderr)
        return 1
    for corner, values in zip(corners, found):
        print(f"{corner.name:9s}" + "".join(f"  {name} {value:7.3f}" for name, value in values.items()))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
