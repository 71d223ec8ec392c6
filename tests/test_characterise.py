# npn13G2 characterisation tests: the committed tables against figures written elsewhere, the post-processing,
# the table reader of the sizing layer, and the command's bad input

import math
import os
import stat

import pytest

from kumcml import characterise, pdk
from kumcml.sizing import hbt, tables

from conftest import ROOT

DATA = ROOT / "data" / "characterisation"


def _table(corner):
    return characterise.read_table(DATA / f"npn13G2_{corner}.csv")


def _rows(corner, nx):
    return [entry for entry in _table(corner) if entry["nx"] == nx]


# the committed tables against figures that no one here wrote

def test_typ_peak_ft_of_nx4_against_the_process_specification():
    # SG13G2 process specification, section 3.1, npn13G2: fT at least 300 GHz, 350 GHz as its target. The figures
    # are those the issue quotes from that section; the PDF could not be read on this machine (no PDF reader).
    ft = max(entry["ft_hz"] for entry in _rows("typ", 4))
    print(f"peak fT of Nx = 4 at typ: {ft / 1e9:.1f} GHz (minimum 300, target 350)")
    assert ft >= 300e9
    assert ft == pytest.approx(350e9, rel=0.1)


def test_typ_beta_within_the_process_specification():
    # the same section: beta from 300 to 1200, here over the whole sweep of Nx = 4 up to its peak fT
    rows = _rows("typ", 4)
    peak = max(rows, key=lambda entry: entry["ft_hz"])
    betas = [entry["beta"] for entry in rows if entry["ic_a"] <= peak["ic_a"]]
    print(f"beta of Nx = 4 at typ, 10 uA to the peak fT: {min(betas):.0f} to {max(betas):.0f}")
    assert 300 <= min(betas) and max(betas) <= 1200


# A listed miss: the kit's model gives a gm 2.03 % below I_c / (nF VT) at 10 uA an emitter, for every Nx at
# typ, against the 2 %. The emitter resistance takes 1.1 %, the reverse Early effect (VER 5.3 V) about
# 0.6 % and high injection about 0.2 % (test_gm_at_low_current_with_the_model_terms below holds that split).
@pytest.mark.xfail(strict=False, reason="listed miss: gm is 2.03 % below I_c / (nF VT) at 10 uA, against 2 %")
@pytest.mark.parametrize("nx", [1, 4, 10])
def test_gm_at_low_current_is_ic_over_nf_vt(nx):
    # the kit's model card gives nF; the table's lowest current, 10 uA an emitter
    row = _rows("typ", nx)[0]
    model = pdk.npn_params(nx, "typ", 27.0)
    hand = row["ic_a"] / (hbt.emission(model, 27.0) * pdk.thermal_voltage(27.0))
    print(f"Nx = {nx} at {row['ic_a'] * 1e6:.1f} uA: gm {row['gm_s'] * 1e3:.4f} mS simulated, {hand * 1e3:.4f} mS by hand")
    assert row["gm_s"] == pytest.approx(hand, rel=0.02)


@pytest.mark.parametrize("nx", [1, 4, 10])
def test_gm_at_low_current_with_the_model_terms(nx):
    # I_c / (nF VT), divided by 1 + gm r_e and reduced by nF VT / (VER - Vbe) for the reverse Early effect
    row = _rows("typ", nx)[0]
    model = pdk.npn_params(nx, "typ", 27.0)
    nvt = hbt.emission(model, 27.0) * pdk.thermal_voltage(27.0)
    plain = row["ic_a"] / nvt
    hand = plain / (1 + plain * model["re"]) * (1 - nvt / (model["ver"] - row["vbe_v"]))
    print(f"Nx = {nx}: gm {row['gm_s'] * 1e3:.4f} mS simulated, {hand * 1e3:.4f} mS with r_e and VER, "
          f"{plain * 1e3:.4f} mS plain")
    assert row["gm_s"] == pytest.approx(hand, rel=0.005)
    assert row["gm_s"] < plain


def test_ft_against_gm_over_the_capacitances():
    # a second reading of the same point: fT = gm / (2 pi (Cbe + Cbc)) at low current, where the transit of
    # the collector space charge and the series resistances take little
    row = _rows("typ", 4)[6]
    second = row["gm_s"] / (2 * math.pi * (row["cbe_f"] + row["cbc_f"]))
    print(f"fT at {row['ic_a'] * 1e6:.0f} uA: {row['ft_hz'] / 1e9:.1f} GHz from h21, {second / 1e9:.1f} GHz from gm/C")
    assert row["ft_hz"] == pytest.approx(second, rel=0.1)


