# Tap bench post-processing tests

import re

import pytest

from conftest import CASES, ROOT
from kumcml.benches.tap import BenchError, figures, main, parse, read_spec, shifts

SPEC = read_spec(CASES / "tap_unit.cell.json")
# every case log holds R_S = 44.7 ohm, and the spec gives I_lsb = 100 uA * 3.98 / 16 = 24.875 uA
RS, LSB = 44.7, 24.875e-6


def case(name):
    return (CASES / name).read_text()


def with_error(text, key, error):
    """The log with one point moved so that its shift is (1 + error) times the equation's."""
    rows, _, _ = shifts(parse(text), SPEC)
    row = next(row for row in rows if (row.unit, row.sign, row.decision, row.code) == key)
    reference = parse(text)["points"][(*key[:3], 0)]
    start = f"bench_point {' '.join(str(word) for word in key)} "
    lines = [f"{start}{reference + row.expected_v * (1 + error):.10g}" if line.startswith(start) else line
             for line in text.splitlines()]
    return "\n".join(lines) + "\n"


def without(text, start):
    return "\n".join(line for line in text.splitlines() if not line.startswith(start)) + "\n"


def replace_line(text, start, words):
    lines = text.splitlines()
    index = next(k for k, line in enumerate(lines) if line.startswith(start))
    lines[index] = " ".join(words(lines[index].split()))
    return "\n".join(lines) + "\n"


# the DAC's equation

def test_ideal_log_meets_the_equation():
    values = figures(parse(case("tap_ideal.txt")), SPEC)
    print(values)
    assert values["weight_error_pct"] < 1e-6
    assert values["rs_ohm"] == pytest.approx(RS, rel=1e-9)
    assert values["lsb_mv"] == pytest.approx(LSB * RS * 1e3, rel=1e-9)


def test_hand_calculation_of_one_shift():
    # TAPSGN at VDD (s = -1), DP high (d = +1), code 8: -(-1)(+1) 8 x 24.875 uA x 44.7 ohm = +8.8953 mV
    rows, rs, lsb = shifts(parse(case("tap_ideal.txt")), SPEC)
    row = next(row for row in rows if (row.unit, row.sign, row.decision, row.code) == (2, "vdd", "high", 8))
    print("expected", row.expected_v, "measured", row.measured_v)
    assert lsb == pytest.approx(24.875e-6, rel=1e-12)
    assert row.expected_v == pytest.approx(8.8953e-3, rel=1e-9)
    assert row.measured_v == pytest.approx(8.8953e-3, rel=1e-7)


def test_every_bit_sign_and_decision_is_held():
    rows, _, _ = shifts(parse(case("tap_ideal.txt")), SPEC)
    print(len(rows), "shifts")
    assert len(rows) == 72
    assert {(row.unit, row.sign, row.decision, row.code) for row in rows} == {
        (unit, sign, decision, code) for unit in (1, 2, 3) for sign in ("0", "vdd") for decision in ("high", "low")
        for code in (1, 2, 4, 8, 16, 31)}


def test_shift_is_taken_from_its_own_code_zero():
    print("each unit, sign and decision has its own code 0 reference in the case log")
    text = replace_line(case("tap_ideal.txt"), "bench_point 3 vdd low 0 ", lambda words: words[:5] + ["0.0005"])
    rows, _, _ = shifts(parse(text), SPEC)
    moved = {row.code for row in rows if abs(row.error) > 1e-6}
    assert moved == {1, 2, 4, 8, 16, 31}
    assert all(abs(row.error) < 1e-6 for row in rows if (row.unit, row.sign, row.decision) != (3, "vdd", "low"))


@pytest.mark.parametrize("error, past", [(0.1001, True), (0.0999, False), (-0.1001, True), (-0.0999, False)])
def test_error_just_past_and_just_under_ten_percent(error, past):
    text = with_error(case("tap_ideal.txt"), (2, "vdd", "low", 8), error)
    value = figures(parse(text), SPEC)["weight_error_pct"]
    print(f"error {error:+.4f}: weight_error_pct {value:.4f}")
    assert value == pytest.approx(abs(error) * 100, abs=1e-4)
    assert (value > 10) == past


@pytest.mark.parametrize("first, last", [(0.08, 0.06), (0.06, 0.08)])
def test_worst_in_both_orders(first, last):
    text = with_error(case("tap_ideal.txt"), (1, "0", "high", 1), first)
    text = with_error(text, (3, "vdd", "low", 31), -last)
    value = figures(parse(text), SPEC)["weight_error_pct"]
    print(f"first {first}, last {last}: {value:.4f}")
    assert value == pytest.approx(8.0, abs=1e-4)


