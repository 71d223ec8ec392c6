# Trim bench post-processing tests

import math

import pytest

from kumcml.benches import trim
from kumcml.benches.comparator import BenchError

from conftest import CASES

TARGETS = trim.TARGETS_MV
NVT = 25.85  # nF VT at 27 C in mV, nF about 1


def _states(shape):
    """Thresholds over the 65 states from a function of the signed code (-0 and +0 both code 0)."""
    return [shape(trim.state_code(state)[0]) for state in range(trim.STATES)]


def _tanh_curve(code, scale=1.0, lean=0.0):
    # the shift of an injected current, 2 nF VT atanh(I_t / I_M), a little larger for positive codes
    x = 0.45 * code / 31
    return scale * 2 * NVT * math.atanh(x) * (1 + lean * (code > 0))


def _staircase(dc, balance=2e-5):
    """The servo staircase as the deck prints it, for given thresholds per comparator."""
    lines = [f"bench_dc {state} " + " ".join(f"{dc[name][state]:.6f}" for name in TARGETS) + f" {balance:g}"
             for state in range(trim.STATES)]
    return lines + [f"bench_dc_end states {trim.STATES}"]


def _clocked_log(thresholds, span0=0.008, steps0=7, span=0.008, steps=7, hysteresis=0.4, never=None):
    """A clocked search as the deck prints it, each comparator bisecting about the bench's centres."""
    lines, cycle = [], 0
    clocked0 = {}
    for code in trim.CLOCKED_CODES:
        width, count = (span0, steps0) if code == 0 else (span, steps)
        centres = {}
        for name in TARGETS:
            # the deck centres code 0 on its DC threshold and moves it by a share of the DC shift; here
            # code 0 is centred 2 mV off its threshold and moved by the shift itself
            centre = thresholds[name][0] / 1e3 + 0.002
            if code:
                centre = clocked0[name] + (thresholds[name][code] - thresholds[name][0]) / 1e3
            centres[name] = centre
            lines.append(f"bench_centre {code} {name} {centre * 1e3:.6g}")
        lines.append(f"bench_bisect {code} span_v {width:g} steps {count}")
        cycle += 2
        lines.append(f"bench_settled {code} {cycle}")
        brackets = {(side, name): [centres[name] - width, centres[name] + width] for side in "np" for name in TARGETS}
        for step in range(count):
            for side, level in (("n", -0.25), ("p", 0.25)):
                word = "high" if level > 0 else "low"
                cycle += 1
                for name in TARGETS:
                    lines.append(f"bench_preset {code} {name} {cycle} {level} {0.3 if level > 0 else -0.3}")
                cycle += 1
                for name in TARGETS:
                    low, high = brackets[(side, name)]
                    value = (low + high) / 2
                    # a decision after a high one needs a little less input
                    edge = thresholds[name][code] / 1e3 + (hysteresis / 2e3 if side == "n" else -hysteresis / 2e3)
                    decision = 0.3 if value > edge else -0.3
                    if never == (name, code):
                        decision = 0.3
                    lines.append(f"bench_trial {code} {name} {cycle} {word} {step} {value * 1e3:.9g} {decision}")
                    brackets[(side, name)] = [low, value] if decision > 0 else [value, high]
        if code == 0:
            for name in TARGETS:
                clocked0[name] = sum(sum(brackets[(side, name)]) / 2 for side in "np") / 2
    return lines, cycle


