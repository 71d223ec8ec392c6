# Offset contributor study

import math

import pytest

from kumcml.benches import contributors, runner

NETLIST = """* two cells
.subckt cmp_thr INP INN CKP CKN OUTP OUTN VBN TR5 VDD VSS
X1 pn INP ep VSS npn13g2 nx=1
X2 pp INN ep VSS npn13g2 nx=1
X3 VDD pp VSS rppd l=2.6u w=4u b=0
X4 pp SGP trk VSS npn13g2 nx=1
X5 SGC SGN VSS rppd l=30u w=0.5u b=0
X5A VDD SGC VSS rppd l=6u w=0.5u b=0
X6 TRB TR5 VDD VDD sg13_hv_pmos w=2u l=0.5u
X7 trk TR0 TRD0 VSS sg13_hv_nmos w=2u l=0.5u
X8 mn pp esm VSS npn13g2 nx=1
X9 mp pn esm VSS npn13g2 nx=1
X10 mn mp erm VSS npn13g2 nx=1
X11 esm CKN tm VSS npn13g2 nx=1
X12 OUTP mp mp VSS npn13g2 nx=1
X13 OUTN mp ess VSS npn13g2 nx=1
X14 VSS VSS VSS VSS npn13g2 nx=1
X15 VDD mp VSS rppd l=1.58u w=2u b=0
X16 VDD OUTN VSS rppd l=4.36u w=2u b=0
X17 tm VBN VSS VSS sg13_hv_nmos w=8u l=1u
X18 ep VBN VSS VSS sg13_hv_nmos w=8u l=1u
C1 mp 0 1f
Rfloat0 net_0 0 1e15
.ends cmp_thr
"""

ROLES = {"X1": "pre_sense", "X2": "pre_sense", "X3": "pre_load", "X4": "trim", "X5": "trim", "X5A": "trim", "X6": "trim",
         "X7": "trim", "X8": "sense", "X9": "sense", "X10": "regen", "X11": "clock", "X12": "neutral", "X13": "slave",
         "X14": "dummy", "X15": "load", "X16": "slave", "X17": "tail", "X18": "tail"}


def test_every_device_gets_its_group():
    print("classifying a netlist with one device of every group")
    found = {name: role for _, _, name, role in contributors.classify(NETLIST)}
    assert found == ROLES


@pytest.mark.parametrize("line", ["X19 mn foo bar VSS npn13g2 nx=1", "X19 a b VSS rppd w=1u l=1u",
                                  "Q19 mn INP esm VSS qmodel", "X19 mn INP esm npn13g2", "+ nx=2",
                                  "X19 mn INP esm VSS npn13g2 nx=1"])
def test_unknown_or_garbled_device_fails(line):
    print(f"classifying a netlist with {line!r}")
    text = NETLIST.replace(".ends cmp_thr", f"{line}\n.ends cmp_thr")
    with pytest.raises(contributors.StudyError):
        contributors.classify(text)


def test_empty_netlist_fails():
    with pytest.raises(contributors.StudyError):
        contributors.classify("* nothing\n.end\n")


def test_mask_switches_off_every_other_group():
    print("masking every group but the regenerative pair")
    masked = contributors.mask(NETLIST.replace("X2 pp INN ep VSS npn13g2 nx=1", "X2 pp INN ep VSS npn13g2 nx=1 mm_ok=1"),
                               {"regen"})
    lines = {line.split()[0]: line for line in masked.splitlines() if line.startswith("X")}
    assert "mm_ok" not in lines["X10"]
    for name in ROLES:
        if name != "X10":
            assert lines[name].endswith(" mm_ok=0") and lines[name].count("mm_ok") == 1, lines[name]
    assert "C1 mp 0 1f" in masked and "Rfloat0 net_0 0 1e15" in masked


def test_bench_body_drops_title_and_includes():
    deck = "Title\n.include build/a.spice\n.param vdd=2.5\n.control\necho hi\n.endc\n.end\n"
    body = runner.bench_body(deck)
    assert "Title" not in body and ".include" not in body and ".endc" in body and not body.rstrip().endswith(".end")
    with pytest.raises(runner.RunError):
        runner.bench_body("Title\nV1 a 0 1\n.end\n")