def test_extracted_log_at_typ():
    print("the bench lines of signoff's run on the extracted cells at typ")
    rows, rs, lsb = shifts(parse(case("tap_typ.txt")), SPEC)
    values = figures(parse(case("tap_typ.txt")), SPEC)
    print(values)
    assert values["weight_error_pct"] == pytest.approx(5.15459, abs=1e-4)
    assert values["rs_ohm"] == pytest.approx(44.4952, abs=1e-3)
    assert values["lsb_mv"] == pytest.approx(1.10682, abs=1e-4)
    assert all(0.05 < row.error < 0.052 for row in rows)


# faults of the tap unit

def test_top_bit_at_half_weight():
    print("TAP4 switches 8 units instead of 16")
    value = figures(parse(case("tap_tap4_half.txt")), SPEC)["weight_error_pct"]
    assert value == pytest.approx(50.0, abs=1e-4)
    assert value > 10


def test_sign_that_works_in_one_state_only():
    print("TAPSGN at VDD leaves the decision uninverted")
    value = figures(parse(case("tap_sign_one_state.txt")), SPEC)["weight_error_pct"]
    assert value == pytest.approx(200.0, abs=1e-4)
    assert value > 10


# unreadable logs

def test_missing_point_fails():
    text = without(case("tap_ideal.txt"), "bench_point 2 vdd high 16 ")
    with pytest.raises(BenchError, match="no point at unit 2, TAPSGN vdd, DP high, code 16"):
        figures(parse(text), SPEC)
    recounted = text.replace("bench_end points 84", "bench_end points 83")
    with pytest.raises(BenchError, match="no point at unit 2, TAPSGN vdd, DP high, code 16"):
        figures(parse(recounted), SPEC)


def test_missing_code_zero_fails():
    text = without(case("tap_ideal.txt"), "bench_point 1 0 low 0 ").replace("points 84", "points 83")
    with pytest.raises(BenchError, match="no code 0 reference at unit 1, TAPSGN 0, DP low"):
        figures(parse(text), SPEC)


@pytest.mark.parametrize("start, words", [
    ("bench_point 1 0 high 4 ", lambda words: words[:5] + ["-0.0044476O"]),
    ("bench_point 1 0 high 4 ", lambda words: words[:5] + ["nan"]),
    ("bench_point 1 0 high 4 ", lambda words: words[:5]),
    ("bench_point 1 0 high 4 ", lambda words: words[:4] + ["4.5"] + words[5:]),
    ("bench_point 1 0 high 4 ", lambda words: words[:4] + ["3"] + words[5:]),
    ("bench_point 1 0 high 4 ", lambda words: words[:1] + ["4"] + words[2:]),
    ("bench_point 1 0 high 4 ", lambda words: words[:2] + ["2.5"] + words[3:]),
    ("bench_point 1 0 high 4 ", lambda words: words[:3] + ["up"] + words[4:]),
    ("bench_point 1 0 high 4 ", lambda words: words[:1] + ["1", "0", "high", "8"] + words[5:]),
    ("bench_rs 0.0002", lambda words: words[:2] + ["-0,00893985"]),
    ("bench_rs 0.0002", lambda words: ["bench_rs", "-0.0002", words[2]]),
    ("bench_rs 0.0002", lambda words: ["bench_rs", "0", words[2]]),
    ("bench_end", lambda words: ["bench_end", "points", "84.5"]),
    ("bench_end", lambda words: ["bench_finish", "points", "84"]),
])
def test_garbled_line_fails(start, words):
    text = replace_line(case("tap_ideal.txt"), start, words)
    with pytest.raises(BenchError) as error:
        figures(parse(text), SPEC)
    print(error.value)


def test_missing_rs_step_fails():
    with pytest.raises(BenchError, match="one test current"):
        figures(parse(without(case("tap_ideal.txt"), "bench_rs 0.0002")), SPEC)
    with pytest.raises(BenchError, match="no R_S lines"):
        parse(without(case("tap_ideal.txt"), "bench_rs"))


@pytest.mark.parametrize("step", ["1.5e-07", "0.0001", "0.00893985"])
def test_rs_not_positive_fails(step):
    print("SUMP - SUMN after the R_S step", step)
    text = replace_line(case("tap_ideal.txt"), "bench_rs 0.0002", lambda words: words[:2] + [step])
    with pytest.raises(BenchError, match="not positive"):
        figures(parse(text), SPEC)


def test_fault_line_fails():
    lines = case("tap_ideal.txt").splitlines()
    lines.insert(20, "bench_fault a unit other than unit 2 is not at code 0 at point 18")
    with pytest.raises(BenchError, match="the bench reports: a unit other than unit 2"):
        parse("\n".join(lines) + "\n")


@pytest.mark.parametrize("keep", [0.1, 0.5, -1])
def test_truncated_log_fails(keep):
    lines = case("tap_ideal.txt").splitlines()
    cut = len(lines) - 1 if keep < 0 else int(len(lines) * keep)
    print("kept", cut, "of", len(lines), "lines")
    with pytest.raises(BenchError, match="no end line"):
        parse("\n".join(lines[:cut]) + "\n")


