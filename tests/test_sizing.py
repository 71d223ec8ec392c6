# Sizing against hand calculations

import math

import pytest

from kumcml import pdk
from kumcml.sizing import hbt
from kumcml.sizing.latch import LatchSpec, SizingError, load_resistance, offset_sigma, size_latch, threshold

# kit values typed from the npn13G2 model card: nf, tnf, re (Nx = 1 is 4 x 7.13 ohm), xre, ikf (Nx = 1)
NF, TNF, RE1, XRE, IKF1 = 1.018, 0.00015, 4 * 7.13, -0.42, 0.009 * 0.25
K_OVER_Q = 8.617333e-5


def hand_vt(temp_c):
    return K_OVER_Q * (temp_c + 273.15)


def hand_sensitivity(current, temp_c, re_factor=1.0):
    """0.1 x (nF VT + I_c r_e + high injection), all written out."""
    nvt = NF * (1 + TNF * (temp_c - 27)) * hand_vt(temp_c)
    re = RE1 * re_factor * ((temp_c + 273.15) / 300.15) ** XRE
    x = current / IKF1
    qb = (1 + math.sqrt(1 + 4 * x)) / 2
    return 0.1 * (nvt + current * re + nvt * x / (qb * math.sqrt(1 + 4 * x)))


@pytest.mark.parametrize("temp_c, expected_mv", [(0.0, 53.30), (27.0, 58.81), (85.0, 70.79)])
def test_ideal_threshold_is_nf_vt_ln_n(temp_c, expected_mv):
    print(f"nF VT ln N at {temp_c} C")
    corner = pdk.Corner("t", "tt", "typ", "typ", 2.5, temp_c)
    found = threshold(LatchSpec(0.3, 5e9, 0.067), corner, (3, 28))["ideal"]
    by_hand = NF * (1 + TNF * (temp_c - 27)) * hand_vt(temp_c) * math.log(28 / 3)
    assert found == pytest.approx(by_hand, rel=2e-3)
    assert found * 1e3 == pytest.approx(expected_mv, abs=0.05)


def test_vt_ln_n_at_room_temperature_by_number():
    # 25.865 mV x ln 9 = 56.83 mV, and nF = 1.018 makes it 57.86 mV
    corner = pdk.Corner("t", "tt", "typ", "typ", 2.5, 27.0)
    assert threshold(LatchSpec(0.3, 5e9, 0.067), corner, (3, 27))["ideal"] * 1e3 == pytest.approx(57.86, abs=0.05)


def test_load_is_swing_over_tail():
    assert load_resistance(LatchSpec(0.3, 5e9, 0.0, tail=1e-3)) == pytest.approx(300.0)
    assert load_resistance(LatchSpec(0.4, 5e9, 0.0, tail=2e-3)) == pytest.approx(200.0)


@pytest.mark.parametrize("temp_c, expected_mv", [(27.0, 3.567), (85.0, 4.097)])
def test_per_instance_sensitivity(temp_c, expected_mv):
    print(f"per-instance offset sensitivity at {temp_c} C, Nx = 1, 0.25 mA")
    model = pdk.npn_params(1, "typ", temp_c)
    found = 0.1 * hbt.area_sensitivity(0.25e-3, model, temp_c)["total"]
    assert found == pytest.approx(hand_sensitivity(0.25e-3, temp_c), rel=2e-3)
    assert found * 1e3 == pytest.approx(expected_mv, abs=0.01)


@pytest.mark.parametrize("name", ["typ", "slow"])
def test_sense_pair_sigma_matches_formula(name):
    corner = pdk.CORNERS[name]
    spec = LatchSpec(0.3, 5e9, 0.067)
    cell, _ = size_latch(spec, "test")
    re_factor = pdk.hbt_factors(corner.hbt)["vbic_re"]
    count_small, count_large = (int(cell.predictions[name][key]) for key in ("n_small", "n_large"))
    small = hand_sensitivity(0.5e-3 / count_small, corner.temp, re_factor)
    large = hand_sensitivity(0.5e-3 / count_large, corner.temp, re_factor)
    by_hand = math.sqrt(small ** 2 / count_small + large ** 2 / count_large)
    print(f"sense pair sigma at {name}, {count_small} against {count_large}: {by_hand * 1e3:.3f} mV by hand")
    assert cell.predictions[name]["sigma_sense_mv"] == pytest.approx(by_hand * 1e3, rel=0.002)
    assert cell.predictions[name]["sigma_mv"] > cell.predictions[name]["sigma_sense_mv"]