def test_bench_body_writes_in_a_file_from_the_root(tmp_path):
    print("a deck that includes a subcircuit from the project's root, as the comparator bench does")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "part.spice").write_text(".subckt part a b\nR1 a b 1k\n.ends\n")
    deck = "Title\n.include build/a.spice\n.include $ROOT/benches/part.spice\n.control\necho hi\n.endc\n.end\n"
    body = runner.bench_body(deck, tmp_path)
    assert ".subckt part a b" in body and "R1 a b 1k" in body and ".include" not in body
    with pytest.raises(runner.RunError, match="missing"):
        runner.bench_body(deck.replace("part.spice", "gone.spice"), tmp_path)


def test_comparator_deck_body_holds_its_bisection():
    body = runner.bench_body((runner.ROOT / "benches" / "comparator.sp").read_text())
    assert ".subckt bisect" in body and ".func ramp" in body


def _samples(values):
    return [{"thr_hi_mv": value, "thr_mid_mv": 2 * value, "thr_lo_mv": -value} for value in values]


def test_sigma_is_the_sample_deviation():
    print("sigma of 1, 2, 3 mV is 1 mV")
    table = contributors.sigma_table({"all": _samples([1.0, 2.0, 3.0])})
    assert table["all"]["hi"] == pytest.approx(1.0)
    assert table["all"]["mid"] == pytest.approx(2.0)


def test_sigma_needs_two_finite_samples():
    with pytest.raises(contributors.StudyError):
        contributors.sigma_table({"all": _samples([1.0])})
    with pytest.raises(contributors.StudyError):
        contributors.sigma_table({"all": _samples([1.0, math.nan])})


@pytest.mark.parametrize("order", [("sense", "regen"), ("regen", "sense")])
def test_largest_share_in_either_order(order):
    print(f"groups given as {order}")
    values = {"sense": 2.0, "regen": 1.0}
    table = {"all": {name: 3.0 for name in contributors.COMPARATORS}}
    for group in order:
        table[group] = {name: values[group] for name in contributors.COMPARATORS}
    found = contributors.shares(table)
    assert found["hi"]["largest"] == "sense"
    assert found["hi"]["parts"]["sense"] == pytest.approx(4 / 9)
    assert found["hi"]["sum"] == pytest.approx(5 / 9)


def test_shares_need_the_whole_run():
    with pytest.raises(contributors.StudyError):
        contributors.shares({"sense": {name: 1.0 for name in contributors.COMPARATORS}})
    with pytest.raises(contributors.StudyError):
        contributors.shares({"all": {name: 0.0 for name in contributors.COMPARATORS}})


def test_bad_arguments_fail_before_running(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(NETLIST)
    assert contributors.main(["--cells", str(cells), "--groups", "nokit", "-o", str(tmp_path / "out")]) == 1
    assert contributors.main(["--cells", str(tmp_path / "missing.spice"), "-o", str(tmp_path / "out")]) == 1
    assert contributors.main(["--cells", str(cells), "--samples", "1", "-o", str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out").exists()


def test_joined_groups_keep_each_part(tmp_path):
    print("masking all but load+clock")
    masked = contributors.mask(NETLIST, {"load", "clock"})
    lines = {line.split()[0]: line for line in masked.splitlines() if line.startswith("X")}
    assert "mm_ok" not in lines["X11"] and "mm_ok" not in lines["X15"]
    assert lines["X1"].endswith("mm_ok=0")
    cells = tmp_path / "cells.spice"
    cells.write_text(NETLIST)
    assert contributors.main(["--cells", str(cells), "--groups", "load+nokit", "-o", str(tmp_path / "out")]) == 1


def test_main_prints_sigma_and_shares(tmp_path, monkeypatch, capsys):
    print("a study of two groups with the runs replaced by fixed figures")
    values = {"all": [1.0, 3.0], "regen": [1.0, 2.0], "sense": [2.0, 2.5]}

    def fake_run(folder, text, init):
        group, seed = folder.parent.name, int(folder.name.removeprefix("seed"))
        value = values[group][seed - 1]
        return {"thr_hi_mv": value, "thr_mid_mv": value, "thr_lo_mv": -value}

    monkeypatch.setattr(runner, "run_one", fake_run)
    cells = tmp_path / "cells.spice"
    cells.write_text(NETLIST)
    assert contributors.main(["--cells", str(cells), "--samples", "2", "--groups", "all,regen,sense", "--jobs", "1",
                              "-o", str(tmp_path / "out")]) == 0
    text = capsys.readouterr().out
    print(text)
    # sigma 1.414 for all, 0.707 for regen and 0.354 for sense: shares 25 % and 6 %
    assert "regen 25%" in text and "sense 6%" in text and "largest regen" in text
    assert (tmp_path / "out" / "sigma.csv").read_text().startswith("# written by python3 -m kumcml.benches.contributors")
