# Offset contributors of the comparators

import argparse
import math
import re
import shutil
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kumcml import pdk
from kumcml.benches import runner

COMPARATORS = {"hi": "thr_hi_mv", "mid": "thr_mid_mv", "lo": "thr_lo_mv"}
GROUPS = ("pre_sense", "pre_load", "trim", "sense", "regen", "load", "clock", "neutral", "tail", "slave")
PINS = {"npn13g2": 4, "rppd": 3, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4}
TAILS = ("ep", "tm", "ts")


class StudyError(ValueError):
    pass


def _role(model, nets):
    """The device group of one instance from the nets on its pins (lower case)."""
    if all(net == "vss" for net in nets[:-1]):
        return "dummy"
    if model == "npn13g2":
        _, base, emitter = nets[:3]
        if base == emitter and emitter in ("mp", "mn"):
            return "neutral"
        if emitter == "ep" and base in ("inp", "inn"):
            return "pre_sense"
        if emitter == "trk":
            return "trim"
        if emitter == "esm" and base in ("pp", "pn"):
            return "sense"
        if emitter == "erm":
            return "regen"
        if emitter == "tm":
            return "clock"
        if emitter in ("ess", "ers", "ts"):
            return "slave"
    elif model == "rppd":
        ends = set(nets[:2])
        if ends in ({"vdd", "pp"}, {"vdd", "pn"}):
            return "pre_load"
        if ends in ({"vdd", "mp"}, {"vdd", "mn"}):
            return "load"
        if ends in ({"vdd", "outp"}, {"vdd", "outn"}):
            return "slave"
        if ends in ({"vdd", "sgc"}, {"sgc", "sgp"}, {"sgc", "sgn"}):
            return "trim"
    elif model == "sg13_hv_nmos" and nets[0] in TAILS:
        return "tail"
    elif model in ("sg13_hv_nmos", "sg13_hv_pmos"):
        return "trim"
    return None


def classify(text: str) -> list:
    """(line index, subcircuit, instance, group) of every device line inside a subcircuit."""
    found, inside = [], None
    for index, line in enumerate(text.splitlines()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1]
            continue
        if head == ".ends":
            inside = None
            continue
        if head.startswith("+"):
            raise StudyError(f"continuation lines are not read: line {index + 1}: {line.strip()}")
        # parasitic capacitors and the ties of floating nets carry no mismatch
        if inside is None or head[0] in "cr.":
            continue
        if head[0] != "x":
            raise StudyError(f"line {index + 1}: device {words[0]} is not a kit subcircuit")
        positional = [word for word in words[1:] if "=" not in word]
        model = positional[-1].lower() if positional else ""
        if model not in PINS or len(positional) - 1 != PINS[model]:
            raise StudyError(f"line {index + 1}: can't read {line.strip()!r} as an npn13G2, rppd or sg13_hv MOS")
        role = _role(model, [net.lower() for net in positional[:-1]])
        if role is None:
            raise StudyError(f"line {index + 1}: {words[0]} of {inside} belongs to no device group: {line.strip()}")
        found.append((index, inside, words[0], role))
    if not found:
        raise StudyError("the netlist holds no devices inside a subcircuit")
    return found


def mask(text: str, keep: set) -> str:
    """The netlist with the kit's mismatch switched off (mm_ok=0) on every device outside the kept groups."""
    lines = text.splitlines()
    for index, _, _, role in classify(text):
        if role not in keep:
            lines[index] = re.sub(r"\s+mm_ok\s*=\s*\S+", "", lines[index], flags=re.I) + " mm_ok=0"
    return "\n".join(lines) + "\n"


def sigma_table(results: dict) -> dict:
    """{group: {comparator: sigma in mV}} from {group: [figures of each seed]}."""
    table = {}
    for group, samples in results.items():
        if len(samples) < 2:
            raise StudyError(f"group {group} has {len(samples)} sample(s); a sigma needs at least 2")
        table[group] = {}
        for name, figure in COMPARATORS.items():
            values = [sample[figure] for sample in samples]
            if not all(math.isfinite(value) for value in values):
                raise StudyError(f"group {group}: a {figure} is not finite")
            table[group][name] = statistics.stdev(values)
    return table


