# Comparator bench post-processing tests

import math
import re

import pytest

from kumcml.benches.comparator import DEVICES, TARGETS_MV, BenchError, Preset, Trial, figures, follow, main, parse

SPAN_V, STEPS = 0.05, 12


def bench_log(thresholds, vce=None, span=SPAN_V, steps=STEPS, held=0.3, decided=0.28, centres=None):
    """A log as the deck prints it, for comparators whose thresholds (mV) are given per previous decision,
    each searched about its centre (mV; by default static thresholds a little off two of the targets)."""
    centres = centres or {"hi": 68.2, "mid": 0.0, "lo": -65.2}
    lines = ["Circuit: comparator threshold bench"] + [f"bench_centre {name} {centres[name]:.6g}" for name in TARGETS_MV]
    lines.append(f"bench_bisect span_v {span} steps {steps}")
    brackets = {(name, after): [centres[name] - span * 1e3, centres[name] + span * 1e3]
                for name in TARGETS_MV for after in ("low", "high")}
    cycle = 0
    for step in range(steps):
        for after, level in (("low", -0.25), ("high", 0.25)):
            cycle += 1
            for name in TARGETS_MV:
                lines.append(f"bench_preset {name} {cycle} {level} {held if level > 0 else -held}")
            cycle += 1
            for name in TARGETS_MV:
                low, high = brackets[(name, after)]
                value = (low + high) / 2
                decision = decided if value > thresholds[(name, after)] else -decided
                lines.append(f"bench_trial {name} {cycle} {after} {step} {value:.6g} {decision}")
                brackets[(name, after)] = [low, value] if decision > 0 else [value, high]
    for name in TARGETS_MV:
        for device in DEVICES:
            lines.append(f"bench_vce {name} {device} {(vce or {}).get((name, device), 1.05)}")
    lines.append(f"bench_end cycles {cycle}")
    return "\n".join(lines) + "\n"


def replace_line(text, start, words):
    """The log with its first line that starts with start given new words."""
    lines = text.splitlines()
    index = next(k for k, line in enumerate(lines) if line.startswith(start))
    lines[index] = " ".join(words(lines[index].split()))
    return "\n".join(lines) + "\n"


BASE = {("hi", "low"): 68.0, ("hi", "high"): 64.0, ("mid", "low"): 1.0, ("mid", "high"): -1.0,
        ("lo", "low"): -64.0, ("lo", "high"): -68.0}


# figures

def test_thresholds_and_midpoints():
    values = figures(parse(bench_log(BASE)))
    print(values)
    assert values["thr_hi_mv"] == pytest.approx(66.0, abs=0.03)
    assert values["thr_hi_after_low_mv"] == pytest.approx(68.0, abs=0.03)
    assert values["thr_mid_mv"] == pytest.approx(0.0, abs=0.03)
    assert values["thr_lo_mv"] == pytest.approx(-66.0, abs=0.03)
    assert values["hyst_hi_mv"] == pytest.approx(4.0, abs=0.05)
    assert values["threshold_error_mv"] == pytest.approx(2.7, abs=0.03)


@pytest.mark.parametrize("worst", [("hi", "low"), ("lo", "high"), ("mid", "high")])
def test_error_is_the_worst_of_six(worst):
    thresholds = dict(BASE)
    thresholds[worst] = TARGETS_MV[worst[0]] + 9.5
    values = figures(parse(bench_log(thresholds)))
    print(worst, values["threshold_error_mv"])
    assert values["threshold_error_mv"] == pytest.approx(9.5, abs=0.03)


def test_worst_in_both_orders():
    first = {**BASE, ("hi", "low"): 75.0, ("lo", "high"): -70.0}
    second = {**BASE, ("hi", "low"): 70.0, ("lo", "high"): -75.0}
    assert figures(parse(bench_log(first)))["threshold_error_mv"] == pytest.approx(8.3, abs=0.03)
    assert figures(parse(bench_log(second)))["threshold_error_mv"] == pytest.approx(8.3, abs=0.03)


def test_error_just_past_eleven_millivolts():
    inside = figures(parse(bench_log({**BASE, ("hi", "high"): 66.7 - 10.9})))["threshold_error_mv"]
    outside = figures(parse(bench_log({**BASE, ("hi", "high"): 66.7 - 11.1})))["threshold_error_mv"]
    print("error", inside, outside)
    assert inside < 11 < outside


