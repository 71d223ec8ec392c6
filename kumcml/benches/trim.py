# Trim bench figures

from dataclasses import dataclass

from kumcml.benches.comparator import BenchError, HELD_V, _count, _number, bench_lines, bisect, largest_vce, run_post

# cmp_thr as cmp_hi and cmp_zero as cmp_mid; the deck leaves out cmp_lo, cmp_hi mirrored
TARGETS_MV = {"hi": 66.7, "mid": 0.0}
CLOCKED_CODES = (0, 1, 16, 30, 31, -1, -16, -30, -31)
CLOCKED_PAIRS = ((0, 1), (0, -1), (30, 31), (-30, -31))
PRESETS = (-0.25, 0.25)
AFTER = ("low", "high")
DEVICES = ("qpa", "qpb", "qsma", "qsmb", "qrma", "qrmb", "qcma", "qcmb", "qssa", "qssb", "qrsa", "qrsb",
           "qcsa", "qcsb", "qnsa", "qnsb", "qkp", "qkn")
# Largest difference left between the master's outputs at the end of a code's dwell: 0.5 mV there is about
# 0.09 mV at the input through the preamplifier (gain 3.5) and the master in track (1.6), the same input
# share as the 0.2 mV allowed on the comparators without a preamplifier (master track gain 2.1).
SETTLED_V = 0.5e-3
STATES = 64


@dataclass(frozen=True)
class Preset:
    code: int
    comparator: str
    cycle: int
    level: float
    held_v: float


@dataclass(frozen=True)
class Trial:
    code: int
    comparator: str
    cycle: int
    after: str
    step: int
    value_mv: float
    decision_v: float


def _code(word, line):
    value = _number(word, line)
    if value != int(value) or not -31 <= int(value) <= 31:
        raise BenchError(f"{word} is not a trim code in: {line.strip()}")
    return int(value)


def _comparator(word, line):
    if word not in TARGETS_MV:
        raise BenchError(f"unknown comparator {word!r} in: {line.strip()}")
    return word


def parse(text: str) -> dict:
    """The servo staircase, supply currents, clocked searches, Vce lines and end line of a trim log."""
    found = {"dc": {}, "dc_end": None, "supply": {}, "centre": {}, "bisect": {}, "cycles": [], "vce": {},
             "end": None}
    for kind, words, line in bench_lines(text, found):
        if kind == "dc":
            if len(words) != 3 + len(TARGETS_MV):
                raise BenchError(f"garbled staircase line: {line.strip()}")
            state = _count(words[1], line)
            if state >= STATES or state in found["dc"]:
                raise BenchError(f"state {state} out of place in: {line.strip()}")
            found["dc"][state] = tuple(_number(word, line) for word in words[2:])
        elif kind == "dc_end":
            if len(words) != 3 or words[1] != "states":
                raise BenchError(f"garbled staircase end line: {line.strip()}")
            found["dc_end"] = _count(words[2], line)
        elif kind == "supply":
            if len(words) != 3:
                raise BenchError(f"garbled supply line: {line.strip()}")
            found["supply"][_comparator(words[1], line)] = _number(words[2], line)
        elif kind == "centre":
            if len(words) != 4:
                raise BenchError(f"garbled centre line: {line.strip()}")
            found["centre"][(_code(words[1], line), _comparator(words[2], line))] = _number(words[3], line)
        elif kind == "bisect":
            if len(words) != 6 or words[2] != "span_v" or words[4] != "steps":
                raise BenchError(f"garbled bisection line: {line.strip()}")
            found["bisect"][_code(words[1], line)] = (_number(words[3], line), _count(words[5], line))
        elif kind == "settled":
            if len(words) != 3:
                raise BenchError(f"garbled settle line: {line.strip()}")
            _code(words[1], line), _count(words[2], line)
        elif kind == "preset":
            if len(words) != 6 or _number(words[4], line) not in PRESETS:
                raise BenchError(f"garbled preset line: {line.strip()}")
            found["cycles"].append(Preset(_code(words[1], line), _comparator(words[2], line), _count(words[3], line),
                                          _number(words[4], line), _number(words[5], line)))
        elif kind == "trial":
            if len(words) != 8 or words[4] not in AFTER:
                raise BenchError(f"garbled trial line: {line.strip()}")
            found["cycles"].append(Trial(_code(words[1], line), _comparator(words[2], line), _count(words[3], line),
                                         words[4], _count(words[5], line), _number(words[6], line),
                                         _number(words[7], line)))
        elif kind == "vce":
            if len(words) != 4 or words[2] not in DEVICES:
                raise BenchError(f"garbled Vce line: {line.strip()}")
            found["vce"][(_comparator(words[1], line), words[2])] = _number(words[3], line)
        elif kind == "end":
            if len(words) != 3 or words[1] != "cycles":
                raise BenchError(f"garbled end line: {line.strip()}")
            found["end"] = _count(words[2], line)
        else:
            raise BenchError(f"unknown bench line: {line.strip()}")
    if found["dc_end"] is None:
        raise BenchError("the log has no end of the servo staircase; did the bench run?")
    if found["end"] is None:
        raise BenchError("the log has no end line; the bench stopped early or the log was cut")
    return found