def _log(folder, dc, clocked, drop_vce=None, **options):
    lines = ["Circuit: offset-trim bench"] + _staircase(dc)
    lines += [f"bench_supply {name} 0.00299" for name in TARGETS]
    searched, cycles = _clocked_log(clocked, **options)
    lines += searched
    lines += [f"bench_vce {name} {device} {0.9 if device != 'qkp' else 1.05}" for name in TARGETS
              for device in trim.DEVICES if (name, device) != drop_vce]
    lines.append(f"bench_end cycles {cycles}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder / "run.log"


def _curves(lean=0.0, reverse="mid"):
    # the comparator named by reverse has its threshold falling with the code, as cmp_lo's did
    dc = {name: _states(lambda code, name=name: TARGETS[name] + (-1 if name == reverse else 1)
                        * _tanh_curve(code, lean=lean)) for name in TARGETS}
    clocked = {name: {code: TARGETS[name] + 0.9 * (-1 if name == reverse else 1) * _tanh_curve(code)
                      for code in trim.CLOCKED_CODES} for name in TARGETS}
    return dc, clocked


def test_whole_log_gives_every_figure(tmp_path):
    print("post-processing a written log of a tanh-shaped trim")
    dc, clocked = _curves(lean=0.02)
    values = trim.figures(trim.parse(_log(tmp_path, dc, clocked).read_text()))
    end = _tanh_curve(31, lean=0.02) - _tanh_curve(30, lean=0.02)
    assert values["step_mv"] == pytest.approx(end, abs=1e-6)
    assert values["step_dc_hi_at"] == 31 and values["step_dc_mid_at"] == 31
    assert values["range_mv"] == pytest.approx(0.9 * _tanh_curve(31), abs=0.1)
    assert values["vce_max_v"] == pytest.approx(1.05)
    assert values["supply_mid_ma"] == pytest.approx(2.99)


def test_largest_step_at_code_31_either_direction():
    print("largest step at code 31, rising and falling")
    rising = _states(lambda code: _tanh_curve(code, lean=0.05))
    falling = [-value for value in rising]
    chain = [(state, state + 1) for state in range(trim.STATES - 1)]
    for states in (rising, falling):
        step, where = trim.largest_step(dict(enumerate(states)), chain)
        assert trim.state_code(where[1])[0] == 31
        assert step == pytest.approx(_tanh_curve(31, lean=0.05) - _tanh_curve(30, lean=0.05))


def test_largest_step_at_code_minus_31():
    print("largest step at code -31")
    states = _states(lambda code: _tanh_curve(code, lean=-0.05))
    chain = [(state, state + 1) for state in range(trim.STATES - 1)]
    _, where = trim.largest_step(dict(enumerate(states)), chain)
    assert where == (0, 1)


@pytest.mark.parametrize("up, down", [(21.0, 25.0), (25.0, 21.0)])
def test_range_is_the_smaller_side(up, down):
    print(f"range with {up} mV up and {down} mV down")
    for direction in (1, -1):
        thresholds = {0: 5.0, 31: 5.0 + direction * up, -31: 5.0 - direction * down}
        assert trim.trim_range(thresholds)[0] == pytest.approx(21.0)


def test_range_of_a_dead_sign_is_negative():
    print("both signs move the threshold the same way")
    assert trim.trim_range({0: 0.0, 31: 20.0, -31: 19.0})[0] < 0


def test_truncated_staircase_fails():
    print("staircase cut short")
    dc, _ = _curves()
    lines = _staircase(dc)
    cut = "\n".join(lines[:40] + [lines[-1]])
    with pytest.raises(BenchError, match="lacks codes"):
        trim.dc_thresholds(trim.parse(cut + "\nbench_end cycles 0\n"))
    short = "\n".join(lines[:40] + ["bench_dc_end states 40", "bench_end cycles 0"])
    with pytest.raises(BenchError, match="ended after 40 states"):
        trim.dc_thresholds(trim.parse(short))


def test_garbled_staircase_fails():
    print("garbled staircase line")
    dc, _ = _curves()
    lines = _staircase(dc)
    lines[30] = lines[30].replace(".", ",", 1)
    with pytest.raises(BenchError, match="can't read"):
        trim.parse("\n".join(lines + ["bench_end cycles 0"]))


def test_fault_line_fails():
    print("the deck found no time points about a state's end")
    dc, _ = _curves()
    lines = _staircase(dc)
    lines.insert(20, "bench_fault no time points about the end of state 19")
    with pytest.raises(BenchError, match="the bench reports: no time points about the end of state 19"):
        trim.parse("\n".join(lines + ["bench_end cycles 0"]))


def test_unsettled_servo_fails():
    print("a servo that had not settled")
    dc, _ = _curves()
    lines = _staircase(dc)
    words = lines[12].split()
    lines[12] = " ".join(words[:-1] + ["0.0021"])
    with pytest.raises(BenchError, match="had not settled at code -19"):
        trim.dc_thresholds(trim.parse("\n".join(lines + ["bench_end cycles 0"])))


@pytest.mark.parametrize("left, settled", [("0.00051", False), ("0.00049", True)])
def test_settling_limit_is_half_a_millivolt(left, settled):
    print(f"a servo with {left} V left between the master's outputs")
    dc, _ = _curves()
    lines = _staircase(dc)
    words = lines[12].split()
    lines[12] = " ".join(words[:-1] + [left])
    parsed = trim.parse("\n".join(lines + ["bench_end cycles 0"]))
    if settled:
        trim.dc_thresholds(parsed)
    else:
        with pytest.raises(BenchError, match="had not settled at code -19"):
            trim.dc_thresholds(parsed)


def test_search_that_never_toggles_fails(tmp_path):
    print("a clocked search that never toggles")
    dc, clocked = _curves()
    log = _log(tmp_path, dc, clocked, never=("mid", 31))
    with pytest.raises(BenchError, match="at code 31: cmp_mid never toggled"):
        trim.figures(trim.parse(log.read_text()))


def test_missing_vce_and_missing_log_fail(tmp_path, capsys):
    print("a Vce line missing, then no log")
    dc, clocked = _curves()
    log = _log(tmp_path, dc, clocked, drop_vce=("mid", "qkp"))
    with pytest.raises(BenchError, match="mid qkp"):
        trim.figures(trim.parse(log.read_text()))
    assert trim.main([str(tmp_path / "nothing.log")]) == 1
    assert "no bench log" in capsys.readouterr().err


def test_cut_log_fails(tmp_path):
    print("a log without its end line")
    dc, clocked = _curves()
    text = _log(tmp_path, dc, clocked).read_text()
    with pytest.raises(BenchError, match="no end line"):
        trim.parse(text.replace("bench_end", "bench_en d").replace("bench_en d", ""))


def test_step_against_the_atanh_formula():
    print("DC step of the typ schematic run against 2 nF VT atanh(I_t / I_M)")
    # cmp_mid is an equal pair, so the shift is 2 nF VT atanh(I_t / I_M) with the emitter resistances'
    # share on top (a tenth to a fifth here); I_lsb 29 uA, I_M 2 mA as sized
    # the fixture's staircase holds cmp_hi, cmp_mid and cmp_lo; the bench now runs the first two, so the
    # cmp_lo column is left out here
    lines = []
    for line in (CASES / "trim_typ_staircase.txt").read_text().splitlines():
        words = line.split()
        lines.append(" ".join(words[:4] + words[5:]) if words[:1] == ["bench_dc"] else line)
    parsed = trim.parse("\n".join(lines) + "\nbench_end cycles 0\n")
    mid = trim.by_code(trim.dc_thresholds(parsed)["mid"])
    ratio = 29e-6 / 2e-3
    for low, high in ((0, 1), (15, 16), (30, 31), (-1, 0), (-31, -30)):
        hand = 2 * NVT * (math.atanh(high * ratio) - math.atanh(low * ratio))
        measured = mid[high] - mid[low]
        print(f"  codes {low} to {high}: {measured:.3f} mV simulated, {hand:.3f} mV by hand")
        assert measured == pytest.approx(hand, rel=0.3)