def test_end_line_disagrees_fails():
    text = case("tap_ideal.txt").replace("bench_end points 84", "bench_end points 85")
    with pytest.raises(BenchError, match="end line counts 85"):
        figures(parse(text), SPEC)


def test_line_after_end_fails():
    with pytest.raises(BenchError, match="after the end line"):
        parse(case("tap_ideal.txt") + "bench_point 1 0 high 1 -0.001\n")


def test_repeated_point_fails():
    text = case("tap_ideal.txt").replace("bench_end", "bench_point 1 0 high 1 -0.001\nbench_end")
    with pytest.raises(BenchError, match="out of place"):
        parse(text)


def test_empty_log_fails():
    with pytest.raises(BenchError, match="no R_S lines"):
        parse("ngspice stopped\n")


# the tap unit's description

def test_missing_description_fails(tmp_path):
    with pytest.raises(BenchError, match="no tap unit description"):
        read_spec(tmp_path / "cell.json")


@pytest.mark.parametrize("body", ['{"spec": {"unit_w": 3.98e-6, "reference_w": 1.6e-5}}',
                                  '{"spec": {"unit_w": 3.98e-6, "reference_w": 0, "reference_current": 1e-4}}',
                                  '{"spec": {"unit_w": "wide", "reference_w": 1.6e-5, "reference_current": 1e-4}}',
                                  '{"spec": '])
def test_garbled_description_fails(tmp_path, body):
    path = tmp_path / "cell.json"
    path.write_text(body)
    with pytest.raises(BenchError) as error:
        read_spec(path)
    print(error.value)


# command line

def test_main_prints_points_and_figures(capsys):
    assert main([str(CASES / "tap_ideal.txt"), str(CASES / "tap_unit.cell.json")]) == 0
    out = capsys.readouterr().out
    figures_printed = re.findall(r"(?m)^(\w+) = (\S+)$", out)
    print(figures_printed)
    assert [name for name, _ in figures_printed] == ["weight_error_pct", "rs_ohm", "lsb_mv"]
    assert len(re.findall(r"(?m)^unit \d ", out)) == 72
    assert "worst point: " in out


def test_main_fails_without_log(tmp_path, capsys):
    assert main([str(tmp_path / "run.log"), str(CASES / "tap_unit.cell.json")]) == 1
    err = capsys.readouterr().err
    print(err)
    assert err.count("\n") == 1 and "no bench log" in err


def test_main_fails_on_garbled_log(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(case("tap_ideal.txt").replace("-0.0011219125", "-0.00112l9125"))
    assert main([str(log), str(CASES / "tap_unit.cell.json")]) == 1
    err = capsys.readouterr().err
    print(err)
    assert err.count("\n") == 1 and "can't read" in err


def test_main_fails_without_description(tmp_path, capsys):
    assert main([str(CASES / "tap_ideal.txt"), str(tmp_path / "cell.json")]) == 1
    assert "no tap unit description" in capsys.readouterr().err


# deck

def deck_text():
    return (ROOT / "benches" / "tap.sp").read_text()


def test_deck_prints_lines_the_parser_reads():
    fields = {"rs": 3, "point": 6, "end": 3, "fault": None}
    printed = re.findall(r"^\s*echo (bench_(\w+).*)$", deck_text(), flags=re.M)
    print("printed", [kind for _, kind in printed])
    assert {kind for _, kind in printed} == set(fields)
    for line, kind in printed:
        if fields[kind] is not None:
            assert len(line.split()) == fields[kind], line


def test_deck_reference_is_the_sized_one():
    from kumcml.sizing import dfe

    deck = deck_text()
    current = re.search(r"(?m)^IREF vdd vbn dc (\S+)$", deck)
    reference = re.search(r"(?m)^XMREF vbn vbn 0 0 sg13_hv_nmos w=(\S+)u l=(\S+)u ng=(\d+) m=1$", deck)
    print(current and current[0], reference and reference[0])
    assert current and current[1] == f"{dfe.REFERENCE_CURRENT * 1e6:g}u"
    assert reference and float(reference[1]) * 1e-6 == pytest.approx(dfe.mirror_width(dfe.REFERENCE_CURRENT))
    assert float(reference[2]) == 1 and int(reference[3]) == 2


def test_deck_instantiates_the_slice_without_comparators():
    deck = deck_text()
    instances = re.findall(r"(?m)^X\w+ .* (summer|xor|tap_unit|cmp_thr|cmp_zero)$", deck)
    print(instances)
    assert sorted(instances) == ["summer", "tap_unit", "tap_unit", "tap_unit", "xor", "xor", "xor"]
    for unit in (1, 2, 3):
        assert re.search(rf"(?m)^XXOR{unit} dp{unit} dn{unit} xp{unit} xn{unit} tapsgn vbn vdd 0 xor$", deck)
        taps = " ".join(f"tap{unit}_{bit}" for bit in range(5))
        assert re.search(rf"(?m)^XTAP{unit} xp{unit} xn{unit} sump sumn {taps} vbn 0 tap_unit$", deck)
