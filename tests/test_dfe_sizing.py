# DFE slice sizing tests

import math

import pytest

from kumcml import cells, pdk
from kumcml.sizing import dfe, tables
from kumcml.sizing import latch as latch_sizing
from kumcml.sizing.latch import SizingError

CORNERS = ("typ", "slow", "fast", "cold_low")


@pytest.fixture(scope="module")
def sized():
    print("sizing the slice with --sense 6:51")
    return dfe.size_dfe(dfe.DfeSpec(sense=(6, 51)), "test")


# summing node bandwidth

def test_rc_bandwidth_is_the_hand_calculation():
    # 50 ohm and 400 fF: 1 / (2 pi 50 400e-15) = 7.9577 GHz
    assert dfe.rc_bandwidth(50.0, 400e-15) == pytest.approx(7.9577e9, rel=1e-4)


def test_bandwidth_of_a_plain_node_is_one_over_two_pi_rc():
    # two equal sides of 45 ohm and 350 fF form one pole at 1 / (2 pi R C) = 10.105 GHz
    side = [(350e-15, 0.0, 0.0, 0.0)]
    found = dfe.bandwidth(45.0, dfe.side_admittances((side, side)))
    assert found == pytest.approx(1 / (2 * math.pi * 45.0 * 350e-15), rel=0.01)
    assert found == pytest.approx(10.105e9, rel=0.01)


def test_miller_capacitance_at_balance_is_cbc_times_one_plus_gain():
    # at low frequency each side of a balanced comparator shows Cbc (1 + A) and half its Cbe
    corner = pdk.CORNERS["cold_low"]
    cell, _ = latch_sizing.size_latch(latch_sizing.LatchSpec(swing=0.3, rate=5e9, threshold=67e-3, sense=(6, 51)), "t")
    comparator = dfe.comparator_from_cell("cmp_hi", cell)
    balance = comparator_balance(comparator, corner)
    on_p, on_n = dfe.comparator_load(comparator, corner, balance)
    omega = 2 * math.pi * 1e6
    gain = latch_sizing.pre_gain(comparator.spec, corner, comparator.wired, comparator.load)
    half = comparator.spec.pre_tail / 2
    for side, count in ((on_n, 51), (on_p, 6)):
        each = half / count
        hand = count * (tables.bc_capacitance(each, 1, corner) * (1 + gain) + tables.be_capacitance(each, 1, corner) / 2)
        found = dfe.admittance([side], omega).imag / omega
        print(f"{count} instances: {found * 1e15:.1f} fF against {hand * 1e15:.1f} fF by hand")
        assert found == pytest.approx(hand, rel=0.01)


def comparator_balance(comparator, corner):
    counts = tuple(sorted(comparator.wired))
    return latch_sizing.threshold(comparator.spec, corner, counts, comparator.load)["threshold"]


def test_miller_term_falls_away_from_balance():
    corner = pdk.CORNERS["typ"]
    cell, _ = latch_sizing.size_latch(latch_sizing.LatchSpec(swing=0.3, rate=5e9, threshold=67e-3, sense=(6, 51)), "t")
    comparator = dfe.comparator_from_cell("cmp_hi", cell)
    omega = 2 * math.pi * 6e9
    at_balance = dfe.admittance([dfe.comparator_load(comparator, corner, 66.7e-3)[1]], omega).imag
    at_zero = dfe.admittance([dfe.comparator_load(comparator, corner, 0.0)[1]], omega).imag
    assert at_balance > 1.5 * at_zero


def test_swapped_comparator_loads_the_other_side():
    corner = pdk.CORNERS["typ"]
    cell, _ = latch_sizing.size_latch(latch_sizing.LatchSpec(swing=0.3, rate=5e9, threshold=67e-3, sense=(6, 51)), "t")
    high = dfe.comparator_from_cell("cmp_hi", cell)
    low = dfe.comparator_from_cell("cmp_lo", cell, swapped=True)
    assert dfe.comparator_load(high, corner, 66.7e-3) == dfe.comparator_load(low, corner, -66.7e-3)[::-1]


def test_predicted_bandwidth_lies_near_the_rc_figure(sized):
    # the Miller conductance lowers the bandwidth below 1 / (2 pi R_S C_S) a little, never by half
    _, predictions, _, _ = sized
    for corner in CORNERS:
        rows = predictions[corner]
        hand = 1 / (2 * math.pi * rows["rs_ohm"] * rows["node_cap_ff"] * 1e-15) / 1e9
        assert rows["f3db_rc_ghz"] == pytest.approx(hand, rel=1e-6)
        assert 0.7 * hand < rows["f3db_ghz"] <= hand


