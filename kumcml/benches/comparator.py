# Comparator bench figures

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

TARGETS_MV = {"hi": 66.7, "mid": 0.0, "lo": -66.7}
PRESETS = (-0.25, 0.25)
DEVICES = ("qsma", "qsmb", "qrma", "qrmb", "qcma", "qcmb", "qssa", "qssb", "qrsa", "qrsb", "qcsa", "qcsb",
           "qbm", "qnsa", "qnsb")
RESOLVED_V = 1e-6
HELD_V = 0.1
AGREE_MV = 2e-3


class BenchError(ValueError):
    pass


@dataclass(frozen=True)
class Trial:
    comparator: str
    preset: float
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


def parse(text: str) -> dict:
    """The bisection set-up, presets, trials and Vce lines of a comparator bench log."""
    found = {"span_v": None, "steps": None, "presets": [], "trials": [], "vce": {}}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("bench_bisect", "bench_preset", "bench_trial", "bench_vce"):
            continue
        kind = words[0].removeprefix("bench_")
        if kind == "bisect":
            if len(words) != 5 or words[1] != "span_v" or words[3] != "steps":
                raise BenchError(f"garbled bisection line: {line.strip()}")
            found["span_v"], found["steps"] = _number(words[2], line), int(_number(words[4], line))
        elif kind == "preset":
            if len(words) != 4 or words[1] not in TARGETS_MV:
                raise BenchError(f"garbled preset line: {line.strip()}")
            found["presets"].append((words[1], _number(words[2], line), _number(words[3], line)))
        elif kind == "trial":
            if len(words) != 6 or words[1] not in TARGETS_MV:
                raise BenchError(f"garbled trial line: {line.strip()}")
            found["trials"].append(Trial(words[1], _number(words[2], line), int(_number(words[3], line)),
                                         _number(words[4], line), _number(words[5], line)))
        else:
            if len(words) != 4 or words[1] not in TARGETS_MV or words[2] not in DEVICES:
                raise BenchError(f"garbled Vce line: {line.strip()}")
            found["vce"][(words[1], words[2])] = _number(words[3], line)
    if found["span_v"] is None:
        raise BenchError("the log has no bisection line; did the bench run?")
    return found


def bisect(trials, target_mv, span_mv, steps):
    """Replay one bisection and return the midpoint of its last bracket, in mV."""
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

    # check every preset held
    for comparator, preset, held in parsed["presets"]:
        if held * preset <= 0 or abs(held) < HELD_V:
            raise BenchError(f"cmp_{comparator} did not hold the preset {preset:+g} V ({held:+.4f} V)")

    # bisect after each preset
    thresholds = {}
    for comparator, target in TARGETS_MV.items():
        for preset in PRESETS:
            trials = [trial for trial in parsed["trials"] if trial.comparator == comparator and trial.preset == preset]
            if not trials:
                raise BenchError(f"no trials of cmp_{comparator} after the preset {preset:+g} V")
            thresholds[(comparator, preset)] = bisect(trials, target, span_mv, steps)

    values = {}
    for comparator, target in TARGETS_MV.items():
        after_low, after_high = thresholds[(comparator, PRESETS[0])], thresholds[(comparator, PRESETS[1])]
        values[f"thr_{comparator}_mv"] = (after_low + after_high) / 2
        values[f"thr_{comparator}_after_low_mv"] = after_low
        values[f"thr_{comparator}_after_high_mv"] = after_high
        values[f"hyst_{comparator}_mv"] = after_low - after_high
    values["threshold_error_mv"] = max(abs(value - TARGETS_MV[comparator]) for (comparator, _), value in thresholds.items())

    # take the largest Vce, with every device group present
    missing = [f"{comparator} {device}" for comparator in TARGETS_MV for device in DEVICES
               if (comparator, device) not in parsed["vce"]]
    if missing:
        raise BenchError(f"no Vce for {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''}")
    values["vce_max_v"] = max(parsed["vce"].values())
    return values


def main(argv=None) -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    args = sys.argv[1:] if argv is None else argv
    path = Path(args[0]) if args else Path(folder or ".") / "run.log"
    print(f"comparator bench: reading {path}", file=sys.stderr)
    try:
        if not path.is_file():
            raise BenchError(f"no bench log {path}")
        values = figures(parse(path.read_text(errors="replace")))
    except BenchError as error:
        print(f"comparator bench: error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
