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
    # each side carries half the master's tail, twice the slave's 1 mA
    half = cell.predictions[name]["master_tail_ma"] * 1e-3 / 2
    assert half == pytest.approx(1e-3)
    small = hand_sensitivity(half / count_small, corner.temp, re_factor)
    large = hand_sensitivity(half / count_large, corner.temp, re_factor)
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
    print("120 mV over the master's 2 mA, 150 mV over 2 mA, 120 mV over 1 mA")
    assert master_resistance(LatchSpec(0.3, 5e9, 0.0)) == pytest.approx(60.0)
    assert master_resistance(LatchSpec(0.3, 5e9, 0.0, master_swing=0.15)) == pytest.approx(75.0)
    assert master_resistance(LatchSpec(0.3, 5e9, 0.0, master_tail=1e-3)) == pytest.approx(120.0)


def test_master_tail_is_drawn_at_its_own_current():
    cell, _ = size_latch(LatchSpec(0.3, 5e9, 0.067), "test")
    master, slave = cell.device("MTM"), cell.device("MTS")
    print(f"master tail {master.params['ng']:.0f} fingers, slave tail {slave.params['ng']:.0f}")
    assert master.params["ng"] == 2 * slave.params["ng"]
    assert master.params["w"] == pytest.approx(2 * slave.params["w"])


def test_unequal_pair_is_balanced_and_neutralised():
    cell, _ = size_latch(LatchSpec(0.3, 5e9, 0.067), "test")
    small = sum(device.name.startswith("QSMA") for device in cell.devices)
    large = sum(device.name.startswith("QSMB") for device in cell.devices)
    balance = [device for device in cell.devices if device.name.startswith("QBM")]
    assert len(balance) == large - small
    assert all(device.pins["c"] == "MN" and device.pins["b"] == device.pins["e"] == "VDD" for device in balance)
    neutral = {device.name: device.pins for device in cell.devices if device.name.startswith("QNS")}
    assert neutral["QNSA1"]["c"] == "OUTP" and neutral["QNSA1"]["b"] == "MP"
    assert neutral["QNSB1"]["c"] == "OUTN" and neutral["QNSB1"]["b"] == "MN"


# the small side's emitter resistance

def hand_rppd(w_um, l_um, sheet, temp_c):
    """Body with tc1 = 170 ppm/K and tc2 = 0.4 ppm/K^2, two heads of 35 ohm um / w with tc1rc = -950 ppm/K."""
    delta = temp_c - 27.0
    body = sheet * l_um / (w_um + 0.006) * (1 + 170e-6 * delta + 0.4e-6 * delta ** 2)
    heads = 2 * 35 / w_um * (1 - 950e-6 * delta)
    return body + heads


@pytest.mark.parametrize("name, sheet", [("typ", 260.0), ("slow", 286.0), ("fast", 234.0)])
def test_degeneration_resistance_by_hand(name, sheet):
    from kumcml.sizing.latch import degeneration_at
    cell, _ = size_latch(LatchSpec(0.3, 5e9, 0.0667, sense=(6, 24), degeneration=46.0), "test")
    resistors = [device for device in cell.devices if device.name.startswith("REM")]
    assert len(resistors) >= 2 and all(device.pins["2"] == "ESM" for device in resistors)
    w_um, l_um = resistors[0].params["w"] * 1e6, resistors[0].params["l"] * 1e6
    corner = pdk.CORNERS[name]
    by_hand = hand_rppd(w_um, l_um, sheet, corner.temp) / len(resistors)
    print(f"R_E at {name}: {by_hand:.2f} ohm by hand")
    assert cell.predictions[name]["degeneration_ohm"] == pytest.approx(by_hand, rel=1e-3)


@pytest.mark.parametrize("temp_c", [27.0, 85.0])
def test_degeneration_adds_half_tail_times_resistance(temp_c):
    print(f"R_E term at {temp_c} C: 0.5 mA x 50 ohm = 25 mV")
    corner = pdk.Corner("t", "tt", "typ", "typ", 2.5, temp_c)
    spec = LatchSpec(0.3, 5e9, 0.067, master_tail=1e-3)
    plain = threshold(spec, corner, (6, 24))
    degenerated = threshold(spec, corner, (6, 24), degeneration=50.0)
    assert degenerated["degeneration"] * 1e3 == pytest.approx(25.0, abs=1e-9)
    assert (degenerated["static"] - plain["static"]) * 1e3 == pytest.approx(25.0, abs=0.01)
    assert degenerated["ideal"] == plain["ideal"]


