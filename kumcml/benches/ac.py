# Summing-node bandwidth figures

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from kumcml.benches.comparator import BenchError, _count, _number, bench_lines

LEVELS_MV = (0.0, 33.3, -33.3, 66.7, -66.7)
TAPS = (0, 15)
THRESHOLDS_MV = {"hi": 66.7, "mid": 0.0, "lo": -66.7}
LEVEL_TOLERANCE_MV = 0.5
HELD_V = 0.1
POINTS_A_DECADE = 20
HALF_POWER = 1 / math.sqrt(2)


@dataclass
class Point:
    index: int
    level_mv: float
    tap: int
    node_mv: float = None
    drift_uv_ns: float = None
    decision_v: tuple = None
    steer_v: tuple = None
    gain: list = None

    @property
    def name(self):
        return f"{self.level_mv:+.1f} mV, tap {self.tap}"


def _level(word, line):
    value = _number(word, line)
    for level in LEVELS_MV:
        if abs(value - level) < 1e-9:
            return level
    raise BenchError(f"{word} mV is not one of the node levels in: {line.strip()}")


def _grid(words, line):
    grid = [_number(word, line) for word in words]
    if len(grid) < 2 or grid[0] <= 0:
        raise BenchError(f"garbled frequency grid: {line.strip()[:80]}")
    widest = 10 ** (1 / POINTS_A_DECADE) * (1 + 1e-4)
    for low, high in zip(grid, grid[1:]):
        if not low < high <= low * widest:
            raise BenchError(f"the frequency grid is not rising by at most a {POINTS_A_DECADE}th of a decade "
                             f"between {low:g} and {high:g} Hz")
    return grid


def parse(text: str) -> dict:
    """The frequency grid, the points (level, tap, operating point and response) and the end line of an ac
    bench log."""
    found = {"grid": None, "points": {}, "end": None}
    for kind, words, line in bench_lines(text, found):
        if kind == "grid_hz":
            if found["grid"] is not None:
                raise BenchError("a second frequency grid line")
            found["grid"] = _grid(words[1:], line)
        elif kind == "point":
            if len(words) != 6 or words[2] != "level_mv" or words[4] != "tap":
                raise BenchError(f"garbled point line: {line.strip()}")
            index = _count(words[1], line)
            tap = _count(words[5], line)
            if index in found["points"] or tap not in TAPS:
                raise BenchError(f"repeated point or unknown tap code: {line.strip()}")
            found["points"][index] = Point(index, _level(words[3], line), tap)
        elif kind == "dc":
            if (len(words) != 14 or words[2] != "node_mv" or words[4] != "drift_uv_ns" or words[6] != "decision_v"
                    or words[10] != "steer_v"):
                raise BenchError(f"garbled operating point line: {line.strip()}")
            point = _point(found, words[1], line)
            if point.node_mv is not None:
                raise BenchError(f"a second operating point for point {point.index}")
            point.node_mv, point.drift_uv_ns = _number(words[3], line), _number(words[5], line)
            point.decision_v = tuple(_number(word, line) for word in words[7:10])
            point.steer_v = tuple(_number(word, line) for word in words[11:14])
        elif kind == "gain":
            if found["grid"] is None:
                raise BenchError("a response before the frequency grid")
            point = _point(found, words[1], line)
            if point.gain is not None or len(words) - 2 != len(found["grid"]):
                raise BenchError(f"point {point.index} has a repeated response or {len(words) - 2} magnitudes "
                                 f"for {len(found['grid'])} frequencies")
            point.gain = [_number(word, line) for word in words[2:]]
            if min(point.gain) <= 0:
                raise BenchError(f"point {point.index} has a magnitude that is not positive")
        elif kind == "end":
            if len(words) != 3 or words[1] != "points":
                raise BenchError(f"garbled end line: {line.strip()}")
            found["end"] = _count(words[2], line)
        else:
            raise BenchError(f"unknown bench line: {line.strip()[:80]}")
    if found["grid"] is None:
        raise BenchError("the log has no frequency grid; did the bench run?")
    if found["end"] is None:
        raise BenchError("the log has no end line; the bench stopped early or the log was cut")
    return found