def state_code(state: int) -> tuple:
    """The signed code and sign bit of a state: 0 to 31 are -31 to -0, 32 to 63 are +0 to +31."""
    return (state - 31, 1) if state < STATES // 2 else (state - STATES // 2, 0)


def dc_thresholds(parsed) -> dict:
    """{comparator: [threshold in mV of each state]} from the servo staircase, every state once and settled."""
    steps = parsed["dc"]
    if parsed["dc_end"] != STATES:
        raise BenchError(f"the staircase ended after {parsed['dc_end']} states, not {STATES}")
    missing = [state_code(state)[0] for state in range(STATES) if state not in steps]
    if missing:
        raise BenchError(f"the staircase lacks codes {', '.join(f'{code:+d}' for code in missing[:6])}"
                         f"{' and more' if len(missing) > 6 else ''}; it was cut short")
    found = {name: [None] * STATES for name in TARGETS_MV}
    for state, (*values, balance) in sorted(steps.items()):
        if not 0 <= balance <= SETTLED_V:
            raise BenchError(f"the servo had not settled at code {state_code(state)[0]:+d} "
                             f"({balance * 1e3:.3f} mV left between the master's outputs)")
        for name, value in zip(TARGETS_MV, values):
            found[name][state] = value
    return found


def by_code(states: list) -> dict:
    """{code: threshold} of a list over the states, with +0 as code 0."""
    return {state_code(state)[0]: value for state, value in enumerate(states) if state != STATES // 2 - 1}


def largest_step(thresholds: dict, pairs) -> tuple:
    """The largest threshold change between the given code pairs, with its pair."""
    missing = sorted({code for pair in pairs for code in pair if code not in thresholds})
    if missing:
        raise BenchError(f"no threshold at codes {', '.join(str(code) for code in missing)}")
    return max((abs(thresholds[second] - thresholds[first]), (first, second)) for first, second in pairs)


def trim_range(thresholds: dict) -> tuple:
    """The smaller of the two ranges from code 0 to the end codes, each counted in the direction in which the
    positive codes move the threshold; a sign that fails leaves one range negative."""
    for code in (0, 31, -31):
        if code not in thresholds:
            raise BenchError(f"no threshold at code {code}")
    direction = 1.0 if thresholds[31] >= thresholds[-31] else -1.0
    up = direction * (thresholds[31] - thresholds[0])
    down = direction * (thresholds[0] - thresholds[-31])
    return min(up, down), up, down


def clocked_thresholds(parsed) -> dict:
    """{comparator: {code: clocked threshold in mV}}, each the midpoint of the searches after a low and a high
    decision, replayed from the trials."""
    found = {name: {} for name in TARGETS_MV}
    for code in CLOCKED_CODES:
        if code not in parsed["bisect"]:
            raise BenchError(f"no clocked search at code {code}")
        span_v, steps = parsed["bisect"][code]
        for name in TARGETS_MV:
            if (code, name) not in parsed["centre"]:
                raise BenchError(f"no bracket centre for cmp_{name} at code {code}")
            centre = parsed["centre"][(code, name)]
            cycles = [cycle for cycle in parsed["cycles"] if cycle.code == code and cycle.comparator == name]
            trials = _follow(cycles, name, code)
            values = []
            for after in AFTER:
                search = [trial for trial in trials if trial.after == after]
                values.append(_bisect(search, centre, span_v * 1e3, steps, name, code))
            found[name][code] = sum(values) / 2
    return found


def _follow(cycles, name, code):
    """Check that every trial comes the cycle after a held preset of the decision it states."""
    for index, cycle in enumerate(cycles):
        if isinstance(cycle, Preset):
            if cycle.held_v * cycle.level <= 0 or abs(cycle.held_v) < HELD_V:
                raise BenchError(f"cmp_{name} did not hold the preset {cycle.level:+g} V at cycle {cycle.cycle} "
                                 f"(code {code}, {cycle.held_v:+.4f} V)")
            continue
        previous = cycles[index - 1] if index else None
        if not isinstance(previous, Preset) or previous.cycle != cycle.cycle - 1:
            raise BenchError(f"cmp_{name} trial at cycle {cycle.cycle} (code {code}) follows no preset")
        if cycle.after != AFTER[previous.held_v > 0]:
            raise BenchError(f"cmp_{name} trial at cycle {cycle.cycle} states a {cycle.after} previous decision, "
                             f"but cycle {previous.cycle} decided otherwise ({previous.held_v:+.4f} V)")
    return [cycle for cycle in cycles if isinstance(cycle, Trial)]


def _bisect(trials, centre_mv, span_mv, steps, name, code):
    """Replay one search about its centre with the comparator bench's bisection, naming the code on error."""
    try:
        return bisect(trials, centre_mv, span_mv, steps)
    except BenchError as error:
        raise BenchError(f"at code {code}: {error}") from None


def summarise(dc: dict, clocked: dict) -> dict:
    """Step and range of each comparator by each method, and the worst of them. dc holds a list over the
    states (-31 to -0, +0 to +31), clocked a dict over its codes."""
    values = {}
    steps, ranges = [], []
    for name in TARGETS_MV:
        states = dc[name]
        if len(states) != STATES or any(value is None for value in states):
            raise BenchError(f"cmp_{name} lacks DC thresholds at some codes")
        chain = [(state, state + 1) for state in range(STATES - 1)]
        step_dc, where = largest_step(dict(enumerate(states)), chain)
        step_clocked, _ = largest_step(clocked[name], CLOCKED_PAIRS)
        range_dc, up_dc, down_dc = trim_range(by_code(states))
        range_clocked, up_clocked, down_clocked = trim_range(clocked[name])
        values.update({
            f"step_dc_{name}_mv": step_dc, f"step_dc_{name}_at": state_code(where[1])[0],
            f"step_clocked_{name}_mv": step_clocked,
            f"range_dc_{name}_up_mv": up_dc, f"range_dc_{name}_down_mv": down_dc,
            f"range_clocked_{name}_up_mv": up_clocked, f"range_clocked_{name}_down_mv": down_clocked,
        })
        steps += [step_dc, step_clocked]
        ranges += [range_dc, range_clocked]
    values["step_mv"] = max(steps)
    values["range_mv"] = min(ranges)
    return values


def figures(parsed) -> dict:
    dc = dc_thresholds(parsed)

    # check the transient ran to its last cycle
    last = max((cycle.cycle for cycle in parsed["cycles"]), default=0)
    if parsed["end"] != last:
        raise BenchError(f"the end line counts {parsed['end']} cycles but the log's last cycle is {last}")
    values = summarise(dc, clocked_thresholds(parsed))

    # supply current of each cell at code 0
    for comparator in TARGETS_MV:
        if comparator not in parsed["supply"]:
            raise BenchError(f"no supply current for cmp_{comparator}")
        values[f"supply_{comparator}_ma"] = parsed["supply"][comparator] * 1e3

    values["vce_max_v"] = largest_vce(parsed["vce"], DEVICES, TARGETS_MV)
    return values


def main(argv=None) -> int:
    return run_post("trim bench", lambda text: figures(parse(text)), argv)


if __name__ == "__main__":
    raise SystemExit(main())