def test_largest_vce_in_both_orders():
    one = figures(parse(bench_log(BASE, {("hi", "qcmb"): 1.49, ("lo", "qssa"): 1.51})))
    two = figures(parse(bench_log(BASE, {("hi", "qcmb"): 1.51, ("lo", "qssa"): 1.49})))
    assert one["vce_max_v"] == pytest.approx(1.51)
    assert two["vce_max_v"] == pytest.approx(1.51)


# bisection

def test_never_toggled_fails():
    with pytest.raises(BenchError, match="never toggled"):
        figures(parse(bench_log({**BASE, ("hi", "low"): 130.0})))


def test_trial_off_the_bracket_fails():
    text = bench_log(BASE).replace("bench_trial mid 4 high 0 0 ", "bench_trial mid 4 high 0 1 ")
    with pytest.raises(BenchError, match="midpoint"):
        figures(parse(text))


def test_trial_just_off_the_bracket():
    figures(parse(bench_log(BASE).replace("bench_trial mid 4 high 0 0 ", "bench_trial mid 4 high 0 0.0019 ")))
    with pytest.raises(BenchError, match="midpoint"):
        figures(parse(bench_log(BASE).replace("bench_trial mid 4 high 0 0 ", "bench_trial mid 4 high 0 0.0021 ")))


def test_no_decision_fails():
    text = replace_line(bench_log(BASE), "bench_trial hi 22 ", lambda words: words[:6] + ["0"])
    with pytest.raises(BenchError, match="no decision"):
        figures(parse(text))


@pytest.mark.parametrize("size, resolved", [(1.1e-6, True), (0.9e-6, False)])
def test_decision_just_resolved(size, resolved):
    def weaken(words):
        return words[:6] + [f"{math.copysign(size, float(words[6])):g}"]

    text = replace_line(bench_log(BASE), "bench_trial hi 22 ", weaken)
    if resolved:
        figures(parse(text))
    else:
        with pytest.raises(BenchError, match="no decision"):
            figures(parse(text))


def test_missing_trial_fails():
    text = "\n".join(line for line in bench_log(BASE).splitlines() if not line.startswith("bench_trial lo 32 "))
    with pytest.raises(BenchError, match="cycle 33 where cycle 32 was due"):
        figures(parse(text))


def test_missing_search_fails():
    text = "\n".join(line for line in bench_log(BASE).splitlines()
                     if not re.match(r"bench_(trial|preset) mid ", line)) + "\n"
    with pytest.raises(BenchError, match="no trials of cmp_mid"):
        figures(parse(text))


# presets and previous decisions

def test_preset_not_held_fails():
    with pytest.raises(BenchError, match="did not hold"):
        figures(parse(bench_log(BASE, held=0.05)))


def test_preset_on_the_wrong_side_fails():
    text = bench_log(BASE).replace("bench_preset lo 5 -0.25 -0.3", "bench_preset lo 5 -0.25 0.3")
    with pytest.raises(BenchError, match="did not hold the preset -0.25 V at cycle 5"):
        figures(parse(text))


def test_preset_held_just_inside():
    figures(parse(bench_log(BASE, held=0.101)))
    with pytest.raises(BenchError):
        figures(parse(bench_log(BASE, held=0.099)))


def test_stated_previous_decision_disagrees_fails():
    text = bench_log(BASE).replace("bench_trial hi 6 low ", "bench_trial hi 6 high ")
    with pytest.raises(BenchError, match="states a high previous decision, but cycle 5 decided low"):
        figures(parse(text))


def test_trial_without_preset_fails():
    with pytest.raises(BenchError, match="follows no preset"):
        follow([Trial("hi", 1, "low", 0, 66.7, 0.2)], "hi")
    cycles = [Preset("hi", 1, -0.25, -0.3), Trial("hi", 2, "low", 0, 66.7, -0.2), Trial("hi", 3, "low", 1, 51.7, 0.2)]
    with pytest.raises(BenchError, match="trial at cycle 3 follows no preset"):
        follow(cycles, "hi")


# unreadable logs

def test_missing_vce_fails():
    text = "\n".join(line for line in bench_log(BASE).splitlines() if line != "bench_vce mid qcsb 1.05") + "\n"
    with pytest.raises(BenchError, match="mid qcsb"):
        figures(parse(text))