def test_rs_gives_six_gigahertz_at_the_worst_corner(sized):
    _, predictions, _, _ = sized
    worst = min(predictions[corner]["f3db_ghz"] for corner in CORNERS)
    assert worst == pytest.approx(6.0, rel=0.02)


@pytest.mark.parametrize("order", ["lowest first", "lowest last"])
def test_lowest_point_is_picked_in_either_order(order):
    points = [({"f3db": 6.1e9}, 0.0, False), ({"f3db": 7.0e9}, 33.3e-3, True), ({"f3db": 5.2e9}, 66.7e-3, True)]
    points = sorted(points, key=lambda each: each[0]["f3db"], reverse=order == "lowest last")
    assert dfe.lowest(points)[1] == 66.7e-3


def test_lowest_of_nothing_fails():
    with pytest.raises(SizingError):
        dfe.lowest([])


# operating points

@pytest.mark.parametrize("order", ["largest first", "largest last"])
def test_largest_vce_is_picked_in_either_order(order):
    listing = [("summer.QSA1", 1.21, "input-"), ("xor.QL2", 1.30, "TAPSGN=1"), ("tap_unit.QTA", 0.76, "steer-")]
    listing = sorted(listing, key=lambda each: each[1], reverse=order == "largest first")
    assert dfe.largest_vce(listing)[0] == "xor.QL2"


def test_listing_covers_the_idle_xor_pair_and_the_summer_at_fast(sized):
    _, predictions, listings, _ = sized
    fast = {device: (vce, state) for device, vce, state in listings["fast"]}
    for device in ("summer.QSA1", "summer.QSB12", "xor.QL1", "xor.QL2", "xor.QU1", "tap_unit.QTA", "cmp_thr.QPB51"):
        assert device in fast

    # without the bleed the idle upper emitter floats and QL of that side sees about 1.4 V; with it, under 1.3 V
    for corner in CORNERS:
        assert predictions[corner]["vce_max_v"] < dfe.VCE_RULE
        assert predictions[corner]["vce_max_v"] == max(vce for _, vce, _ in listings[corner])


def test_idle_pair_emitter_sits_a_bleed_vbe_below_the_data():
    corner = pdk.CORNERS["fast"]
    sizes = dfe.xor_cell.XorDevices(upper_nx=1, lower_nx=1, load_count=2, load_w=2e-6, load_l=4e-6, tail_w=160e-6,
                                    tail_l=1e-6, tail_ng=20, bleed_w=3.2e-6, shift_w=0.5e-6, shift_side_l=2e-6,
                                    shift_source_w=32e-6)
    spec = latch_sizing.LatchSpec(swing=0.3, rate=5e9, threshold=0.0)
    for name, nets in dfe.xor_points(corner, sizes, spec):
        idle = "E2" if name.startswith("TAPSGN=0") else "E1"
        assert nets["VDD"] - nets[idle] == pytest.approx(0.7, abs=0.15)


# trim budget

def test_trim_need_adds_three_sigmas_of_both_offsets():
    # 8 mV of threshold error, 2.4 mV of comparator and 1.8 mV of summer sigma: 8 + 3 x 3.0 = 17 mV
    need, sigma = dfe.trim_need({"threshold_error_mv": -8.0, "sigma_mv": 2.4}, 1.8e-3)
    assert sigma == pytest.approx(3.0)
    assert need == pytest.approx(17.0)


@pytest.mark.parametrize("need, short", [(24.5, False), (24.7, True)])
def test_trim_shortfall_is_noted_just_past_the_range(need, short):
    rows = {"trim_need_thr_mv": need, "trim_have_thr_mv": 24.6, "trim_need_zero_mv": 7.0, "trim_have_zero_mv": 24.9}
    notes = dfe.trim_shortfalls("fast", rows)
    assert len(notes) == short
    if short:
        assert "cmp_thr trim reaches 24.6 mV" in notes[0]


def test_sized_slice_has_no_trim_shortfall(sized):
    assert sized[3] == []


# the sized cells

def test_summer_sigma_by_hand_at_slow():
    # 12 instances a side at 8.1 mA: each carries 0.3375 mA; sqrt(2 / 12) x 0.1 x (nF VT + I r_e + injection)
    corner = pdk.CORNERS["slow"]
    found = dfe.summer_sigma(corner, 8.1e-3, 12, 0.0, 0.0)["pair"]
    model = latch_sizing.hbt.params(1, corner)
    vt = pdk.thermal_voltage(85.0)
    per = 0.1 * (latch_sizing.hbt.emission(model, 85.0) * vt + 0.3375e-3 * latch_sizing.hbt.emitter_resistance(model, 85.0))
    assert found == pytest.approx(math.sqrt(2 / 12) * per, rel=0.08)


def test_summer_gain_is_one_at_typ(sized):
    _, predictions, _, _ = sized
    assert predictions["typ"]["summer_gain"] == pytest.approx(1.0, abs=0.01)


