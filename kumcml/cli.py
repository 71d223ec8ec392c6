# Command line

import argparse
import os
import shlex
import sys
from pathlib import Path

from kumcml import pdk, units

CORNER_ORDER = ("typ", "slow", "fast", "cold_low")

TABLE = [
    ("tail current, preamplifier (mA)", "pre_tail_ma", "{:.3f}"),
    ("tail current, master (mA)", "master_tail_ma", "{:.3f}"),
    ("tail current, slave (mA)", "tail_ma", "{:.3f}"),
    ("R_P, preamplifier (ohm)", "pre_load_ohm", "{:.1f}"),
    ("R_L, master (ohm)", "master_load_ohm", "{:.1f}"),
    ("R_L, slave (ohm)", "load_ohm", "{:.1f}"),
    ("sense instances, small side", "n_small", "{:.0f}"),
    ("sense instances, large side", "n_large", "{:.0f}"),
    ("N", "ratio", "{:.3f}"),
    ("threshold (mV)", "threshold_mv", "{:+.2f}"),
    ("  nF VT ln N (mV)", "ideal_mv", "{:.2f}"),
    ("  r_e term (mV)", "re_term_mv", "{:+.2f}"),
    ("  heating and injection (mV)", "heating_mv", "{:+.2f}"),
    ("threshold error (mV)", "threshold_error_mv", "{:+.2f}"),
    ("preamplifier gain", "pre_gain", "{:.2f}"),
    ("preamplifier tau_P (ps)", "pre_tau_ps", "{:.1f}"),
    ("  output C, small side (fF)", "pre_out_small_ff", "{:.1f}"),
    ("  output C, large side (fF)", "pre_out_large_ff", "{:.1f}"),
    ("offset sigma (mV)", "sigma_mv", "{:.2f}"),
    ("  preamplifier pair (mV)", "sigma_sense_mv", "{:.2f}"),
    ("  preamplifier loads (mV)", "sigma_load_mv", "{:.2f}"),
    ("  latch over the gain (mV)", "sigma_latch_mv", "{:.2f}"),
    ("    latch at its input (mV)", "sigma_latch_own_mv", "{:.2f}"),
    ("    master sense pair (mV)", "sigma_master_sense_mv", "{:.2f}"),
    ("    regenerative pair, referred (mV)", "sigma_regen_mv", "{:.2f}"),
    ("master track gain", "track_gain", "{:.2f}"),
    ("C_in at balance, small side (fF)", "cin_small_ff", "{:.1f}"),
    ("C_in at balance, large side (fF)", "cin_large_ff", "{:.1f}"),
    ("C_in at 6 GHz, large side (fF)", "cin_large_node_ff", "{:.1f}"),
    ("summing node at 6 GHz, cold_low (fF)", "node_ff", "{:.0f}"),
    ("R_S for 6 GHz at cold_low (ohm)", "rs_ohm", "{:.1f}"),
    ("slice current at fast (mA)", "slice_ma", "{:.1f}"),
    ("slice power at fast (mW)", "slice_mw", "{:.1f}"),
    ("clock to output (ps)", "clock_to_output_ps", "{:.1f}"),
    ("largest Vce (V)", "vce_max_v", "{:.3f}"),
    ("trim LSB (uA)", "trim_lsb_ua", "{:.2f}"),
    ("trim full scale (mA)", "trim_full_scale_ma", "{:.3f}"),
    ("trim step, 0 to +1 (mV)", "trim_step_centre_up_mv", "{:.3f}"),
    ("trim step, +30 to +31 (mV)", "trim_step_end_up_mv", "{:.3f}"),
    ("trim step, 0 to -1 (mV)", "trim_step_centre_down_mv", "{:.3f}"),
    ("trim step, -30 to -31 (mV)", "trim_step_end_down_mv", "{:.3f}"),
    ("trim range, positive codes (mV)", "trim_range_up_mv", "{:.2f}"),
    ("trim range, negative codes (mV)", "trim_range_down_mv", "{:.2f}"),
    ("supply current at code 0 (mA)", "supply_ma", "{:.3f}"),
    ("power at code 0 (mW)", "power_mw", "{:.2f}"),
]


class UsageError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


def _value(text, what):
    try:
        return units.parse(text)
    except units.UnitError as error:
        raise UsageError(f"{what}: {error}") from None