@pytest.mark.parametrize("start, words", [
    ("bench_bisect", lambda words: words[:4]),
    ("bench_centre mid", lambda words: words[:2] + ["0,5"]),
    ("bench_centre mid", lambda words: words[:1] + ["top"] + words[2:]),
    ("bench_centre mid", lambda words: ["bench_centre", "hi", "1.5"]),
    ("bench_preset mid 3 ", lambda words: words[:2] + ["three"] + words[3:]),
    ("bench_preset mid 3 ", lambda words: words[:3] + ["0.2"] + words[4:]),
    ("bench_trial hi 2 ", lambda words: words[:4] + ["three"] + words[5:]),
    ("bench_trial hi 2 ", lambda words: words[:3] + ["either"] + words[4:]),
    ("bench_trial hi 2 ", lambda words: words[:6]),
    ("bench_trial hi 2 ", lambda words: words[:1] + ["top"] + words[2:]),
    ("bench_vce lo qsma", lambda words: words[:2] + ["qxx"] + words[3:]),
    ("bench_vce lo qsma", lambda words: words[:3] + ["1.0.5"]),
    ("bench_end", lambda words: ["bench_end", "cycles", "48.5"]),
    ("bench_end", lambda words: ["bench_finish", "cycles", "48"]),
])
def test_garbled_line_fails(start, words):
    text = replace_line(bench_log(BASE), start, words)
    with pytest.raises(BenchError) as error:
        figures(parse(text))
    print(error.value)


