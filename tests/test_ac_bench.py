# Summing-node ac bench post-processing tests

import math
import re

import pytest

from conftest import CASES, ROOT
from kumcml.benches.ac import LEVELS_MV, TAPS, THRESHOLDS_MV, BenchError, f3db, figures, main, parse

GRID = [1e7 * 10 ** (k / 20) for k in range(81)]


def single_pole(pole_hz, gain=0.99, grid=GRID):
    """|gain / (1 + j f / pole)| on the grid."""
    return [gain / abs(complex(1, f / pole_hz)) for f in grid]


def read_case(name):
    """(level mV, tap code, pole GHz) of each point of a case file, in the bench's order."""
    rows = []
    for line in (CASES / f"ac_{name}.txt").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            level, tap, pole = line.split()
            rows.append((float(level), int(tap), float(pole)))
    print(f"case {name}: {len(rows)} points, lowest pole {min(row[2] for row in rows)} GHz")
    return rows


def bench_log(rows, nodes=None, decisions=None, grid=GRID):
    """A log as the deck prints it, a single-pole response a point; each node at its level and each
    decision and XOR output at 0.3 V on the side its level calls for, unless given."""
    lines = ["Circuit: summing-node ac bench", "bench_grid_hz " + " ".join(f"{f:.6g}" for f in grid)]
    for index, (level, tap, pole) in enumerate(rows, 1):
        node = (nodes or {}).get(index, level)
        held = (decisions or {}).get(index) or [0.3 if level >= THRESHOLDS_MV[name] else -0.3 for name in THRESHOLDS_MV]
        lines.append(f"bench_point {index} level_mv {level:g} tap {tap}")
        lines.append(f"bench_dc {index} node_mv {node:.6g} drift_uv_ns 1.5 decision_v {held[0]} {held[1]} {held[2]} "
                     f"steer_v {held[0] * 0.99:.4g} {held[1] * 0.99:.4g} {held[2] * 0.99:.4g}")
        lines.append(f"bench_gain {index} " + " ".join(f"{m:.6g}" for m in single_pole(pole * 1e9, grid=grid)))
    lines.append(f"bench_end points {len(rows)}")
    return "\n".join(lines) + "\n"


def replace_word(text, start, position, word):
    """The log with the word at position of its first line that starts with start replaced."""
    lines = text.splitlines()
    index = next(k for k, line in enumerate(lines) if line.startswith(start))
    words = lines[index].split()
    words[position] = word
    lines[index] = " ".join(words)
    return "\n".join(lines) + "\n"


def without_point(text, index, count):
    """The log with point index's lines left out and the end line saying count points."""
    lines = [line for line in text.splitlines() if not re.match(rf"bench_(point|dc|gain) {index} ", line)]
    return "\n".join(lines).replace("bench_end points 10", f"bench_end points {count}") + "\n"


# f-3dB against the hand calculation

@pytest.mark.parametrize("pole_ghz", [0.5, 2.37, 5.0, 7.77, 31.6])
def test_single_pole_within_one_percent(pole_ghz):
    found = f3db(GRID, single_pole(pole_ghz * 1e9))
    print(f"pole {pole_ghz} GHz, f-3dB found {found / 1e9:.4f} GHz")
    assert found == pytest.approx(pole_ghz * 1e9, rel=0.01)


def test_gain_scale_does_not_move_f3db():
    assert f3db(GRID, single_pole(6e9, gain=0.97)) == pytest.approx(f3db(GRID, single_pole(6e9, gain=1.02)))


def test_two_poles_against_the_hand_calculation():
    # |H| = 1/sqrt((1 + x^2)(1 + x^2/4)) with x = f/p1 falls to 1/sqrt(2) at x^2 = (sqrt(41) - 5)/2
    p1 = 6e9
    gain = [1 / abs(complex(1, f / p1) * complex(1, f / (2 * p1))) for f in GRID]
    expected = p1 * math.sqrt((math.sqrt(41) - 5) / 2)
    print(f"two poles: expected {expected / 1e9:.4f} GHz")
    assert f3db(GRID, gain) == pytest.approx(expected, rel=0.01)


def test_peaking_is_measured_against_the_lowest_frequency():
    gain = [1.0] * 30 + [1.05] * 10 + single_pole(8e9)[40:]
    found = f3db(GRID, gain)
    print(f"after 0.4 dB of peaking: {found / 1e9:.3f} GHz")
    assert found is not None and 5e9 < found < 9e9


# the lowest of the ten

