# Tap bench figures

import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from kumcml.benches.comparator import BenchError, _count, _number, bench_lines

UNITS = (1, 2, 3)
# s of the DAC's equation for each TAPSGN state, d for each decision
SIGNS = {"0": 1, "vdd": -1}
DECISIONS = {"high": 1, "low": -1}
CODES = (1, 2, 4, 8, 16, 31)
CELL = Path("build/dfe/tap_unit/cell.json")


@dataclass(frozen=True)
class Shift:
    unit: int
    sign: str
    decision: str
    code: int
    measured_v: float
    expected_v: float

    @property
    def error(self) -> float:
        return self.measured_v / self.expected_v - 1

    def describe(self) -> str:
        return f"unit {self.unit}, TAPSGN {self.sign}, DP {self.decision}, code {self.code}"


def parse(text: str) -> dict:
    """The R_S step ({current: SUMP - SUMN}), the points ({(unit, sign, decision, code): SUMP - SUMN}) and the
    end line's count of a tap bench log."""
    found = {"rs": {}, "points": {}, "end": None}
    for kind, words, line in bench_lines(text, found):
        if kind == "rs":
            if len(words) != 3:
                raise BenchError(f"garbled R_S line: {line.strip()}")
            current = _number(words[1], line)
            if current < 0 or current in found["rs"]:
                raise BenchError(f"R_S current out of place in: {line.strip()}")
            found["rs"][current] = _number(words[2], line)
        elif kind == "point":
            if len(words) != 6 or words[2] not in SIGNS or words[3] not in DECISIONS:
                raise BenchError(f"garbled point line: {line.strip()}")
            unit, code = _count(words[1], line), _count(words[4], line)
            key = (unit, words[2], words[3], code)
            if unit not in UNITS or code not in (0, *CODES) or key in found["points"]:
                raise BenchError(f"point out of place in: {line.strip()}")
            found["points"][key] = _number(words[5], line)
        elif kind == "end":
            if len(words) != 3 or words[1] != "points":
                raise BenchError(f"garbled end line: {line.strip()}")
            found["end"] = _count(words[2], line)
        else:
            raise BenchError(f"unknown bench line: {line.strip()}")
    if not found["rs"]:
        raise BenchError("the log has no R_S lines; did the bench run?")
    if found["end"] is None:
        raise BenchError("the log has no end line; the bench stopped early or the log was cut")
    return found


def read_spec(path: Path) -> dict:
    """The tap unit's sizing: the reference's current and width, and the unit source's width."""
    if not path.is_file():
        raise BenchError(f"no tap unit description {path}")
    try:
        spec = json.loads(path.read_text())["spec"]
        values = {key: float(spec[key]) for key in ("reference_current", "reference_w", "unit_w")}
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"can't read the tap unit's spec from {path}: {error}") from None
    if not all(math.isfinite(value) and value > 0 for value in values.values()):
        raise BenchError(f"the tap unit's spec in {path} holds a value that is not positive: {values}")
    return values


def series_resistance(steps: dict) -> float:
    """R_S from the step of test current into SUMP: -(change of SUMP - SUMN) / current."""
    if len(steps) != 2 or 0.0 not in steps:
        raise BenchError(f"expected R_S lines at 0 and at one test current, found currents {sorted(steps)}")
    current = max(steps)
    rs = -(steps[current] - steps[0.0]) / current
    if not rs > 0:
        raise BenchError(f"the measured R_S is {rs:.4g} ohm, not positive")
    return rs


def shifts(parsed, spec) -> tuple:
    """Each point's shift from code 0 against the DAC's equation -s d code I_lsb R_S, with R_S and I_lsb."""
    rs = series_resistance(parsed["rs"])
    lsb = spec["reference_current"] * spec["unit_w"] / spec["reference_w"]
    points = parsed["points"]
    rows = []
    for unit in UNITS:
        for sign, s in SIGNS.items():
            for decision, d in DECISIONS.items():
                if (unit, sign, decision, 0) not in points:
                    raise BenchError(f"no code 0 reference at unit {unit}, TAPSGN {sign}, DP {decision}")
                reference = points[(unit, sign, decision, 0)]
                for code in CODES:
                    if (unit, sign, decision, code) not in points:
                        raise BenchError(f"no point at unit {unit}, TAPSGN {sign}, DP {decision}, code {code}")
                    rows.append(Shift(unit, sign, decision, code, points[(unit, sign, decision, code)] - reference,
                                      -s * d * code * lsb * rs))

    # check the end line counts the points read
    if parsed["end"] != len(points):
        raise BenchError(f"the end line counts {parsed['end']} points but the log holds {len(points)}")
    return rows, rs, lsb


def summarise(rows, rs, lsb) -> dict:
    return {"weight_error_pct": max(abs(row.error) for row in rows) * 100, "rs_ohm": rs, "lsb_mv": lsb * rs * 1e3}


def figures(parsed, spec) -> dict:
    return summarise(*shifts(parsed, spec))


def report(parsed, spec) -> dict:
    """Print a line a point and the worst, and return the figures."""
    rows, rs, lsb = shifts(parsed, spec)
    for row in rows:
        print(f"unit {row.unit}  TAPSGN {row.sign:3}  DP {row.decision:4}  code {row.code:2}  "
              f"shift {row.measured_v * 1e3:+9.4f} mV  expected {row.expected_v * 1e3:+9.4f} mV  "
              f"error {row.error * 100:+7.2f} %")
    worst = max(rows, key=lambda row: abs(row.error))
    print(f"worst point: {worst.describe()} ({worst.error * 100:+.2f} %)")
    return summarise(rows, rs, lsb)


def main(argv=None) -> int:
    """Read the log (the first argument, or run.log in $SIGNOFF_DIR) and the tap unit's description (the second,
    or build/dfe/tap_unit/cell.json), print the points and figures, and exit 1 with one line on stderr on any
    fault of either."""
    args = sys.argv[1:] if argv is None else argv
    log = Path(args[0]) if args else Path(os.environ.get("SIGNOFF_DIR") or ".") / "run.log"
    cell = Path(args[1]) if len(args) > 1 else CELL
    print(f"tap bench: reading {log} and {cell}")
    try:
        if not log.is_file():
            raise BenchError(f"no bench log {log}")
        values = report(parse(log.read_text(errors="replace")), read_spec(cell))
    except BenchError as error:
        print(f"tap bench: error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