def _whole(text, what):
    value = _value(text, what)
    if value != int(value):
        raise UsageError(f"{what} takes a whole number of instances, not {text}")
    return int(value)


def _writable(folder: Path):
    """Refuse an output folder that can't be made or written, before anything is written."""
    folder = Path(folder)
    probe = folder
    while not probe.exists():
        probe = probe.parent
    if not probe.is_dir() or not os.access(probe, os.W_OK | os.X_OK):
        raise UsageError(f"output folder {folder} can't be written")
    if folder.exists() and not (folder.is_dir() and os.access(folder, os.W_OK | os.X_OK)):
        raise UsageError(f"output folder {folder} can't be written")


def _counts(text):
    """A sense pair plan such as 3:24, small side first."""
    if not text:
        return ()
    parts = text.split(":")
    if len(parts) != 2 or not all(part.isdigit() for part in parts):
        raise UsageError(f"--sense takes two instance counts such as 3:24, not {text!r}")
    return tuple(int(part) for part in parts)


def latch_table(cell, listing) -> str:
    columns = [name for name in CORNER_ORDER if name in cell.predictions]
    width = max(len(label) for label, _, _ in TABLE) + 2
    lines = [f"{cell.name}: {cell.generator}", "", "".ljust(width) + "".join(name.rjust(11) for name in columns)]
    for label, key, form in TABLE:
        lines.append(label.ljust(width) + "".join(form.format(cell.predictions[name][key]).rjust(11) for name in columns))

    # group the npn13G2 devices that share collector and emitter nets
    lines += ["", f"operating-point Vce of every npn13G2 against the {VCE_RULE:.1f} V design rule", ""]
    groups = {}
    for name in columns:
        for device, vce, state in listing[name]:
            pins = cell.device(device).pins
            groups.setdefault((pins["c"], pins["e"]), {}).setdefault(name, []).append((device, vce, state))
    lines.append("devices".ljust(24) + "c/e".ljust(12) + "".join(name.rjust(11) for name in columns) + "  worst state")
    for (collector, emitter), by_corner in groups.items():
        names = [device for device, _, _ in by_corner[columns[0]]]
        shown = names[0] if len(names) == 1 else f"{names[0]}..{names[-1]} ({len(names)})"
        values = [max(vce for _, vce, _ in by_corner[name]) for name in columns]
        worst = max(((value, by_corner[name][0][2]) for value, name in zip(values, columns)))
        flag = "  OVER RULE" if max(values) > VCE_RULE else ""
        lines.append(shown.ljust(24) + f"{collector}/{emitter}".ljust(12) + "".join(f"{value:.3f}".rjust(11) for value in values)
                     + f"  {worst[1]}{flag}")
    slow = cell.predictions.get("slow", {})
    if slow.get("sigma_mv", 0) > SIGMA_TARGET * 1e3:
        lines += ["", f"note: offset sigma at slow, {slow['sigma_mv']:.2f} mV, is above the {SIGMA_TARGET * 1e3:.1f} mV design target"]
    return "\n".join(lines) + "\n"


def size_latch_command(args):
    from kumcml.sizing.latch import LatchSpec, SizingError, size_latch
    from kumcml import cells

    pdk.check_kit(args.kit)
    pdk.model_folder()
    spec = LatchSpec(swing=_value(args.swing, "--swing"), rate=_value(args.rate, "--rate"),
                     threshold=_value(args.threshold, "--threshold"), tail=_value(args.tail, "--tail"), name=args.name,
                     master_swing=_value(args.master_swing, "--master-swing") if args.master_swing else 0.0,
                     sense=_counts(args.sense),
                     pre_tail=_value(args.pre_tail, "--pre-tail"),
                     regen=_whole(args.regen, "--regen") if args.regen else 0,
                     master_tail=_value(args.master_tail, "--master-tail") if args.master_tail else 0.0)
    _writable(Path(args.output))
    generator = "kumcml size latch " + " ".join(shlex.quote(word) for word in args.words)
    try:
        cell, listing = size_latch(spec, generator)
    except SizingError as error:
        raise UsageError(str(error)) from None
    text = latch_table(cell, listing)
    path = cells.write(cell, Path(args.output))
    (Path(args.output) / "predictions.txt").write_text(f"# written by {generator}\n" + text)
    sys.stdout.write(text)
    print(f"wrote {path}")
    return 0