def test_cbc_against_the_model_card():
    # cjc + cjep + cbco at zero bias, a little above the table's value at 0.2 V reverse (Vce 1 V, Vbe about 0.8 V)
    row = _rows("typ", 4)[0]
    model = pdk.npn_params(4, "typ", 27.0)
    card = model["cjc"] + model["cjep"] + model["cbco"]
    print(f"Cbc of Nx = 4: {row['cbc_f'] * 1e15:.2f} fF in the table, {card * 1e15:.2f} fF at zero bias by the card")
    assert 0.75 * card <= row["cbc_f"] <= card


def test_vbe_against_the_sizing_equation():
    # the sizing's large-signal Vbe (saturation current, nF, high injection, r_e) at the middle of the sweep
    row = _rows("typ", 4)[12]
    model = pdk.npn_params(4, "typ", 27.0)
    hand = hbt.vbe(row["ic_a"], model, 27.0)
    print(f"Vbe at {row['ic_a'] * 1e3:.3f} mA: {row['vbe_v']:.4f} V simulated, {hand:.4f} V by the equation")
    assert row["vbe_v"] == pytest.approx(hand, abs=5e-3)


def test_every_corner_has_every_nx_and_point():
    for corner in pdk.CORNERS:
        table = _table(corner)
        assert sorted({entry["nx"] for entry in table}) == list(range(1, 11))
        assert len(table) == 10 * characterise.POINTS


# the post-processing of a log

def _point_lines(index, current, vbe=0.8, vce=1.0, ic=None, ib=None, ft=300e9, cbe=20e-15, cbc=7e-15, gm=0.1):
    """A point as the deck prints it, for a one-pole device."""
    ic = current if ic is None else ic
    ib = current / 500 if ib is None else ib
    lines = [f"char_dc {index} {current:g} {vbe} {vce} {ic:g} {ib:g}"]
    for k in range(characterise.FREQUENCIES):
        f = 1e8 * 10 ** (k / 4)
        omega = 2 * math.pi * f
        y11 = complex(gm / 500, omega * (cbe + cbc))
        y21 = complex(gm, -omega * cbc)
        y21 = y11 * (2 * math.pi * ft / (1j * omega)) if ft else y21
        lines.append(f"char_y1 {index} {f:.6g} {y11.real:.6g} {y11.imag:.6g} {y21.real:.6g} {y21.imag:.6g}")
    omega = 2 * math.pi * 1e9
    lines.append(f"char_y2 {index} 1e+09 0 {-omega * cbc:.6g}")
    return lines


def _log(points=2):
    lines = ["Circuit: npn13G2"]
    for index in range(points):
        lines += _point_lines(index, 1e-4 * (index + 1))
    lines.append(f"char_end points {points}")
    return "\n".join(lines) + "\n"


def test_a_written_log_gives_its_rows():
    points = characterise.parse(_log())
    row = characterise.row(4, points[1])
    print(row)
    assert row["ic_per_emitter_a"] == pytest.approx(0.5e-4)
    assert row["beta"] == pytest.approx(500)
    assert row["cbc_f"] == pytest.approx(7e-15, rel=1e-3)
    assert row["ft_hz"] == pytest.approx(300e9, rel=1e-3)
    assert row["f_h21_hz"] == pytest.approx(3.16228e10, rel=1e-4)


@pytest.mark.parametrize("reverse", [False, True])
def test_h21_frequency_is_the_one_nearest_ten_in_either_order(reverse):
    # two frequencies whose |h21| lie at 8 and 13: 8 is nearer 10 on a log scale (ratio 1.25 against 1.3)
    point = characterise.parse(_log(1))[0]
    y1 = []
    for f, y11, _ in point["y1"]:
        gain = 8.0 if f == 1e10 else 13.0 if f == pytest.approx(5.62341e9, rel=1e-5) else 1000.0
        y1.append((f, y11, y11 * gain))
    point["y1"] = list(reversed(y1)) if reverse else y1
    row = characterise.row(1, point)
    assert row["f_h21_hz"] == 1e10
    assert row["ft_hz"] == pytest.approx(8e10)