def test_tap_lsb_is_a_fifteenth_of_the_tap_at_half_isi(sized):
    found, predictions, _, _ = sized
    tap = found["tap_unit"]
    rows = predictions["typ"]
    assert rows["tap_code"] == 15
    # I_tap R_S is half the 33.3 mV half-step at the node, within the unit width's grid
    assert rows["tap_step_mv"] == pytest.approx(16.7, rel=0.01)
    assert tap.spec["lsb"] == pytest.approx(tap.spec["reference_current"] * tap.spec["unit_w"] / tap.spec["reference_w"])
    units = [device for device in tap.devices if device.name.startswith("MU") and not device.name.startswith("MUX")]
    assert len(units) == 31


@pytest.mark.parametrize("isi, code", [(0.0, 0), (0.5, 15), (1.0, 30)])
def test_tap_code_follows_the_isi(isi, code):
    found, predictions, _, _ = dfe.size_dfe(dfe.DfeSpec(isi=isi, sense=(6, 51)), "test")
    assert predictions["typ"]["tap_code"] == code


def test_summer_pair_is_separate_matched_instances(sized):
    found, _, _, _ = sized
    summer = found["summer"]
    pair = [group for group in summer.match_groups if group.name == "summer_pair"][0]
    assert len(pair.sides[0]) == len(pair.sides[1]) == summer.predictions["typ"]["summer_count"]
    assert len(pair.sides[0]) >= 4
    assert all(summer.device(name).params["Nx"] == 1 for name in pair.sides[0] + pair.sides[1])
    assert pair.dummies


def test_xor_has_a_bleed_on_each_upper_emitter(sized):
    found, _, _, _ = sized
    xor = found["xor"]
    assert xor.device("MB1").pins["d"] == "E1" and xor.device("MB2").pins["d"] == "E2"
    assert xor.device("MB1").params["w"] == pytest.approx(20e-6 * 16e-6 / 100e-6, rel=0.01)


def test_cells_name_no_ideal_element(sized):
    found, _, _, _ = sized
    for cell in found.values():
        assert {device.model for device in cell.devices} <= set(pdk.DEVICES)


@pytest.mark.parametrize("levels, taps, isi, words", [(3, 1, 0.5, "4 levels"), (4, 2, 0.5, "one direct tap"),
                                                      (4, 1, 1.01, "between 0 and 1"), (4, 1, -0.01, "between 0 and 1")])
def test_bad_spec_is_refused(levels, taps, isi, words):
    with pytest.raises(SizingError, match=words):
        dfe.DfeSpec(levels=levels, taps=taps, isi=isi)


def test_written_cells_read_back(run_kumcml, tmp_path):
    out = tmp_path / "dfe"
    done = run_kumcml("size", "dfe", "--levels", "4", "--taps", "1", "--isi", "0.5", "--sense", "6:51", "-o", str(out))
    print(done.stdout[-2000:])
    assert done.returncode == 0, done.stderr
    for name in ("cmp_thr", "cmp_zero", "summer", "xor", "tap_unit"):
        assert cells.read(out / name).name == name
    for label in ("R_S (ohm)", "f-3dB, worst level (GHz)", "C_S at 6 GHz", "tap code", "I_tap (uA)",
                  "trim needed", "slice current (mA)", "1.3 V design rule", "xor.QL1", "summer.QSA1"):
        assert label in done.stdout
    assert (out / "predictions.txt").read_text().startswith("# written by kumcml size dfe")


@pytest.mark.parametrize("words, says", [
    (["--levels", "3", "--taps", "1", "--isi", "0.5"], "4 levels"),
    (["--levels", "4", "--taps", "2", "--isi", "0.5"], "one direct tap"),
    (["--levels", "4", "--taps", "1", "--isi", "1.5"], "between 0 and 1"),
    (["--levels", "4", "--taps", "1", "--isi", "-0.1"], "between 0 and 1"),
    (["--levels", "four", "--taps", "1", "--isi", "0.5"], "--levels"),
    (["--levels", "4", "--taps", "1", "--isi", "0.5x"], "--isi"),
    (["--levels", "4", "--taps", "1", "--isi", ""], "--isi"),
    (["--levels", "4", "--taps", "1", "--isi", "0.5", "--kit", "nokit"], "nokit"),
    (["--levels", "4", "--taps", "1"], "--isi"),
])
def test_bad_input_gives_one_line_exit_2_and_no_file(run_kumcml, tmp_path, words, says):
    out = tmp_path / "dfe"
    done = run_kumcml("size", "dfe", *words, "-o", str(out))
    print(done.stderr)
    assert done.returncode == 2
    assert len(done.stderr.strip().splitlines()) == 1 and says in done.stderr
    assert not out.exists()