DFE_TABLE = [
    ("R_S (ohm)", "rs_ohm", "{:.1f}"),
    ("summer tail (mA)", "summer_tail_ma", "{:.2f}"),
    ("summer instances a side", "summer_count", "{:.0f}"),
    ("R_E, degeneration (ohm)", "degen_ohm", "{:.1f}"),
    ("summer gain", "summer_gain", "{:.3f}"),
    ("worst node level (mV)", "node_level_mv", "{:+.1f}"),
    ("  tap at its code there (0 or 1)", "node_tap_on", "{:.0f}"),
    ("  C_S at 6 GHz, SUMP (fF)", "node_cap_p_ff", "{:.0f}"),
    ("  C_S at 6 GHz, SUMN (fF)", "node_cap_n_ff", "{:.0f}"),
    ("  C_S at 6 GHz, mean of the sides (fF)", "node_cap_ff", "{:.0f}"),
    ("  Miller conductance at 6 GHz (mS)", "node_g_ms", "{:.2f}"),
    ("  1 / (2 pi R_S C_S) (GHz)", "f3db_rc_ghz", "{:.2f}"),
    ("f-3dB, worst level (GHz)", "f3db_ghz", "{:.2f}"),
    ("f-3dB at 0 mV, tap off (GHz)", "f3db_zero_ghz", "{:.2f}"),
    ("tap LSB (uA)", "tap_lsb_ua", "{:.2f}"),
    ("tap code", "tap_code", "{:.0f}"),
    ("I_tap (uA)", "tap_current_ua", "{:.1f}"),
    ("I_tap R_S (mV)", "tap_step_mv", "{:.2f}"),
    ("summer offset sigma (mV)", "summer_sigma_mv", "{:.2f}"),
    ("  input pair (mV)", "summer_sigma_pair_mv", "{:.2f}"),
    ("  degeneration and loads (mV)", "summer_sigma_res_mv", "{:.2f}"),
    ("cmp_thr with summer, sigma (mV)", "sigma_thr_mv", "{:.2f}"),
    ("cmp_thr trim needed (mV)", "trim_need_thr_mv", "{:.2f}"),
    ("cmp_thr trim range (mV)", "trim_have_thr_mv", "{:.2f}"),
    ("cmp_zero with summer, sigma (mV)", "sigma_zero_mv", "{:.2f}"),
    ("cmp_zero trim needed (mV)", "trim_need_zero_mv", "{:.2f}"),
    ("cmp_zero trim range (mV)", "trim_have_zero_mv", "{:.2f}"),
    ("slice current (mA)", "slice_ma", "{:.1f}"),
    ("slice power (mW)", "slice_mw", "{:.1f}"),
    ("largest Vce (V)", "vce_max_v", "{:.3f}"),
]


def dfe_table(predictions, listing, notes=()) -> str:
    columns = [name for name in CORNER_ORDER if name in predictions]
    width = max(len(label) for label, _, _ in DFE_TABLE) + 2
    lines = ["".ljust(width) + "".join(name.rjust(11) for name in columns)]
    for label, key, form in DFE_TABLE:
        lines.append(label.ljust(width) + "".join(form.format(predictions[name][key]).rjust(11) for name in columns))

    # group devices of a cell that share collector and emitter nets
    lines += ["", f"operating-point Vce of every npn13G2 against the {VCE_RULE:.1f} V design rule", ""]
    lines.append("devices".ljust(34) + "".join(name.rjust(11) for name in columns) + "  worst state")
    groups = {}
    for name in columns:
        for device, vce, state in listing[name]:
            groups.setdefault(device.rstrip("0123456789"), {}).setdefault(name, []).append((device, vce, state))
    for stem, by_corner in groups.items():
        names = [device for device, _, _ in by_corner[columns[0]]]
        shown = names[0] if len(names) == 1 else f"{names[0]}..{names[-1]} ({len(names)})"
        values = [max(vce for _, vce, _ in by_corner[name]) for name in columns]
        worst = max(((value, max(by_corner[name], key=lambda each: each[1])[2]) for value, name in zip(values, columns)))
        flag = "  OVER RULE" if max(values) > VCE_RULE else ""
        lines.append(shown.ljust(34) + "".join(f"{value:.3f}".rjust(11) for value in values) + f"  {worst[1]}{flag}")
    if notes:
        lines += [""] + [f"note: {note}" for note in notes]
    return "\n".join(lines) + "\n"