@pytest.mark.parametrize("scale, fails", [(1.0009, False), (1.0011, True), (0.9989, True)])
def test_collector_current_just_inside_and_past_its_tolerance(scale, fails):
    lines = _point_lines(0, 1e-4, ic=1e-4 * scale) + ["char_end points 1"]
    point = characterise.parse("\n".join(lines))[0]
    if fails:
        with pytest.raises(characterise.CharacteriseError, match="collector carried"):
            characterise.row(1, point)
    else:
        characterise.row(1, point)


@pytest.mark.parametrize("vce, fails", [(1.0009, False), (1.0011, True), (0.9989, True)])
def test_vce_just_inside_and_past_its_tolerance(vce, fails):
    lines = _point_lines(0, 1e-4, vce=vce) + ["char_end points 1"]
    point = characterise.parse("\n".join(lines))[0]
    if fails:
        with pytest.raises(characterise.CharacteriseError, match="Vce"):
            characterise.row(1, point)
    else:
        characterise.row(1, point)


@pytest.mark.parametrize("change", [
    lambda lines: lines[:-1],                                                   # cut before its end line
    lambda lines: [line for line in lines if not line.startswith("char_y2 1 ")],  # a point without y12
    lambda lines: [line for line in lines if not line.startswith("char_y1 0 1e+09")],  # a missing frequency
    lambda lines: [line.replace("char_dc 1 ", "char_dc 1 0,0002 ") for line in lines],  # an extra field
    lambda lines: [line.replace("char_y2 0 1e+09 0", "char_y2 0 1e+09 nan") for line in lines],
    lambda lines: [line.replace("char_end points 2", "char_end points 3") for line in lines],
    lambda lines: lines + ["char_dc 2 1e-4 0.8 1 1e-4 2e-7"],                   # a line after the end
    lambda lines: [line.replace("char_y1 1 ", "char_yy 1 ") for line in lines],
])
def test_garbled_or_cut_log_fails(change):
    lines = _log().splitlines()
    with pytest.raises(characterise.CharacteriseError):
        characterise.parse("\n".join(change(lines)) + "\n")


# the table reader of the sizing layer

def _write_table(folder, corner="typ", rows=None):
    rows = rows or [{"nx": 1, "ic_per_emitter_a": ic, "ic_a": ic, "vbe_v": 0.8, "vce_v": 1.0, "beta": 500,
                     "gm_s": ic / 0.026, "cbe_f": 1e-15 * (1 + k), "cbc_f": 2e-15, "ft_hz": 1e11 * (1 + k),
                     "f_h21_hz": 1e10} for k, ic in enumerate((1e-5, 1e-4, 1e-3))]
    path = folder / f"npn13G2_{corner}.csv"
    path.write_text(characterise.table_text(pdk.corner(corner), rows))
    return path


@pytest.fixture
def table_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("KUMCML_TABLES", str(tmp_path))
    tables._rows.cache_clear()
    yield tmp_path
    tables._rows.cache_clear()


def test_table_value_at_a_row_and_between_rows(table_folder):
    _write_table(table_folder)
    corner = pdk.corner("typ")
    assert tables.be_capacitance(1e-4, 1, corner) == pytest.approx(2e-15)
    # halfway in the logarithm of the current between 10 uA and 100 uA
    assert tables.be_capacitance(math.sqrt(1e-5 * 1e-4), 1, corner) == pytest.approx(1.5e-15)
    assert tables.transit(1e-3, 1, corner) == pytest.approx(1 / (2 * math.pi * 3e11))


@pytest.mark.parametrize("current", [0.99e-5, 1.01e-3])
def test_table_refuses_a_current_outside_it(table_folder, current):
    _write_table(table_folder)
    with pytest.raises(tables.TableError, match="outside"):
        tables.be_capacitance(current, 1, pdk.corner("typ"))


def test_peak_ft_is_the_greatest_in_either_order(table_folder):
    rows = [{"nx": 1, "ic_per_emitter_a": ic, "ic_a": ic, "vbe_v": 0.8, "vce_v": 1.0, "beta": 500, "gm_s": 0.01,
             "cbe_f": 1e-15, "cbc_f": 2e-15, "ft_hz": ft, "f_h21_hz": 1e10}
            for ic, ft in ((1e-5, 1e11), (1e-4, 3e11), (1e-3, 2e11))]
    for order in (rows, list(reversed(rows))):
        tables._rows.cache_clear()
        _write_table(table_folder, rows=order)
        assert tables.peak_ft(pdk.corner("typ"), 1) == (1e-4, 3e11)