def test_sigma_grows_with_temperature():
    spec = LatchSpec(0.3, 5e9, 0.067)
    cell, _ = size_latch(spec, "test")
    assert cell.predictions["slow"]["sigma_mv"] > cell.predictions["typ"]["sigma_mv"]


def test_threshold_centred_within_row():
    cell, _ = size_latch(LatchSpec(0.3, 5e9, 0.0667), "test")
    errors = [prediction["threshold_error_mv"] for prediction in cell.predictions.values()]
    print("threshold errors", errors)
    assert max(abs(error) for error in errors) < 11
    assert min(errors) < 0 < max(errors)


def test_slow_threshold_is_highest():
    cell, _ = size_latch(LatchSpec(0.3, 5e9, 0.067), "test")
    values = {name: prediction["threshold_mv"] for name, prediction in cell.predictions.items()}
    assert max(values, key=values.get) == "slow"
    assert min(values, key=values.get) == "fast"


def test_negative_threshold_swaps_sides():
    cell, _ = size_latch(LatchSpec(0.3, 5e9, -0.067), "test")
    sense = next(group for group in cell.match_groups if group.name == "master_sense")
    assert len(sense.sides[0]) > len(sense.sides[1])
    assert cell.predictions["typ"]["threshold_mv"] < 0


@pytest.mark.parametrize("swing, threshold", [(0.0, 0.0), (-0.3, 0.0), (0.3, 0.3), (0.3, -0.31)])
def test_refuses_bad_figures(swing, threshold):
    with pytest.raises(SizingError):
        LatchSpec(swing, 5e9, threshold)


def test_every_matched_side_has_two_instances():
    for value in (0.067, 0.0):
        cell, _ = size_latch(LatchSpec(0.3, 5e9, value), "test")
        for group in cell.match_groups:
            assert all(len(side) >= 2 for side in group.sides), group.name
            assert len(group.dummies) >= 2, group.name


def test_operating_point_vce_under_rule():
    cell, listing = size_latch(LatchSpec(0.3, 5e9, 0.067), "test")
    for corner, rows in listing.items():
        npn = [device for device in cell.devices if device.model == "npn13G2" and not device.is_dummy]
        assert len(rows) == len(npn)
        assert max(vce for _, vce, _ in rows) < 1.3, corner


def test_master_swing_sets_master_load():
    from kumcml.sizing.latch import master_resistance
    assert master_resistance(LatchSpec(0.3, 5e9, 0.0)) == pytest.approx(120.0)
    assert master_resistance(LatchSpec(0.3, 5e9, 0.0, master_swing=0.15)) == pytest.approx(150.0)


def test_unequal_pair_is_balanced_and_neutralised():
    cell, _ = size_latch(LatchSpec(0.3, 5e9, 0.067), "test")
    small = sum(device.name.startswith("QSMA") for device in cell.devices)
    large = sum(device.name.startswith("QSMB") for device in cell.devices)
    balance = [device for device in cell.devices if device.name.startswith("QBM")]
    assert len(balance) == large - small
    assert all(device.pins["c"] == "MN" and device.pins["b"] == device.pins["e"] == "ESM" for device in balance)
    neutral = {device.name: device.pins for device in cell.devices if device.name.startswith("QNS")}
    assert neutral["QNSA1"]["c"] == "OUTP" and neutral["QNSA1"]["b"] == "MP"
    assert neutral["QNSB1"]["c"] == "OUTN" and neutral["QNSB1"]["b"] == "MN"
