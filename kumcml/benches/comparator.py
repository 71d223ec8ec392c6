# Comparator bench figures

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

TARGETS_MV = {"hi": 66.7, "mid": 0.0, "lo": -66.7}
PRESETS = (-0.25, 0.25)
AFTER = ("low", "high")
DEVICES = ("qpa", "qpb", "qsma", "qsmb", "qrma", "qrmb", "qcma", "qcmb", "qssa", "qssb", "qrsa", "qrsb",
           "qcsa", "qcsb", "qnsa", "qnsb", "qkp", "qkn")
RESOLVED_V = 1e-6
HELD_V = 0.1
AGREE_MV = 2e-3


class BenchError(ValueError):
    pass


@dataclass(frozen=True)
class Preset:
    comparator: str
    cycle: int
    level: float
    held_v: float


@dataclass(frozen=True)
class Trial:
    comparator: str
    cycle: int
    after: str
    step: int
    value_mv: float
    decision_v: float


def _number(word, line):
    try:
        value = float(word)
    except ValueError:
        raise BenchError(f"can't read {word!r} as a number in: {line.strip()}") from None
    if not math.isfinite(value):
        raise BenchError(f"{word} is not finite in: {line.strip()}")
    return value


def _count(word, line):
    value = _number(word, line)
    if value != int(value) or value < 0:
        raise BenchError(f"{word} is not a count in: {line.strip()}")
    return int(value)


def bench_lines(text: str, found: dict):
    """Each bench line of a log as (kind, words, line). A line after the end line (once found["end"] is set)
    and a bench_fault line are refused."""
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("bench_"):
            continue
        if found["end"] is not None:
            raise BenchError(f"a bench line after the end line: {line.strip()[:80]}")
        kind = words[0].removeprefix("bench_")
        if kind == "fault":
            raise BenchError(f"the bench reports: {' '.join(words[1:]) or 'a fault'}")
        yield kind, words, line


def parse(text: str) -> dict:
    """The bisection set-up (each comparator's bracket centre, its half-width and step count), presets,
    trials, Vce lines and end line of a comparator bench log."""
    found = {"centre_mv": {}, "span_v": None, "steps": None, "cycles": [], "vce": {}, "delay_ps": {}, "end": None}
    for kind, words, line in bench_lines(text, found):
        if kind == "centre":
            if len(words) != 3 or words[1] not in TARGETS_MV or words[1] in found["centre_mv"]:
                raise BenchError(f"garbled or repeated centre line: {line.strip()}")
            found["centre_mv"][words[1]] = _number(words[2], line)
        elif kind == "bisect":
            if len(words) != 5 or words[1] != "span_v" or words[3] != "steps":
                raise BenchError(f"garbled bisection line: {line.strip()}")
            found["span_v"], found["steps"] = _number(words[2], line), _count(words[4], line)
        elif kind == "preset":
            if len(words) != 5 or words[1] not in TARGETS_MV or _number(words[3], line) not in PRESETS:
                raise BenchError(f"garbled preset line: {line.strip()}")
            found["cycles"].append(Preset(words[1], _count(words[2], line), _number(words[3], line),
                                          _number(words[4], line)))
        elif kind == "trial":
            if len(words) != 7 or words[1] not in TARGETS_MV or words[3] not in AFTER:
                raise BenchError(f"garbled trial line: {line.strip()}")
            found["cycles"].append(Trial(words[1], _count(words[2], line), words[3], _count(words[4], line),
                                         _number(words[5], line), _number(words[6], line)))
        elif kind == "delay":
            if len(words) != 4 or words[1] not in TARGETS_MV:
                raise BenchError(f"garbled delay line: {line.strip()}")
            _count(words[2], line)
            delay = _number(words[3], line)
            if not 0 < delay < 200:
                raise BenchError(f"a clock-to-output delay outside the cycle: {line.strip()}")
            found["delay_ps"].setdefault(words[1], []).append(delay)
        elif kind == "vce":
            if len(words) != 4 or words[1] not in TARGETS_MV or words[2] not in DEVICES:
                raise BenchError(f"garbled Vce line: {line.strip()}")
            found["vce"][(words[1], words[2])] = _number(words[3], line)
        elif kind == "end":
            if len(words) != 3 or words[1] != "cycles":
                raise BenchError(f"garbled end line: {line.strip()}")
            found["end"] = _count(words[2], line)
        else:
            raise BenchError(f"unknown bench line: {line.strip()}")
    if found["span_v"] is None:
        raise BenchError("the log has no bisection line; did the bench run?")
    missing = [name for name in TARGETS_MV if name not in found["centre_mv"]]
    if missing:
        raise BenchError(f"the log has no bracket centre for cmp_{', cmp_'.join(missing)}")
    if found["end"] is None:
        raise BenchError("the log has no end line; the bench stopped early or the log was cut")
    return found