def test_missing_or_garbled_table_fails(table_folder):
    with pytest.raises(tables.TableError, match="no table"):
        tables.be_capacitance(1e-4, 1, pdk.corner("slow"))
    path = _write_table(table_folder, "fast")
    path.write_text(path.read_text().replace("2e-15", "2e-15x", 1))
    with pytest.raises(tables.TableError, match="can't read"):
        tables.be_capacitance(1e-4, 1, pdk.corner("fast"))
    _write_table(table_folder, "typ")
    with pytest.raises(tables.TableError, match="no rows for Nx = 3"):
        tables.be_capacitance(1e-4, 3, pdk.corner("typ"))


# the command

def test_one_corner_and_emitter_count_repeat_the_committed_rows(run_kumcml, tmp_path):
    done = run_kumcml("characterise", "npn13G2", "--corners", "typ", "--nx", "4", "-o", str(tmp_path / "t"),
                      "--work", str(tmp_path / "runs"), "--jobs", "1")
    assert done.returncode == 0, done.stderr
    assert "Nx = 4 at typ done (1 of 1)" in done.stdout
    built = characterise.read_table(tmp_path / "t" / "npn13G2_typ.csv")
    assert built == _rows("typ", 4)
    assert (tmp_path / "t" / "npn13G2_typ.png").stat().st_size > 10000


@pytest.mark.parametrize("words, message", [
    (["npn99"], "only npn13G2"),
    (["npn13G2", "--kit", "nokit"], "unknown kit 'nokit'"),
    (["npn13G2", "--corners", "typ,hot"], "unknown corner 'hot'"),
    (["npn13G2", "--corners", "typ,typ"], "named twice"),
    (["npn13G2", "--corners", "typ,"], "--corners"),
    (["npn13G2", "--nx", "0"], "Nx from 1 to 10, not 0"),
    (["npn13G2", "--nx", "11"], "Nx from 1 to 10, not 11"),
    (["npn13G2", "--nx", "1-x"], "--nx"),
    (["npn13G2", "--nx", "4-2"], "backwards"),
    (["npn13G2", "--jobs", "0"], "at least 1"),
])
def test_bad_input_exits_2_and_writes_nothing(run_kumcml, tmp_path, words, message):
    out = tmp_path / "out"
    done = run_kumcml("characterise", *words, "-o", str(out), "--work", str(tmp_path / "runs"))
    print(done.stderr)
    assert done.returncode == 2
    assert message in done.stderr
    assert len(done.stderr.strip().splitlines()) == 1
    assert not out.exists() and not (tmp_path / "runs").exists()


def test_unset_pdk_root_exits_2_and_writes_nothing(run_kumcml, tmp_path):
    out = tmp_path / "out"
    done = run_kumcml("characterise", "npn13G2", "--corners", "typ", "-o", str(out), "--work", str(tmp_path / "r"),
                      env={"PDK_ROOT": None})
    assert done.returncode == 2
    assert "PDK_ROOT is not set" in done.stderr
    assert not out.exists() and not (tmp_path / "r").exists()


def _fake_ngspice(folder, body):
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return folder


@pytest.mark.parametrize("body, message", [
    ("echo 'Error: no such vector'; exit 0", "ngspice failed"),
    ("exit 1", "exit status 1"),
    ("echo 'char_dc 0 1e-05 0.7 1 1e-05 1e-08'; exit 0", "no end line"),
])
def test_a_failed_ngspice_run_is_an_error_and_writes_no_table(run_kumcml, tmp_path, body, message):
    fake = _fake_ngspice(tmp_path / "bin", body)
    out = tmp_path / "out"
    done = run_kumcml("characterise", "npn13G2", "--corners", "typ", "--nx", "1", "-o", str(out),
                      "--work", str(tmp_path / "runs"), env={"PATH": f"{fake}{os.pathsep}{os.environ['PATH']}"})
    print(done.stderr)
    assert done.returncode == 2
    assert message in done.stderr
    assert not list(out.glob("*.csv")) and not list(out.glob("*.png"))