def size_dfe_command(args):
    from kumcml.sizing.dfe import DfeSpec, size_dfe
    from kumcml.sizing.latch import SizingError
    from kumcml import cells

    pdk.check_kit(args.kit)
    pdk.model_folder()
    levels = _value(args.levels, "--levels")
    taps = _value(args.taps, "--taps")
    spec = DfeSpec(levels=levels, taps=taps, isi=_value(args.isi, "--isi"), swing=_value(args.swing, "--swing"),
                   rate=_value(args.rate, "--rate"), sense=_counts(args.sense),
                   zero_regen=_whole(args.zero_regen, "--zero-regen"))
    output = Path(args.output)
    _writable(output)
    generator = "kumcml size dfe " + " ".join(shlex.quote(word) for word in args.words)
    try:
        sized, predictions, listing, notes = size_dfe(spec, generator)
    except SizingError as error:
        raise UsageError(str(error)) from None
    text = dfe_table(predictions, listing, notes)

    # write every cell, then the table, each whole
    for name, cell in sized.items():
        cells.write(cell, output / name)
    (output / "predictions.txt").write_text(f"# written by {generator}\n" + text)
    sys.stdout.write(text)
    print(f"wrote {', '.join(str(output / name / 'cell.json') for name in sized)}")
    return 0


def emit_command(args):
    from kumcml import cells, netlist

    folder = Path(args.folder)
    cell = cells.read(folder)
    if args.view == "spice":
        path = netlist.write(cell, folder)
    elif args.view == "gds":
        from kumcml.layout import emit_gds
        path = emit_gds(folder)
    else:
        raise UsageError(f"view {args.view} is not built yet")
    print(f"wrote {path}")
    return 0


def _nx_list(text):
    """Emitter counts such as 1-10, 4 or 1,2,8."""
    found = []
    for part in text.split(","):
        bounds = part.split("-")
        if not 1 <= len(bounds) <= 2 or not all(bound.strip().isdigit() for bound in bounds):
            raise UsageError(f"--nx takes emitter counts such as 1-10, 4 or 1,2,8, not {text!r}")
        low, high = int(bounds[0]), int(bounds[-1])
        if high < low:
            raise UsageError(f"--nx range {part} runs backwards")
        found += [nx for nx in range(low, high + 1) if nx not in found]
    return found


def characterise_command(args):
    from kumcml import characterise

    corners = [name.strip() for name in args.corners.split(",")]
    if not all(corners):
        raise UsageError(f"--corners takes names such as typ,slow,fast,cold_low, not {args.corners!r}")
    nxs = _nx_list(args.nx)
    output = Path(args.output)
    plots = Path(args.plots) if args.plots else output
    for folder in (output, plots):
        _writable(folder)
    jobs = args.jobs if args.jobs is not None else (os.cpu_count() or 1)
    try:
        return characterise.main_command(args.device, args.kit, corners, nxs, output, plots, jobs, Path(args.work))
    except characterise.CharacteriseError as error:
        raise UsageError(str(error)) from None


def predictions_command(args):
    from kumcml.checks import predictions

    return predictions.main(args.report, [Path(folder) for folder in args.cells], Path(args.preamp))


def layout_check_command(args):
    from kumcml.checks import matching

    return matching.main(args.cells)