@pytest.mark.parametrize("temp_c", [27.0, 85.0])
def test_degeneration_lowers_track_gain_by_hand(temp_c):
    from kumcml.sizing.latch import track_gain
    corner = pdk.Corner("t", "tt", "typ", "typ", 2.5, temp_c)
    spec = LatchSpec(0.3, 5e9, 0.067, master_tail=1e-3)
    nvt = NF * (1 + TNF * (temp_c - 27)) * hand_vt(temp_c)
    re = RE1 * ((temp_c + 273.15) / 300.15) ** XRE
    load = 120.0 * (1 + 170e-6 * (temp_c - 27))
    # 2 R / (r_a + r_b), each side's r = nVT / (I/2) + r_e / n, side A with R_E
    by_hand = 2 * load / (2 * nvt / 0.5e-3 + re / 6 + re / 24 + 40.0)
    print(f"track gain at {temp_c} C with 40 ohm: {by_hand:.3f} by hand")
    assert track_gain(spec, corner, (6, 24), degeneration=40.0) == pytest.approx(by_hand, rel=2e-3)
    assert track_gain(spec, corner, (6, 24)) > by_hand


def test_degeneration_sits_on_the_small_side_of_either_sign():
    for value, small in ((0.067, "QSMA"), (-0.067, "QSMB")):
        cell, _ = size_latch(LatchSpec(0.3, 5e9, value, sense=(6, 24), degeneration=46.0), "test")
        emitters = {device.pins["e"] for device in cell.devices if device.name.startswith(small)}
        others = {device.pins["e"] for device in cell.devices
                  if device.name.startswith(("QSMA", "QSMB")) and not device.name.startswith(small)}
        print(f"threshold {value}: small side {small} on {emitters}, large side on {others}")
        assert emitters == {"ESM" + small[-1]} and others == {"ESM"}


def test_degenerated_part_counts_less_when_clocked():
    from kumcml.sizing.latch import CLOCKED_FACTOR, DEGENERATION_CLOCKED
    corner = pdk.CORNERS["typ"]
    found = threshold(LatchSpec(0.3, 5e9, 0.067, master_tail=1e-3), corner, (6, 24), degeneration=50.0)
    by_hand = (found["static"] - 0.025) * CLOCKED_FACTOR + 0.025 * DEGENERATION_CLOCKED
    print(f"clocked threshold with 50 ohm: {by_hand * 1e3:.2f} mV by hand")
    assert found["threshold"] == pytest.approx(by_hand, rel=1e-9)
    assert found["threshold"] < found["static"] - 0.025 * (1 - DEGENERATION_CLOCKED) + 1e-4


def test_refuses_degenerated_zero_comparator():
    with pytest.raises(SizingError):
        LatchSpec(0.3, 5e9, 0.0, degeneration=40.0)
    with pytest.raises(SizingError):
        LatchSpec(0.3, 5e9, 0.067, degeneration=-5.0)


@pytest.mark.parametrize("temp_c", [27.0, 85.0])
def test_regenerative_term_by_hand(temp_c):
    from kumcml.sizing.latch import first_cut_devices
    corner = pdk.Corner("t", "tt", "typ", "typ", 2.5, temp_c)
    spec = LatchSpec(0.3, 5e9, 0.0, regen=4)
    sizes = first_cut_devices(spec, (12, 12))
    # 4 instances a side share the master's 2 mA, so each carries 0.25 mA at balance; the pair's sigma reaches
    # the input undivided, times 1.1
    by_hand = math.sqrt(2 / 4) * hand_sensitivity(0.25e-3, temp_c) * 1.1
    found = offset_sigma(spec, corner, (12, 12), sizes)["regen"]
    print(f"regenerative term at {temp_c} C: {by_hand * 1e3:.3f} mV by hand, {found * 1e3:.3f} mV sized")
    assert found == pytest.approx(by_hand, rel=2e-3)


@pytest.mark.parametrize("temp_c", [27.0, 85.0])
def test_clocked_threshold_by_hand(temp_c):
    from kumcml.sizing.latch import CLOCKED_FACTOR
    corner = pdk.Corner("t", "tt", "typ", "typ", 2.5, temp_c)
    found = threshold(LatchSpec(0.3, 5e9, 0.067), corner, (4, 38))
    by_hand = NF * (1 + TNF * (temp_c - 27)) * hand_vt(temp_c) * math.log(38 / 4)
    print(f"nF VT ln 9.5 at {temp_c} C: {by_hand * 1e3:.2f} mV by hand; clocked {found['threshold'] * 1e3:.2f} mV")
    assert found["ideal"] == pytest.approx(by_hand, rel=2e-3)
    assert found["threshold"] == pytest.approx(found["static"] * CLOCKED_FACTOR, rel=1e-9)
    assert 0.9 < CLOCKED_FACTOR < 1.0