@pytest.mark.parametrize("case, level, tap", [("lowest_first", 0.0, 0), ("lowest_last", -66.7, 15)])
def test_lowest_point_in_both_orders(case, level, tap):
    lines, values = figures(parse(bench_log(read_case(case))))
    print("\n".join(lines))
    assert len(lines) == 10
    assert values["f3db_ghz"] == pytest.approx(5.61, rel=0.01)
    assert values["f3db_level_mv"] == level and values["f3db_tap"] == tap


@pytest.mark.parametrize("case, below", [("just_under", True), ("just_over", False)])
def test_lowest_just_either_side_of_five_gigahertz(case, below, tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(bench_log(read_case(case)))
    assert main([str(log)]) == 0
    out = capsys.readouterr().out
    value = float(re.search(r"^f3db_ghz = (\S+)$", out, flags=re.M)[1])
    print(f"{case}: f3db_ghz = {value}")
    assert (value < 5) == below
    assert "f3db_level_mv = 66.7" in out and "f3db_tap = 0" in out


def test_point_lines_print_no_figure():
    lines, _ = figures(parse(bench_log(read_case("lowest_first"))))
    assert all("=" not in line for line in lines)


# faults

def test_missing_point_fails():
    text = without_point(bench_log(read_case("lowest_first")), 7, 9)
    with pytest.raises(BenchError, match=r"no point at \+33.3 mV, tap 15"):
        figures(parse(text))


def test_missing_response_fails():
    text = "\n".join(line for line in bench_log(read_case("lowest_first")).splitlines()
                     if not line.startswith("bench_gain 4 ")) + "\n"
    with pytest.raises(BenchError, match=r"no response at \+66.7 mV, tap 0"):
        figures(parse(text))


def test_end_line_disagrees_fails():
    text = without_point(bench_log(read_case("lowest_first")), 7, 10)
    with pytest.raises(BenchError, match="end line counts 10 points but the log has 9"):
        figures(parse(text))


def test_repeated_state_fails():
    rows = read_case("lowest_first")
    rows[1] = (0.0, 0, 6.0)
    with pytest.raises(BenchError, match=r"two points at \+0.0 mV, tap 0"):
        figures(parse(bench_log(rows)))


@pytest.mark.parametrize("old, new", [
    ("bench_dc 3 node_mv -33.3", "bench_dc 3 node_mv -33.3.1"),
    ("bench_point 5 level_mv -66.7", "bench_point 5 level_mv -60"),
    ("bench_point 5 level_mv -66.7 tap 0", "bench_point 5 level_mv -66.7 tap 7"),
    ("bench_point 5 level_mv -66.7 tap 0", "bench_point 5 level_mv -66.7"),
    ("bench_dc 2 node_mv", "bench_dc 2 level_mv"),
    ("bench_end points 10", "bench_end points ten"),
    ("bench_gain 6 ", "bench_gain 6 0.99 "),
    ("bench_gain 6 ", "bench_gain 66 "),
])
def test_garbled_line_fails(old, new):
    text = bench_log(read_case("lowest_first"))
    assert old in text
    with pytest.raises(BenchError) as error:
        figures(parse(text.replace(old, new, 1)))
    print(error.value)


@pytest.mark.parametrize("start, position", [("bench_gain 3 ", 40), ("bench_grid_hz", 7), ("bench_dc 8 ", 9)])
def test_garbled_number_fails(start, position):
    text = replace_word(bench_log(read_case("lowest_first")), start, position, "0.9x9")
    with pytest.raises(BenchError, match="can't read '0.9x9' as a number"):
        parse(text)


def test_nan_fails():
    text = replace_word(bench_log(read_case("lowest_first")), "bench_gain 2 ", 30, "nan")
    with pytest.raises(BenchError, match="not finite"):
        parse(text)


def test_response_that_never_falls_3db_fails():
    rows = read_case("lowest_first")
    rows[2] = (-33.3, 0, 2000.0)
    print(f"a pole at 2 THz: {single_pole(2e12)[-1]:.3f} of the gain at 100 GHz")
    with pytest.raises(BenchError, match=r"at -33.3 mV, tap 0 never falls 3 dB"):
        figures(parse(bench_log(rows)))


@pytest.mark.parametrize("off_mv, fails", [(0.49, False), (-0.49, False), (0.51, True), (-0.51, True)])
def test_level_just_inside_and_past_half_a_millivolt(off_mv, fails):
    text = bench_log(read_case("lowest_first"), nodes={9: 66.7 + off_mv})
    if fails:
        with pytest.raises(BenchError, match=r"node sat at \+67.2\d* mV|node sat at \+66.1\d* mV"):
            figures(parse(text))
    else:
        figures(parse(text))


def test_decision_on_the_wrong_side_fails():
    text = bench_log(read_case("lowest_first"), decisions={4: [-0.3, 0.3, 0.3]})
    with pytest.raises(BenchError, match=r"cmp_hi held -0.300 V at \+66.7 mV, tap 0, where a high decision"):
        figures(parse(text))


@pytest.mark.parametrize("held, fails", [(0.11, False), (0.09, True)])
def test_decision_just_held(held, fails):
    text = bench_log(read_case("lowest_first"), decisions={1: [-0.3, held, 0.3]})
    if fails:
        with pytest.raises(BenchError, match="cmp_mid held"):
            figures(parse(text))
    else:
        figures(parse(text))


def test_xor_steering_against_its_decision_fails():
    text = bench_log(read_case("lowest_first")).replace("steer_v 0.297 0.297 0.297", "steer_v 0.297 -0.297 0.297", 1)
    with pytest.raises(BenchError, match="the XOR after cmp_mid steered"):
        figures(parse(text))


def test_sparse_grid_fails():
    grid = GRID[::2]
    with pytest.raises(BenchError, match="20th of a decade"):
        parse(bench_log(read_case("lowest_first"), grid=grid))


def test_fault_line_fails():
    lines = bench_log(read_case("lowest_first")).splitlines()
    lines.insert(12, "bench_fault no time points about the step of point 4")
    with pytest.raises(BenchError, match="the bench reports: no time points about the step of point 4"):
        parse("\n".join(lines) + "\n")


def test_line_after_end_fails():
    with pytest.raises(BenchError, match="after the end line"):
        parse(bench_log(read_case("lowest_first")) + "bench_point 11 level_mv 0 tap 0\n")


@pytest.mark.parametrize("keep", [0.1, 0.5, -1])
def test_truncated_log_fails(keep):
    lines = bench_log(read_case("lowest_first")).splitlines()
    cut = len(lines) - 1 if keep < 0 else int(len(lines) * keep)
    print("kept", cut, "of", len(lines), "lines")
    with pytest.raises(BenchError, match="no end line"):
        parse("\n".join(lines[:cut]) + "\n")


def test_empty_log_fails():
    with pytest.raises(BenchError, match="no frequency grid"):
        parse("ngspice stopped\n")


# command line

def test_main_fails_without_log(tmp_path, capsys):
    assert main([str(tmp_path / "run.log")]) == 1
    err = capsys.readouterr().err
    print(err)
    assert err.count("\n") == 1 and "no bench log" in err


def test_main_fails_on_garbled_log_with_one_line(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(replace_word(bench_log(read_case("lowest_first")), "bench_gain 5 ", 12, "0.9x9"))
    assert main([str(log)]) == 1
    captured = capsys.readouterr()
    assert captured.err.count("\n") == 1 and "f3db_ghz" not in captured.out


def test_main_reads_run_log_in_signoff_dir(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(bench_log(read_case("lowest_last")))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 0
    assert "f3db_level_mv = -66.7" in capsys.readouterr().out


# deck

def deck_text():
    return (ROOT / "benches" / "ac.sp").read_text()


def test_deck_prints_lines_the_parser_reads():
    fields = {"point": 6, "dc": 14, "end": 3}
    printed = re.findall(r"^\s*echo (bench_(\w+).*)$", deck_text(), flags=re.M)
    kinds = {kind for _, kind in printed}
    print("printed", sorted(kinds))
    assert kinds == {"grid_hz", "point", "dc", "gain", "fault", "end"}
    for line, kind in printed:
        if kind in fields:
            assert len(line.split()) == fields[kind], line


def test_deck_visits_the_posts_levels_and_taps():
    deck = deck_text()
    levels = re.search(r"^\s*foreach level (.+)$", deck, flags=re.M)[1].split()
    taps = re.search(r"^\s*foreach code (.+)$", deck, flags=re.M)[1].split()
    assert tuple(float(level) for level in levels) == LEVELS_MV
    assert tuple(int(tap) for tap in taps) == TAPS
    for name, threshold in THRESHOLDS_MV.items():
        assert re.search(rf"^let threshold_{name} = {threshold:g}$", deck, flags=re.M), name


def test_deck_grid_is_twenty_points_a_decade():
    assert "let grid = 1e7 * 10^(vector(81) / 20)" in deck_text()