def shares(table: dict) -> dict:
    """Each group's share of the variance of all groups together, and the group that contributes most."""
    if "all" not in table:
        raise StudyError("no run with every group's mismatch, so no share can be given")
    found = {}
    for name in COMPARATORS:
        total = table["all"][name] ** 2
        if total <= 0:
            raise StudyError(f"cmp_{name} has no spread with every group's mismatch")
        parts = {group: values[name] ** 2 / total for group, values in table.items() if group != "all"}
        largest = max(parts, key=lambda group: (parts[group], group))
        found[name] = {"parts": parts, "largest": largest,
                       "sum": sum(parts.values())}
    return found


def write_csv(table: dict, path: Path, command: str):
    lines = [f"# written by {command}", "group,cmp_hi_mv,cmp_mid_mv,cmp_lo_mv"]
    for group, values in table.items():
        lines.append(f"{group}," + ",".join(f"{values[name]:.4f}" for name in COMPARATORS))
    partial = path.with_name(path.name + ".part")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m kumcml.benches.contributors",
                                     description="Offset sigma of the comparators with the mismatch of one device group at a time.")
    parser.add_argument("--cells", required=True, help="netlist of cmp_thr and cmp_zero (extracted or schematic)")
    parser.add_argument("--deck", default="benches/comparator.sp", help="the comparator bench")
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--groups", default="all,pre_sense,pre_load,trim,sense,regen,load,clock,neutral,tail,slave",
                        help="groups to sample one at a time, comma-separated; join groups with +")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("-o", "--output", required=True, help="run folder; emptied first")
    args = parser.parse_args(argv)
    command = "python3 -m kumcml.benches.contributors " + " ".join(sys.argv[1:] if argv is None else argv)
    try:
        corner = pdk.corner(args.corner)
        # a group may join several, such as load+clock+tail
        groups = [group.strip() for group in args.groups.split(",") if group.strip()]
        unknown = [part for group in groups if group != "all" for part in group.split("+") if part not in GROUPS]
        if unknown or not groups:
            raise StudyError(f"unknown group(s) {', '.join(unknown) or '(none)'}; the groups are all, {', '.join(GROUPS)}")
        if args.samples < 2 or args.jobs < 1:
            raise StudyError("--samples takes at least 2 and --jobs at least 1")
        if shutil.which("ngspice") is None:
            raise StudyError("ngspice is not on PATH")
        text = Path(args.cells).read_text()
        roles = {role for _, _, _, role in classify(text)}
        empty = [group for group in groups if group != "all" and not set(group.split("+")) & roles]
        if empty:
            raise StudyError(f"the netlist has no device of group(s) {', '.join(empty)}")
        body = runner.bench_body(Path(args.deck).read_text())

        # one run folder a sample
        output = Path(args.output)
        if output.exists():
            shutil.rmtree(output)
        init = runner.spice_init(output / "spice")
        jobs = []
        for group in groups:
            # every device draws in "all", dummies too, so that its samples are sign-off's
            cells = text if group == "all" else mask(text, set(group.split("+")))
            for seed in range(1, args.samples + 1):
                jobs.append((group, seed, output / group / f"seed{seed}", runner.deck(f"offset contributors, {group} mismatch, seed {seed} at {corner.name}", corner, seed, cells, body)))
        print(f"contributors: {len(jobs)} runs at {corner.name} on {args.jobs} workers", file=sys.stderr)

        def work(job):
            group, seed, folder, source = job
            figures = runner.run_one(folder, source, init)
            print(f"contributors: {group} seed {seed}: hi {figures['thr_hi_mv']:.3f} mid {figures['thr_mid_mv']:.3f} "
                  f"lo {figures['thr_lo_mv']:.3f} mV", file=sys.stderr)
            return group, figures

        results = {group: [] for group in groups}
        with ThreadPoolExecutor(args.jobs) as pool:
            for group, figures in pool.map(work, jobs):
                results[group].append(figures)
        table = sigma_table(results)
        write_csv(table, output / "sigma.csv", command)
    except (StudyError, runner.RunError, OSError, pdk.KitError) as error:
        print(f"contributors: error: {error}", file=sys.stderr)
        return 1
    for group, values in table.items():
        print(f"{group:14s}" + "".join(f"  cmp_{name} {value:6.3f}" for name, value in values.items()))

    # give each group's share of the whole run's variance
    if "all" in table and len(table) > 1:
        try:
            found = shares(table)
        except StudyError as error:
            print(f"contributors: error: {error}", file=sys.stderr)
            return 1
        for name, share in found.items():
            parts = ", ".join(f"{group} {part:.0%}" for group, part in share["parts"].items())
            print(f"cmp_{name}: {parts}; largest {share['largest']}, sum {share['sum']:.0%}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