# trim DAC

@pytest.mark.parametrize("temp_c", [0.0, 27.0, 85.0])
def test_trim_shift_of_an_equal_pair_by_hand(temp_c):
    print(f"trim shift of an equal pair at {temp_c} C against 2 nF VT atanh(I_t / I_M) and its r_e share")
    from kumcml.sizing.latch import trim_shift
    corner = pdk.Corner("t", "tt", "typ", "typ", 2.5, temp_c)
    spec = LatchSpec(0.3, 5e9, 0.0)
    nvt = NF * (1 + TNF * (temp_c - 27)) * hand_vt(temp_c)
    re = RE1 * ((temp_c + 273.15) / 300.15) ** XRE
    for current in (29e-6, 0.45e-3, -0.87e-3):
        found = trim_shift(spec, corner, (12, 12), current)
        # each side of 12 instances moves by I_t / 2 / 12 through r_e; high injection, left out by hand, adds
        # about I_c / ikf (4 %) at 83 uA an instance
        by_hand = 2 * nvt * math.atanh(current / 2e-3) + current / 12 * re
        assert found == pytest.approx(by_hand, rel=0.05)


def test_trim_unit_meets_its_limits():
    print("trim unit: full scale under 45 % of the master tail, end step at slow under target")
    from kumcml.sizing.latch import TRIM_CODES, TRIM_FULL_SCALE, TRIM_STEP_TARGET
    for threshold_v, regen in ((0.067, 0), (0.0, 8)):
        cell, _ = size_latch(LatchSpec(0.3, 5e9, threshold_v, regen=regen), "test")
        slow = cell.predictions["slow"]
        assert slow["trim_full_scale_ma"] < TRIM_FULL_SCALE * slow["master_tail_ma"]
        assert slow["trim_full_scale_ma"] == pytest.approx(slow["trim_lsb_ua"] * TRIM_CODES / 1e3)
        assert max(slow["trim_step_end_up_mv"], slow["trim_step_end_down_mv"]) <= TRIM_STEP_TARGET * 1e3
        for corner in cell.predictions.values():
            assert min(corner["trim_range_up_mv"], corner["trim_range_down_mv"]) >= 20.0
            assert corner["trim_step_end_up_mv"] > corner["trim_step_centre_up_mv"]


def test_trim_unit_mirrors_the_tail_density():
    print("trim unit width at the master tail's width per ampere")
    cell, _ = size_latch(LatchSpec(0.3, 5e9, 0.067), "test")
    unit = cell.device("MTU0_1").params["w"]
    tail = cell.device("MTM").params["w"]
    assert unit / tail * 2e-3 == pytest.approx(cell.spec["trim_unit"], rel=1e-9)
    assert cell.spec["trim_unit"] == pytest.approx(29e-6, abs=0.5e-6)


def test_trim_range_under_the_row_is_refused(monkeypatch):
    print("a full scale too small for a 20 mV trim range is refused")
    # at 30 % of the master tail, 2 nF VT atanh(0.3) is about 14 mV at 0 C
    from kumcml.sizing import latch
    monkeypatch.setattr(latch, "TRIM_FULL_SCALE", 0.30)
    with pytest.raises(SizingError, match="trim reaches only"):
        size_latch(LatchSpec(0.3, 5e9, 0.0), "test")


def test_trim_dac_devices_and_sign():
    print("trim DAC: binary units, bit switches, sign pair on the master outputs")
    cell, _ = size_latch(LatchSpec(0.3, 5e9, 0.067), "test")
    for bit in range(5):
        units = [device for device in cell.devices if device.name.startswith(f"MTU{bit}_")]
        assert len(units) == 2 ** bit and all(device.pins["d"] == f"TRD{bit}" for device in units)
        assert cell.device(f"MTB{bit}").pins["g"] == f"TR{bit}"
    assert cell.device("QKP").pins == {"c": "MP", "b": "SGP", "e": "TRS", "bn": "VSS"}
    assert cell.device("QKN").pins == {"c": "MN", "b": "SGN", "e": "TRS", "bn": "VSS"}
    # TR5 low pulls SGN down through the inverter's output TRB, so the current comes from MP
    assert cell.device("MTSN").pins["g"] == "TRB" and cell.device("MTSP").pins["g"] == "TR5"
    assert cell.device("MTIN").pins["g"] == "TR5" and cell.device("MTIN").pins["d"] == "TRB"
    assert [port.name for port in cell.ports][7:13] == [f"TR{bit}" for bit in range(6)]
    group = next(group for group in cell.match_groups if group.name == "master_trim")
    assert len(group.sides[0]) == 16 and len(group.sides[1]) == 15