def parser():
    top = Parser(prog="kumcml", description="Size current-mode-logic blocks on IHP SG13G2.")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)

    size = commands.add_parser("size", help="size a cell from its figures")
    kinds = size.add_subparsers(dest="kind", required=True, parser_class=Parser)
    latch = kinds.add_parser("latch", help="a preamplified master-slave latch comparator")
    latch.add_argument("--swing", required=True, help="differential half swing, such as 300m")
    latch.add_argument("--rate", required=True, help="sample rate, such as 5G")
    latch.add_argument("--threshold", required=True, help="embedded threshold, such as +67m or 0")
    latch.add_argument("--tail", default="1m", help="latch tail current (default 1m)")
    latch.add_argument("--name", default="", help="cell name (default cmp_thr, or cmp_zero for 0)")
    latch.add_argument("--master-swing", default="", help="master latch swing (default 0.4 of the swing)")
    latch.add_argument("--sense", default="",
                       help="preamplifier sense pair instances, small:large (default chosen by sizing)")
    latch.add_argument("--pre-tail", default="2.5m", help="preamplifier tail current (default 2.5m)")
    latch.add_argument("--regen", default="", help="regenerative pair instances a side (default 4)")
    latch.add_argument("--master-tail", default="", help="master tail current (default --tail)")
    latch.add_argument("--kit", default=pdk.KIT, help=f"process kit (only {pdk.KIT})")
    latch.add_argument("-o", "--output", default="build/latch", help="output folder (default build/latch)")
    latch.set_defaults(run=size_latch_command)

    dfe = kinds.add_parser("dfe", help="the DFE slice's comparators, summer, sign XOR and tap unit")
    dfe.add_argument("--levels", required=True, help="signal levels, 4 (4PAM)")
    dfe.add_argument("--taps", required=True, help="feedback taps, 1")
    dfe.add_argument("--isi", required=True, help="post-cursor ISI that the tap cancels, 0 to 1, such as 0.5")
    dfe.add_argument("--swing", default="300m", help="comparator output swing (default 300m)")
    dfe.add_argument("--rate", default="5G", help="symbol rate (default 5G)")
    dfe.add_argument("--sense", default="",
                     help="threshold comparators' preamplifier pair, small:large (default chosen by sizing)")
    dfe.add_argument("--zero-regen", default="8", help="cmp_zero's regenerative pair instances a side (default 8)")
    dfe.add_argument("--kit", default=pdk.KIT, help=f"process kit (only {pdk.KIT})")
    dfe.add_argument("-o", "--output", default="build/dfe", help="output folder, a sub-folder a cell (default build/dfe)")
    dfe.set_defaults(run=size_dfe_command)

    character = commands.add_parser("characterise", help="fT, gm, Vbe, beta, Cbe and Cbc of a device in ngspice")
    character.add_argument("device", help="the device, npn13G2")
    character.add_argument("--corners", default=",".join(CORNER_ORDER),
                           help="the specification's corners, comma-separated (default all four)")
    character.add_argument("--nx", default="1-10", help="emitter counts, such as 1-10 (default), 4 or 1,2,8")
    character.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: one a core)")
    character.add_argument("--kit", default=pdk.KIT, help=f"process kit (only {pdk.KIT})")
    character.add_argument("-o", "--output", default="build/characterisation",
                           help="folder of the tables (default build/characterisation)")
    character.add_argument("--plots", default="", help="folder of the plots (default: the tables' folder)")
    character.add_argument("--work", default="build/characterisation/runs",
                           help="folder of the ngspice runs, one a worker (default build/characterisation/runs)")
    character.set_defaults(run=characterise_command)

    emit = commands.add_parser("emit", help="write a view of a sized cell")
    emit.add_argument("view", choices=["spice", "gds", "lef"])
    emit.add_argument("folder", help="folder of the sized cell, such as build/latch")
    emit.set_defaults(run=emit_command)

    check = commands.add_parser("check", help="the project's own checks")
    checks = check.add_subparsers(dest="check", required=True, parser_class=Parser)
    compare = checks.add_parser("predictions", help="sizing predictions against the sign-off figures")
    compare.add_argument("--report", required=True, help="signoff's report.json")
    compare.add_argument("--preamp", required=True,
                         help="run folder of python3 -m kumcml.benches.preamp, one sub-folder a corner")
    compare.add_argument("cells", nargs="+", help="folders of the sized cells")
    compare.set_defaults(run=predictions_command)
    layout = checks.add_parser("layout", help="matching of each match group in the drawn layout")
    layout.add_argument("cells", nargs="+", help="folders of the sized cells, each with cell.json and NAME.gds")
    layout.set_defaults(run=layout_check_command)
    return top


def main(argv=None):
    from kumcml.cells import CellError
    from kumcml.sizing.latch import SizingError

    words = list(sys.argv[1:] if argv is None else argv)
    try:
        args = parser().parse_args(words)
        args.words = words[2:]
        return args.run(args)
    except (UsageError, units.UnitError, pdk.KitError, CellError, SizingError, RuntimeError, OSError) as error:
        print(f"kumcml: error: {error}", file=sys.stderr)
        return 2


from kumcml.sizing.latch import SIGMA_TARGET, VCE_RULE  # noqa: E402