def _point(found, word, line):
    index = _count(word, line)
    if index not in found["points"]:
        raise BenchError(f"a line for point {index}, which has no point line: {line.strip()[:80]}")
    return found["points"][index]


def f3db(grid, gain):
    """The first frequency where the gain falls 3 dB below its value at the grid's lowest frequency, by
    straight-line interpolation of dB against log frequency between the grid points about it; None if it
    never does within the grid."""
    target = 20 * math.log10(gain[0] * HALF_POWER)
    for k in range(1, len(grid)):
        if gain[k] < gain[0] * HALF_POWER:
            low, high = 20 * math.log10(gain[k - 1]), 20 * math.log10(gain[k])
            share = (low - target) / (low - high)
            return 10 ** (math.log10(grid[k - 1]) + share * (math.log10(grid[k]) - math.log10(grid[k - 1])))
    return None


def check_operating_point(point):
    """Check the node reached its level and each comparator held the decision its level calls for, passed
    on by its XOR."""
    if point.node_mv is None:
        raise BenchError(f"no operating point at {point.name}")
    if abs(point.node_mv - point.level_mv) > LEVEL_TOLERANCE_MV:
        raise BenchError(f"the node sat at {point.node_mv:+.3f} mV at {point.name}, more than "
                         f"{LEVEL_TOLERANCE_MV:g} mV off its level")
    for comparator, decision, steer in zip(THRESHOLDS_MV, point.decision_v, point.steer_v):
        high = point.level_mv >= THRESHOLDS_MV[comparator]
        if abs(decision) < HELD_V or (decision > 0) != high:
            raise BenchError(f"cmp_{comparator} held {decision:+.3f} V at {point.name}, where a "
                             f"{'high' if high else 'low'} decision was due")
        if abs(steer) < HELD_V or (steer > 0) != high:
            raise BenchError(f"the XOR after cmp_{comparator} steered {steer:+.3f} V at {point.name}")


def figures(parsed) -> tuple:
    """One line a point, and the lowest f-3dB of the ten points with its level and tap code."""
    points = parsed["points"]
    if parsed["end"] != len(points):
        raise BenchError(f"the end line counts {parsed['end']} points but the log has {len(points)}")
    by_state = {}
    for point in sorted(points.values(), key=lambda each: each.index):
        key = (point.level_mv, point.tap)
        if key in by_state:
            raise BenchError(f"two points at {point.name}")
        by_state[key] = point

    lines, lowest = [], None
    for tap in TAPS:
        for level in LEVELS_MV:
            point = by_state.get((level, tap))
            if point is None:
                raise BenchError(f"no point at {level:+.1f} mV, tap {tap}")
            check_operating_point(point)
            if point.gain is None:
                raise BenchError(f"no response at {point.name}")
            frequency = f3db(parsed["grid"], point.gain)
            if frequency is None:
                raise BenchError(f"the response at {point.name} never falls 3 dB below its low-frequency value "
                                 f"up to {parsed['grid'][-1] / 1e9:g} GHz")
            peaking = 20 * math.log10(max(point.gain) / point.gain[0])
            lines.append(f"point {point.name}: f-3dB {frequency / 1e9:.3f} GHz, low-frequency gain "
                         f"{point.gain[0]:.4f}, peaking {peaking:.2f} dB, node {point.node_mv:+.3f} mV")
            if lowest is None or frequency < lowest[0]:
                lowest = (frequency, point)
    frequency, point = lowest
    return lines, {"f3db_ghz": frequency / 1e9, "f3db_level_mv": point.level_mv, "f3db_tap": float(point.tap)}


def main(argv=None) -> int:
    """Read the bench's log (the argument, or run.log in $SIGNOFF_DIR), print a line a point and the figures,
    and exit 1 with one line on stderr on any fault of the log."""
    folder = os.environ.get("SIGNOFF_DIR")
    args = sys.argv[1:] if argv is None else argv
    path = Path(args[0]) if args else Path(folder or ".") / "run.log"
    print(f"ac bench: reading {path}")
    try:
        if not path.is_file():
            raise BenchError(f"no bench log {path}")
        lines, values = figures(parse(path.read_text(errors="replace")))
    except BenchError as error:
        print(f"ac bench: error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