def test_fault_line_fails():
    print("the deck found no time points about a cycle's end")
    lines = bench_log(BASE).splitlines()
    lines.insert(len(lines) // 2, "bench_fault no time points about the end of cycle 7")
    with pytest.raises(BenchError, match="the bench reports: no time points about the end of cycle 7"):
        parse("\n".join(lines) + "\n")


def test_nan_fails():
    text = bench_log(BASE).replace("bench_vce hi qsma 1.05", "bench_vce hi qsma nan")
    with pytest.raises(BenchError, match="not finite"):
        parse(text)


@pytest.mark.parametrize("keep", [0.2, 0.5, 0.97, -1])
def test_truncated_log_fails(keep):
    lines = bench_log(BASE).splitlines()
    cut = len(lines) - 1 if keep < 0 else int(len(lines) * keep)
    text = "\n".join(lines[:cut]) + "\n"
    print("kept", cut, "of", len(lines), "lines")
    with pytest.raises(BenchError, match="no end line"):
        parse(text)


def test_truncated_within_a_number_fails():
    text = bench_log(BASE)
    text = text[:text.index("bench_end") - 2]
    print("log ends with", text.splitlines()[-1])
    with pytest.raises(BenchError, match="no end line"):
        parse(text)


def test_end_line_disagrees_fails():
    text = bench_log(BASE).replace(f"bench_end cycles {4 * STEPS}", f"bench_end cycles {4 * STEPS - 1}")
    with pytest.raises(BenchError, match="end line counts"):
        figures(parse(text))


def test_line_after_end_fails():
    with pytest.raises(BenchError, match="after the end line"):
        parse(bench_log(BASE) + "bench_vce hi qsma 1.2\n")


def test_empty_log_fails():
    with pytest.raises(BenchError, match="no bisection line"):
        parse("ngspice stopped\n")


# command line

def test_main_prints_figures(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(bench_log(BASE))
    assert main([str(log)]) == 0
    out = capsys.readouterr().out
    assert "threshold_error_mv = " in out and "vce_max_v = 1.05" in out


def test_main_fails_without_log(tmp_path, capsys):
    assert main([str(tmp_path / "run.log")]) == 1
    assert "no bench log" in capsys.readouterr().err


def test_main_fails_on_truncated_log(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(bench_log(BASE).split("bench_vce")[0])
    assert main([str(log)]) == 1
    assert "no end line" in capsys.readouterr().err


# deck

def deck_text():
    from conftest import ROOT

    return (ROOT / "benches" / "comparator.sp").read_text()


def test_deck_prints_lines_the_parser_reads():
    fields = {"centre": 3, "bisect": 5, "delay": 4, "preset": 5, "trial": 7, "vce": 4, "end": 3, "fault": 10}
    printed = re.findall(r"^\s*echo (bench_(\w+).*)$", deck_text(), flags=re.M)
    print("printed", [kind for _, kind in printed])
    assert {kind for _, kind in printed} == set(fields)
    for line, kind in printed:
        assert len(line.split()) == fields[kind], line


def test_deck_measures_every_npn_collector_emitter_pair():
    from kumcml.sizing.latch import LatchSpec, size_latch

    deck = deck_text()
    nets = {"cop_$c": "OUTP", "con_$c": "OUTN", "vdd": "VDD"}
    measured = set()
    for high, low in re.findall(r"let vce = vecmax\(v\(([^)]+)\) - v\(([^)]+)\)\)", deck):
        measured.add(tuple(nets.get(name, name.replace("x{$c}.", "").upper()) for name in (high, low)))
    print("measured pairs", sorted(measured))
    for value in (0.067, 0.0):
        cell, _ = size_latch(LatchSpec(0.3, 5e9, value), "test")
        for device in cell.devices:
            if device.model == "npn13G2" and not device.is_dummy:
                assert (device.pins["c"], device.pins["e"]) in measured, device.name


# the bracket about the servo's centre

def test_missing_centre_fails():
    print("a log without cmp_lo's bracket centre")
    text = "\n".join(line for line in bench_log(BASE).splitlines() if not line.startswith("bench_centre lo")) + "\n"
    with pytest.raises(BenchError, match="no bracket centre for cmp_lo"):
        parse(text)


@pytest.mark.parametrize("past, fails", [(-0.05, False), (0.01, True)])
def test_threshold_just_inside_and_just_past_the_bracket(past, fails):
    print(f"cmp_hi's threshold {past:+g} mV past the edge of its bracket")
    centres = {name: target for name, target in TARGETS_MV.items()}
    thresholds = dict(BASE)
    edge = centres["hi"] + SPAN_V * 1e3
    thresholds[("hi", "low")] = edge + past
    text = bench_log(thresholds, centres=centres)
    if fails:
        with pytest.raises(BenchError, match="never toggled"):
            figures(parse(text))
    else:
        assert figures(parse(text))["thr_hi_after_low_mv"] == pytest.approx(edge + past, abs=0.03)


def test_bracket_follows_the_centre_not_the_target():
    print("thresholds 40 mV from their targets, found about centres near them")
    thresholds = {key: value + 40.0 for key, value in BASE.items()}
    centres = {name: target + 39.0 for name, target in TARGETS_MV.items()}
    values = figures(parse(bench_log(thresholds, centres=centres)))
    assert values["thr_mid_mv"] == pytest.approx(40.0, abs=0.03)
    assert values["threshold_error_mv"] == pytest.approx(42.7, abs=0.03)


# clock to output

def _with_delays(text, delays):
    lines = text.splitlines()
    end = lines.pop()
    lines += [f"bench_delay {name} {3 + k} {value}" for name, values in delays.items() for k, value in enumerate(values)]
    return "\n".join(lines + [end]) + "\n"


def test_delay_is_the_mean_of_each_comparators():
    values = figures(parse(_with_delays(bench_log(BASE), {"hi": [20.0, 24.0], "mid": [18.5], "lo": [22.0, 21.0, 26.0]})))
    assert values["delay_hi_ps"] == pytest.approx(22.0)
    assert values["delay_mid_ps"] == pytest.approx(18.5)
    assert values["delay_lo_ps"] == pytest.approx(23.0)


def test_comparator_without_a_delay_prints_none():
    values = figures(parse(_with_delays(bench_log(BASE), {"hi": [20.0]})))
    assert "delay_hi_ps" in values and "delay_mid_ps" not in values


@pytest.mark.parametrize("delay, fails", [(199.9, False), (200.1, True), (0.1, False), (-0.1, True)])
def test_delay_just_inside_and_outside_the_cycle(delay, fails):
    text = _with_delays(bench_log(BASE), {"mid": [delay]})
    if fails:
        with pytest.raises(BenchError, match="outside the cycle"):
            parse(text)
    else:
        assert figures(parse(text))["delay_mid_ps"] == pytest.approx(delay)


@pytest.mark.parametrize("line", ["bench_delay top 3 20", "bench_delay hi x 20", "bench_delay hi 3 2O", "bench_delay hi 3"])
def test_garbled_delay_line_fails(line):
    text = bench_log(BASE).replace("bench_end", line + "\nbench_end")
    with pytest.raises(BenchError):
        parse(text)
