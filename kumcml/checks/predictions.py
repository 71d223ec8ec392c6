# Predictions against sign-off figures

import csv
import math
import re
import sys
from pathlib import Path

from kumcml import cells

TOLERANCE = 0.20
CORNERS = ("typ", "slow", "fast", "cold_low")

# The preamplifiers' gain and tau_P from the sizing must lie within this factor of the step bench on the
# extracted cells at slow and cold_low, or the check fails: a factor of 2 in either equation is caught.
PREAMP_FACTOR = 1.5
PREAMP_CORNERS = ("slow", "cold_low")
_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class PredictionError(ValueError):
    pass


def log_figures(path: Path) -> dict:
    """The last value of every 'name = number' line of a bench log."""
    path = Path(path)
    if not path.is_file():
        raise PredictionError(f"no bench log {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = _LINE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            continue
        if math.isfinite(value):
            found[match[1].lower()] = value
    return found


def sigma_rows(path: Path) -> dict:
    """{(row, corner): value} of the sigma rows in signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise PredictionError(f"no table of values {path}")
    found = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PredictionError(f"{path} lacks the columns row, where and value")
        for record in reader:
            match = re.fullmatch(r"(\w+), sigma of \d+ samples", record["where"].strip())
            if not match:
                continue
            try:
                found[(record["row"], match[1])] = float(record["value"])
            except ValueError:
                raise PredictionError(f"{path}: {record['row']} at {record['where']} is not a number") from None
    return found


def compare(rows, tolerance=TOLERANCE):
    """Mark each (label, corner, predicted, measured) row whose prediction is off by more than the tolerance."""
    marked = []
    for label, corner, predicted, measured in rows:
        if not (math.isfinite(predicted) and math.isfinite(measured)):
            raise PredictionError(f"{label} at {corner} has no finite value")
        scale = abs(measured) if measured else abs(predicted)
        off = abs(predicted - measured) / scale if scale else 0.0
        marked.append((label, corner, predicted, measured, off, off > tolerance))
    return marked


def node_rows(spec_folder: Path, summer_cell, tap_cell):
    """The summing node's f-3dB at the worst level from the ac bench, and R_S and the tap LSB's node step from the
    tap bench, at every corner."""
    rows = []
    for corner in CORNERS:
        figures = log_figures(spec_folder / "ac" / corner / "post.log")
        if "f3db_ghz" not in figures:
            raise PredictionError(f"the ac bench at {corner} printed no f3db_ghz")
        rows.append(("summing node f3db_ghz", corner, summer_cell.predictions[corner]["f3db_ghz"], figures["f3db_ghz"]))
        figures = log_figures(spec_folder / "tap" / corner / "post.log")
        predicted = summer_cell.predictions[corner]["rs_ohm"]
        for name, value in (("rs_ohm", predicted), ("lsb_mv", tap_cell.predictions[corner]["tap_lsb_ua"] * predicted * 1e-3)):
            if name not in figures:
                raise PredictionError(f"the tap bench at {corner} printed no {name}")
            rows.append((f"tap {name}", corner, value, figures[name]))
    return rows


def gather(spec_folder: Path, thr_cell, zero_cell, preamp_folder: Path):
    """The rows to compare: thresholds, clock-to-output delay, the preamplifiers' gain and tau_P, trim step and
    range and supply current at every corner, offset sigma where mismatch was sampled."""
    rows = []
    for corner in CORNERS:
        figures = log_figures(spec_folder / "comparator" / corner / "post.log")
        predicted = thr_cell.predictions[corner]["threshold_mv"]
        for name, sign in (("thr_hi_mv", 1), ("thr_lo_mv", -1)):
            if name not in figures:
                raise PredictionError(f"the comparator bench at {corner} printed no {name}")
            rows.append((f"threshold {name}", corner, sign * predicted, figures[name]))
        # clock to output, predicted from the npn13G2 tables without a fanout load, as the bench has none
        for name, cell in (("delay_hi_ps", thr_cell), ("delay_mid_ps", zero_cell), ("delay_lo_ps", thr_cell)):
            if name not in figures:
                raise PredictionError(f"the comparator bench at {corner} printed no {name}")
            if "clock_to_output_unloaded_ps" not in cell.predictions[corner]:
                raise PredictionError(f"{cell.name} has no unloaded clock-to-output prediction; size it again")
            rows.append((f"clock to output {name}", corner, cell.predictions[corner]["clock_to_output_unloaded_ps"],
                         figures[name]))
    # preamplifier gain and tau_P from the step bench
    for corner in CORNERS:
        figures = log_figures(Path(preamp_folder) / corner / "run.log")
        for comparator, cell in (("hi", thr_cell), ("mid", zero_cell)):
            for name, key in ((f"pre_gain_{comparator}", "pre_gain"), (f"pre_tau_{comparator}_ps", "pre_tau_ps")):
                if name not in figures:
                    raise PredictionError(f"the preamp bench at {corner} printed no {name}")
                if key not in cell.predictions[corner]:
                    raise PredictionError(f"{cell.name} has no {key} prediction; size it again")
                rows.append((f"preamp {name}", corner, cell.predictions[corner][key], figures[name]))

    # trim step and range by the DC method (the servo staircase), and each cell's supply current at code 0
    for corner in CORNERS:
        figures = log_figures(spec_folder / "trim" / corner / "post.log")
        for comparator, cell in (("hi", thr_cell), ("mid", zero_cell)):
            predicted = cell.predictions[corner]
            wanted = {f"step_dc_{comparator}_mv": max(predicted["trim_step_end_up_mv"], predicted["trim_step_end_down_mv"]),
                      f"range_dc_{comparator}_up_mv": predicted["trim_range_up_mv"],
                      f"range_dc_{comparator}_down_mv": predicted["trim_range_down_mv"],
                      f"supply_{comparator}_ma": predicted["supply_ma"]}
            for name, value in wanted.items():
                if name not in figures:
                    raise PredictionError(f"the trim bench at {corner} printed no {name}")
                rows.append((f"trim {name}", corner, value, figures[name]))
    sigmas = sigma_rows(spec_folder / "values.csv")
    for row, cell in (("offset_sigma_hi", thr_cell), ("offset_sigma_mid", zero_cell), ("offset_sigma_lo", thr_cell)):
        measured = {corner: value for (name, corner), value in sigmas.items() if name == row}
        if not measured:
            raise PredictionError(f"values.csv holds no sigma of {row}")
        for corner, value in sorted(measured.items()):
            rows.append((f"offset sigma {row}", corner, cell.predictions[corner]["sigma_mv"], value))
    return rows


def preamp_outliers(rows, factor=PREAMP_FACTOR, corners=PREAMP_CORNERS):
    """The preamplifier rows at the given corners whose prediction lies more than the factor from the bench."""
    found = []
    for label, corner, predicted, measured in rows:
        if not label.startswith("preamp ") or corner not in corners:
            continue
        if predicted <= 0 or measured <= 0:
            found.append((label, corner, predicted, measured))
        elif max(predicted / measured, measured / predicted) > factor:
            found.append((label, corner, predicted, measured))
    wanted = {(kind, corner) for kind in ("gain", "tau") for corner in corners}
    seen = {("gain" if "gain" in label else "tau", corner) for label, corner, _, _ in rows
            if label.startswith("preamp ") and corner in corners}
    if wanted - seen:
        raise PredictionError("no preamplifier gain or tau_P row at " + ", ".join(sorted({c for _, c in wanted - seen})))
    return found


def report(marked) -> str:
    lines = ["sizing predictions against the sign-off figures (extracted netlists)", "",
             "figure".ljust(40) + "corner".ljust(10) + "predicted".rjust(11) + "measured".rjust(11) + "off".rjust(8)]
    for label, corner, predicted, measured, off, miss in marked:
        lines.append(label.ljust(40) + corner.ljust(10) + f"{predicted:11.3f}{measured:11.3f}{off * 100:7.1f}%"
                     + ("  miss" if miss else ""))
    misses = [row for row in marked if row[5]]
    lines += ["", f"miss list: {len(misses)} of {len(marked)} predictions differ by more than {TOLERANCE * 100:.0f} %"]
    lines += [f"  miss: {label} at {corner}: predicted {predicted:.3f}, measured {measured:.3f}"
              for label, corner, predicted, measured, _, _ in misses]
    return "\n".join(lines) + "\n"


def main(report_path, folders, preamp_folder) -> int:
    try:
        report_path = Path(report_path)
        if not report_path.is_file():
            raise PredictionError(f"no signoff report {report_path}")
        by_name = {}
        for folder in folders:
            cell = cells.read(folder)
            by_name[cell.name] = cell
        if not {"cmp_thr", "cmp_zero"} <= set(by_name):
            raise PredictionError("the comparison needs the sized cmp_thr and cmp_zero")
        rows = gather(report_path.parent / "spec", by_name["cmp_thr"], by_name["cmp_zero"], preamp_folder)
        if {"summer", "tap_unit"} <= set(by_name):
            rows += node_rows(report_path.parent / "spec", by_name["summer"], by_name["tap_unit"])
        marked = compare(rows)
        outliers = preamp_outliers(rows)
    except (PredictionError, cells.CellError) as error:
        print(f"kumcml: error: {error}", file=sys.stderr)
        return 2
    sys.stdout.write(report(marked))
    for label, corner, predicted, measured in outliers:
        print(f"kumcml: error: {label} at {corner}: predicted {predicted:.3f}, measured {measured:.3f}, more than "
              f"{PREAMP_FACTOR:g} times apart", file=sys.stderr)
    return 1 if outliers else 0