def follow(cycles, comparator):
    """Check one comparator's cycles in order and return its trials, each after a held preset as stated."""
    for index, cycle in enumerate(cycles):
        if cycle.cycle != index + 1:
            raise BenchError(f"cmp_{comparator} logged cycle {cycle.cycle} where cycle {index + 1} was due")

        # check the preset held
        if isinstance(cycle, Preset):
            if cycle.held_v * cycle.level <= 0 or abs(cycle.held_v) < HELD_V:
                raise BenchError(f"cmp_{comparator} did not hold the preset {cycle.level:+g} V at cycle {cycle.cycle} "
                                 f"({cycle.held_v:+.4f} V)")
            continue

        # check the trial follows a preset of the stated decision
        previous = cycles[index - 1] if index else None
        if not isinstance(previous, Preset):
            raise BenchError(f"cmp_{comparator} trial at cycle {cycle.cycle} follows no preset")
        before = AFTER[previous.held_v > 0]
        if cycle.after != before:
            raise BenchError(f"cmp_{comparator} trial at cycle {cycle.cycle} states a {cycle.after} previous decision, "
                             f"but cycle {previous.cycle} decided {before} ({previous.held_v:+.4f} V)")
    return [cycle for cycle in cycles if isinstance(cycle, Trial)]


def bisect(trials, target_mv, span_mv, steps):
    """Replay one bisection over target_mv +- span_mv and return the midpoint of its last bracket, in mV."""
    if [trial.step for trial in trials] != list(range(steps)):
        raise BenchError(f"expected trials 0 to {steps - 1}, found {[trial.step for trial in trials]}")
    low, high = target_mv - span_mv, target_mv + span_mv
    for trial in trials:
        if abs(trial.value_mv - (low + high) / 2) > AGREE_MV + 1e-6 * abs(trial.value_mv):
            raise BenchError(f"trial {trial.step} of cmp_{trial.comparator} was {trial.value_mv} mV, not the bracket's "
                             f"midpoint {(low + high) / 2:.4f} mV")
        # a slow decision near the threshold still has its sign; only none at all is an error
        if abs(trial.decision_v) < RESOLVED_V:
            raise BenchError(f"cmp_{trial.comparator} took no decision at trial {trial.step} ({trial.decision_v:+.2g} V)")
        if trial.decision_v > 0:
            high = trial.value_mv
        else:
            low = trial.value_mv
    if all(trial.decision_v > 0 for trial in trials) or all(trial.decision_v < 0 for trial in trials):
        raise BenchError(f"cmp_{trials[0].comparator} never toggled within {span_mv:g} mV of {target_mv:+g} mV")
    return (low + high) / 2


def figures(parsed) -> dict:
    span_mv, steps = parsed["span_v"] * 1e3, parsed["steps"]

    # check the log ran to its last cycle
    last = max((cycle.cycle for cycle in parsed["cycles"]), default=0)
    if parsed["end"] != last:
        raise BenchError(f"the end line counts {parsed['end']} cycles but the log's last cycle is {last}")

    # bisect after each previous decision, about the comparator's static threshold from the servo
    thresholds = {}
    for comparator in TARGETS_MV:
        trials = follow([cycle for cycle in parsed["cycles"] if cycle.comparator == comparator], comparator)
        for after in AFTER:
            search = [trial for trial in trials if trial.after == after]
            if not search:
                raise BenchError(f"no trials of cmp_{comparator} after a {after} decision")
            thresholds[(comparator, after)] = bisect(search, parsed["centre_mv"][comparator], span_mv, steps)

    values = {}
    for comparator, target in TARGETS_MV.items():
        after_low, after_high = thresholds[(comparator, "low")], thresholds[(comparator, "high")]
        values[f"thr_{comparator}_mv"] = (after_low + after_high) / 2
        values[f"thr_{comparator}_after_low_mv"] = after_low
        values[f"thr_{comparator}_after_high_mv"] = after_high
        values[f"hyst_{comparator}_mv"] = after_low - after_high
    values["threshold_error_mv"] = max(abs(value - TARGETS_MV[comparator]) for (comparator, _), value in thresholds.items())

    values["vce_max_v"] = largest_vce(parsed["vce"], DEVICES)

    # clock to output after a preset that turned the decision over, the mean of each comparator's; a
    # comparator without one prints none, and the prediction check, which wants it, fails
    for comparator in TARGETS_MV:
        delays = parsed["delay_ps"].get(comparator, [])
        if delays:
            values[f"delay_{comparator}_ps"] = sum(delays) / len(delays)
    return values


def largest_vce(found: dict, devices, comparators=TARGETS_MV) -> float:
    """The largest Vce of the log, with every comparator's device groups present."""
    missing = [f"{comparator} {device}" for comparator in comparators for device in devices
               if (comparator, device) not in found]
    if missing:
        raise BenchError(f"no Vce for {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''}")
    return max(found.values())


def run_post(title, compute, argv=None) -> int:
    """Read a bench's log (the argument, or run.log in $SIGNOFF_DIR), print its figures, and exit 1 on any
    fault of the log."""
    folder = os.environ.get("SIGNOFF_DIR")
    args = sys.argv[1:] if argv is None else argv
    path = Path(args[0]) if args else Path(folder or ".") / "run.log"
    print(f"{title}: reading {path}", file=sys.stderr)
    try:
        if not path.is_file():
            raise BenchError(f"no bench log {path}")
        values = compute(path.read_text(errors="replace"))
    except BenchError as error:
        print(f"{title}: error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None) -> int:
    return run_post("comparator bench", lambda text: figures(parse(text)), argv)


if __name__ == "__main__":
    raise SystemExit(main())
