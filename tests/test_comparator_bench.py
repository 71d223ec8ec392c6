# Comparator bench post-processing tests

import pytest

from kumcml.benches import comparator
from kumcml.benches.comparator import DEVICES, TARGETS_MV, BenchError, figures, main, parse

SPAN_V, STEPS = 0.05, 12


def bench_log(thresholds, vce=None, span=SPAN_V, steps=STEPS, held=0.3):
    """A log as the deck prints it, for comparators whose thresholds (mV) are given per preset."""
    lines = ["Circuit: comparator threshold bench", f"bench_bisect span_v {span} steps {steps}"]
    brackets = {}
    for preset in (-0.25, 0.25):
        for name, target in TARGETS_MV.items():
            brackets[name] = [target - span * 1e3, target + span * 1e3]
        for step in range(steps):
            for name in TARGETS_MV:
                lines.append(f"bench_preset {name} {preset} {held if preset > 0 else -held}")
            for name in TARGETS_MV:
                low, high = brackets[name]
                value = (low + high) / 2
                decision = 0.28 if value > thresholds[(name, preset)] else -0.28
                lines.append(f"bench_trial {name} {preset} {step} {value:.6g} {decision}")
                brackets[name] = [low, value] if decision > 0 else [value, high]
    for name in TARGETS_MV:
        for device in DEVICES:
            lines.append(f"bench_vce {name} {device} {(vce or {}).get((name, device), 1.05)}")
    return "\n".join(lines) + "\n"


BASE = {("hi", -0.25): 68.0, ("hi", 0.25): 64.0, ("mid", -0.25): 1.0, ("mid", 0.25): -1.0,
        ("lo", -0.25): -64.0, ("lo", 0.25): -68.0}


def test_thresholds_and_midpoints():
    values = figures(parse(bench_log(BASE)))
    print(values)
    assert values["thr_hi_mv"] == pytest.approx(66.0, abs=0.03)
    assert values["thr_mid_mv"] == pytest.approx(0.0, abs=0.03)
    assert values["thr_lo_mv"] == pytest.approx(-66.0, abs=0.03)
    assert values["hyst_hi_mv"] == pytest.approx(4.0, abs=0.05)
    assert values["threshold_error_mv"] == pytest.approx(2.7, abs=0.03)


@pytest.mark.parametrize("worst", [("hi", -0.25), ("lo", 0.25), ("mid", 0.25)])
def test_error_is_the_worst_of_six(worst):
    thresholds = dict(BASE)
    thresholds[worst] = TARGETS_MV[worst[0]] + 9.5
    values = figures(parse(bench_log(thresholds)))
    assert values["threshold_error_mv"] == pytest.approx(9.5, abs=0.03)


def test_worst_in_both_orders():
    first = {**BASE, ("hi", -0.25): 75.0, ("lo", 0.25): -70.0}
    second = {**BASE, ("hi", -0.25): 70.0, ("lo", 0.25): -75.0}
    assert figures(parse(bench_log(first)))["threshold_error_mv"] == pytest.approx(8.3, abs=0.03)
    assert figures(parse(bench_log(second)))["threshold_error_mv"] == pytest.approx(8.3, abs=0.03)


def test_error_just_past_eleven_millivolts():
    inside = figures(parse(bench_log({**BASE, ("hi", 0.25): 66.7 - 10.9})))["threshold_error_mv"]
    outside = figures(parse(bench_log({**BASE, ("hi", 0.25): 66.7 - 11.1})))["threshold_error_mv"]
    assert inside < 11 < outside


def test_largest_vce_in_both_orders():
    one = figures(parse(bench_log(BASE, {("hi", "qcmb"): 1.49, ("lo", "qssa"): 1.51})))
    two = figures(parse(bench_log(BASE, {("hi", "qcmb"): 1.51, ("lo", "qssa"): 1.49})))
    assert one["vce_max_v"] == pytest.approx(1.51)
    assert two["vce_max_v"] == pytest.approx(1.51)


def test_never_toggled_fails():
    with pytest.raises(BenchError, match="never toggled"):
        figures(parse(bench_log({**BASE, ("hi", -0.25): 130.0})))


def test_preset_not_held_fails():
    with pytest.raises(BenchError, match="did not hold"):
        figures(parse(bench_log(BASE, held=0.05)))


def test_preset_held_just_inside():
    figures(parse(bench_log(BASE, held=0.101)))
    with pytest.raises(BenchError):
        figures(parse(bench_log(BASE, held=0.099)))


def test_missing_vce_fails():
    text = "\n".join(line for line in bench_log(BASE).splitlines() if line != "bench_vce mid qcsb 1.05")
    with pytest.raises(BenchError, match="mid qcsb"):
        figures(parse(text))


def test_missing_trial_fails():
    text = "\n".join(line for line in bench_log(BASE).splitlines() if not line.startswith("bench_trial lo 0.25 7 "))
    with pytest.raises(BenchError, match="expected trials"):
        figures(parse(text))


def test_garbled_trial_fails():
    text = bench_log(BASE).replace("bench_trial hi -0.25 3 ", "bench_trial hi -0.25 three ", 1)
    with pytest.raises(BenchError):
        parse(text)


def test_nan_fails():
    text = bench_log(BASE).replace("bench_vce hi qsma 1.05", "bench_vce hi qsma nan")
    with pytest.raises(BenchError, match="not finite"):
        parse(text)


def test_trial_off_the_bracket_fails():
    text = bench_log(BASE).replace("bench_trial mid 0.25 0 0 ", "bench_trial mid 0.25 0 1 ")
    with pytest.raises(BenchError, match="midpoint"):
        figures(parse(text))


def test_no_decision_fails():
    lines = bench_log(BASE).splitlines()
    index = next(k for k, line in enumerate(lines) if line.startswith("bench_trial hi -0.25 5 "))
    lines[index] = " ".join(lines[index].split()[:5] + ["0"])
    with pytest.raises(BenchError, match="no decision"):
        figures(parse("\n".join(lines)))


def test_empty_log_fails():
    with pytest.raises(BenchError, match="no bisection line"):
        parse("ngspice stopped\n")


def test_main_prints_figures(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(bench_log(BASE))
    assert main([str(log)]) == 0
    out = capsys.readouterr().out
    assert "threshold_error_mv = " in out and "vce_max_v = 1.05" in out


def test_main_fails_without_log(tmp_path, capsys):
    assert main([str(tmp_path / "run.log")]) == 1
    assert "no bench log" in capsys.readouterr().err


def test_deck_measures_every_npn_collector_emitter_pair():
    import re

    from conftest import ROOT
    from kumcml.sizing.latch import LatchSpec, size_latch

    deck = (ROOT / "benches" / "comparator.sp").read_text()
    nets = {"cop_$c": "OUTP", "con_$c": "OUTN"}
    measured = set()
    for high, low in re.findall(r"let vce = vecmax\(v\(([^)]+)\) - v\(([^)]+)\)\)", deck):
        measured.add(tuple(nets.get(name, name.replace("x{$c}.", "").upper()) for name in (high, low)))
    print("measured pairs", sorted(measured))
    for value in (0.067, 0.0):
        cell, _ = size_latch(LatchSpec(0.3, 5e9, value), "test")
        for device in cell.devices:
            if device.model == "npn13G2" and not device.is_dummy:
                assert (device.pins["c"], device.pins["e"]) in measured, device.name
