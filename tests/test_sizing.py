# Sizing against hand calculations

import math

import pytest

from kumcml import pdk
from kumcml.sizing import hbt, latch, tables
from kumcml.sizing.latch import LatchSpec, SizingError, load_resistance, offset_sigma, size_latch, threshold

# kit values typed from the npn13G2 model card: nf, tnf, re (Nx = 1 is 4 x 7.13 ohm), xre, ikf (Nx = 1)
NF, TNF, RE1, XRE, IKF1 = 1.018, 0.00015, 4 * 7.13, -0.42, 0.009 * 0.25
K_OVER_Q = 8.617333e-5

# rsh_rppd of cornerRES.lib at each resistor corner, ohm a square
SHEET = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}

# the hand checks' corners: typ at 27 C and slow at 85 C
HAND_CORNERS = ["typ", "slow"]


def hand_vt(temp_c):
    return K_OVER_Q * (temp_c + 273.15)


def hand_sensitivity(current, temp_c, re_factor=1.0):
    """0.1 x (nF VT + I_c r_e + high injection), all written out."""
    nvt = NF * (1 + TNF * (temp_c - 27)) * hand_vt(temp_c)
    re = RE1 * re_factor * ((temp_c + 273.15) / 300.15) ** XRE
    x = current / IKF1
    qb = (1 + math.sqrt(1 + 4 * x)) / 2
    return 0.1 * (nvt + current * re + nvt * x / (qb * math.sqrt(1 + 4 * x)))


# model-card figures at a corner

def card(corner):
    return pdk.npn_params(1, corner.hbt, corner.temp)


def hand_nvt(model, temp_c):
    return model["nf"] * (1 + model["tnf"] * (temp_c - 27)) * hand_vt(temp_c)


def hand_re(model, temp_c):
    return model["re"] * ((temp_c + 273.15) / 300.15) ** model["xre"]


def hand_qb(current, model):
    return (1 + math.sqrt(1 + 4 * current / model["ikf"])) / 2


def hand_injection(current, model):
    """What high injection adds to nF VT / I, as a share of it: d ln qb / d ln I."""
    x = current / model["ikf"]
    return x / (hand_qb(current, model) * math.sqrt(1 + 4 * x))


def hand_side(current, count, model, temp_c, injection=False):
    """One side of a pair, count instances sharing current: (nF VT / (I / count) + r_e) / count."""
    each = current / count
    extra = hand_injection(each, model) if injection else 0.0
    return (hand_nvt(model, temp_c) / each * (1 + extra) + hand_re(model, temp_c)) / count


def hand_resistance(typ_ohm, corner):
    """An rppd drawn for typ at a corner: the sheet ratio and tc1 = 170 ppm/K."""
    return typ_ohm * SHEET[corner.res] / SHEET["typ"] * (1 + 170e-6 * (corner.temp - 27))


def hand_gain(current, counts, load, corner, injection=False):
    """2 R / (r_a + r_b) at balance."""
    model = card(corner)
    half = current / 2
    series = sum(hand_side(half, count, model, corner.temp, injection) for count in counts)
    return 2 * hand_resistance(load, corner) / series


@pytest.fixture(scope="module")
def cmp_thr():
    cell, _ = size_latch(LatchSpec(0.3, 5e9, 0.067), "test")
    return cell


def sized_counts(cell):
    return tuple(int(cell.predictions["typ"][key]) for key in ("n_small", "n_large"))


@pytest.mark.parametrize("temp_c, expected_mv", [(0.0, 53.30), (27.0, 58.81), (85.0, 70.79)])
def test_ideal_threshold_is_nf_vt_ln_n(temp_c, expected_mv):
    print(f"nF VT ln N at {temp_c} C")
    corner = pdk.Corner("t", "tt", "typ", "typ", 2.5, temp_c)
    found = threshold(LatchSpec(0.3, 5e9, 0.067), corner, (3, 28), 110.0)["ideal"]
    by_hand = NF * (1 + TNF * (temp_c - 27)) * hand_vt(temp_c) * math.log(28 / 3)
    assert found == pytest.approx(by_hand, rel=2e-3)
    assert found * 1e3 == pytest.approx(expected_mv, abs=0.05)


def test_vt_ln_n_at_room_temperature_by_number():
    # 25.865 mV x ln 9 = 56.83 mV, and nF = 1.018 makes it 57.86 mV
    corner = pdk.Corner("t", "tt", "typ", "typ", 2.5, 27.0)
    assert threshold(LatchSpec(0.3, 5e9, 0.067), corner, (3, 27), 110.0)["ideal"] * 1e3 == pytest.approx(57.86, abs=0.05)


def test_load_is_swing_over_tail():
    assert load_resistance(LatchSpec(0.3, 5e9, 0.0, tail=1e-3)) == pytest.approx(300.0)
    assert load_resistance(LatchSpec(0.4, 5e9, 0.0, tail=2e-3)) == pytest.approx(200.0)


def test_spec_defaults():
    spec = LatchSpec(0.3, 5e9, 0.067)
    assert spec.pre_tail == pytest.approx(2.5e-3)
    assert latch.master_current(spec) == pytest.approx(spec.tail)
    assert latch.master_current(LatchSpec(0.3, 5e9, 0.067, tail=1.5e-3)) == pytest.approx(1.5e-3)
    assert latch.tau_limit(spec) == pytest.approx(25e-12)
    assert latch.tau_limit(LatchSpec(0.3, 10e9, 0.067)) == pytest.approx(12.5e-12)


@pytest.mark.parametrize("temp_c, expected_mv", [(27.0, 3.567), (85.0, 4.097)])
def test_per_instance_sensitivity(temp_c, expected_mv):
    print(f"per-instance offset sensitivity at {temp_c} C, Nx = 1, 0.25 mA")
    model = pdk.npn_params(1, "typ", temp_c)
    found = 0.1 * hbt.area_sensitivity(0.25e-3, model, temp_c)["total"]
    assert found == pytest.approx(hand_sensitivity(0.25e-3, temp_c), rel=2e-3)
    assert found * 1e3 == pytest.approx(expected_mv, abs=0.01)


@pytest.mark.parametrize("name", HAND_CORNERS)
def test_sense_pair_sigma_matches_formula(name, cmp_thr):
    corner = pdk.CORNERS[name]
    re_factor = pdk.hbt_factors(corner.hbt)["vbic_re"]
    count_small, count_large = sized_counts(cmp_thr)

    # each side of the preamplifier carries half its tail
    half = cmp_thr.predictions[name]["pre_tail_ma"] * 1e-3 / 2
    assert half == pytest.approx(1.25e-3)
    small = hand_sensitivity(half / count_small, corner.temp, re_factor)
    large = hand_sensitivity(half / count_large, corner.temp, re_factor)
    by_hand = math.sqrt(small ** 2 / count_small + large ** 2 / count_large)
    print(f"sense pair sigma at {name}, {count_small} against {count_large}: {by_hand * 1e3:.3f} mV by hand")
    assert cmp_thr.predictions[name]["sigma_sense_mv"] == pytest.approx(by_hand * 1e3, rel=0.002)
    assert cmp_thr.predictions[name]["sigma_mv"] > cmp_thr.predictions[name]["sigma_sense_mv"]


def test_sigma_grows_with_temperature(cmp_thr):
    assert cmp_thr.predictions["slow"]["sigma_mv"] > cmp_thr.predictions["typ"]["sigma_mv"]


def test_threshold_centred_within_row():
    cell, _ = size_latch(LatchSpec(0.3, 5e9, 0.0667), "test")
    errors = [prediction["threshold_error_mv"] for prediction in cell.predictions.values()]
    print("threshold errors", errors)
    assert max(abs(error) for error in errors) < 11
    assert min(errors) < 0 < max(errors)


def test_slow_threshold_is_highest(cmp_thr):
    values = {name: prediction["threshold_mv"] for name, prediction in cmp_thr.predictions.items()}
    assert max(values, key=values.get) == "slow"
    assert min(values, key=values.get) == "fast"


def test_negative_threshold_swaps_sides():
    cell, _ = size_latch(LatchSpec(0.3, 5e9, -0.067), "test")
    sense = next(group for group in cell.match_groups if group.name == "pre_sense")
    assert len(sense.sides[0]) > len(sense.sides[1])
    assert all(cell.device(name).pins["b"] == "INP" for name in sense.sides[0])
    assert cell.predictions["typ"]["threshold_mv"] < 0


@pytest.mark.parametrize("swing, threshold", [(0.0, 0.0), (-0.3, 0.0), (0.3, 0.3), (0.3, -0.31)])
def test_refuses_bad_figures(swing, threshold):
    with pytest.raises(SizingError):
        LatchSpec(swing, 5e9, threshold)


@pytest.mark.parametrize("figures, words", [
    ({"pre_tail": 0.0}, "preamplifier tail"),
    ({"pre_tail": -2e-3}, "preamplifier tail"),
    ({"sense": (6, 6)}, "equal"),
    ({"sense": (3, 5)}, "both odd"),
])
def test_refuses_bad_preamplifier(figures, words):
    with pytest.raises(SizingError, match=words):
        LatchSpec(0.3, 5e9, 0.067, **figures)


def test_refuses_preamplifier_tail_off_the_reference():
    print("1.5 reference currents can't be mirrored")
    with pytest.raises(SizingError, match="100 uA reference"):
        size_latch(LatchSpec(0.3, 5e9, 0.067, pre_tail=150e-6), "test")


def test_unequal_pair_for_zero_threshold_is_refused_or_predicted():
    corner = pdk.CORNERS["typ"]
    try:
        cell, _ = size_latch(LatchSpec(0.3, 5e9, 0.0, sense=(4, 8)), "test")
    except SizingError:
        return
    by_hand = hand_nvt(card(corner), corner.temp) * math.log(2)
    assert abs(cell.predictions["typ"]["threshold_mv"]) == pytest.approx(by_hand * 1e3, rel=0.15)


def test_one_milliamp_preamplifier_is_sized():
    cell, _ = size_latch(LatchSpec(0.3, 5e9, 0.067, pre_tail=1e-3), "test")
    assert cell.predictions["slow"]["pre_gain"] >= latch.PRE_GAIN_LIMIT


def test_every_matched_side_has_two_instances(cmp_thr):
    cell, _ = size_latch(LatchSpec(0.3, 5e9, 0.0), "test")
    for each in (cmp_thr, cell):
        for group in each.match_groups:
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
    print("120 mV over the master's 1 mA, 150 mV over 1 mA, 120 mV over 2 mA")
    assert master_resistance(LatchSpec(0.3, 5e9, 0.0)) == pytest.approx(120.0)
    assert master_resistance(LatchSpec(0.3, 5e9, 0.0, master_swing=0.15)) == pytest.approx(150.0)
    assert master_resistance(LatchSpec(0.3, 5e9, 0.0, master_tail=2e-3)) == pytest.approx(60.0)


def test_master_tail_is_drawn_at_its_own_current(cmp_thr):
    master, slave, pre = cmp_thr.device("MTM"), cmp_thr.device("MTS"), cmp_thr.device("MTP")
    print(f"preamplifier tail {pre.params['ng']:.0f} fingers, master {master.params['ng']:.0f}, "
          f"slave {slave.params['ng']:.0f}")
    assert master.params == slave.params

    # fingers in proportion to the currents: the preamplifier's 2.5 mA against the slave's 1 mA
    ratio = latch.PRE_TAIL / cmp_thr.spec["tail"]
    assert pre.params["ng"] == pytest.approx(ratio * slave.params["ng"])
    assert pre.params["w"] == pytest.approx(ratio * slave.params["w"])
    assert pre.pins == {"d": "EP", "g": "VBN", "s": "VSS", "b": "VSS"}

    # a master tail of 2 mA doubles the master's fingers only
    cell, _ = size_latch(LatchSpec(0.3, 5e9, 0.067, master_tail=2e-3), "test")
    assert cell.device("MTM").params["ng"] == 2 * cell.device("MTS").params["ng"]
    assert cell.device("MTM").params["w"] == pytest.approx(2 * cell.device("MTS").params["w"])


@pytest.mark.parametrize("value", [0.067, 0.0])
def test_master_pair_is_equal_and_neutralised(value):
    print("the master's sense pair is 2 + 2 behind the preamplifier, with no balancing devices")
    cell, _ = size_latch(LatchSpec(0.3, 5e9, value), "test")
    small = [device for device in cell.devices if device.name.startswith("QSMA")]
    large = [device for device in cell.devices if device.name.startswith("QSMB")]
    assert len(small) == len(large) == latch.MASTER_COUNT == 2
    assert {device.pins["b"] for device in small} == {"PP"} and {device.pins["b"] for device in large} == {"PN"}
    assert not [device for device in cell.devices if device.name.startswith("QB")]
    neutral = {device.name: device.pins for device in cell.devices if device.name.startswith("QNS")}
    assert neutral["QNSA1"]["c"] == "OUTP" and neutral["QNSA1"]["b"] == "MP"
    assert neutral["QNSB1"]["c"] == "OUTN" and neutral["QNSB1"]["b"] == "MN"


# the preamplifier's load

def hand_rppd(w_um, l_um, sheet, temp_c):
    """Body with tc1 = 170 ppm/K and tc2 = 0.4 ppm/K^2, two heads of 35 ohm um / w with tc1rc = -950 ppm/K."""
    delta = temp_c - 27.0
    body = sheet * l_um / (w_um + 0.006) * (1 + 170e-6 * delta + 0.4e-6 * delta ** 2)
    heads = 2 * 35 / w_um * (1 - 950e-6 * delta)
    return body + heads


@pytest.mark.parametrize("name, tolerance", [
    ("typ", 1e-3), ("slow", 0.02), ("fast", 0.02)])
def test_preamplifier_load_by_hand(name, tolerance, cmp_thr):
    # the prediction scales the whole typ R_P by the sheet and tc1; the drawn heads follow neither, about 1 %
    resistors = [device for device in cmp_thr.devices if device.name.startswith("RLPP")]
    assert len(resistors) == latch.PRE_LOAD_COUNT and all(device.pins["2"] == "PP" for device in resistors)
    w_um, l_um = resistors[0].params["w"] * 1e6, resistors[0].params["l"] * 1e6
    corner = pdk.CORNERS[name]
    drawn = hand_rppd(w_um, l_um, SHEET[corner.res], corner.temp) / len(resistors)
    print(f"R_P at {name}: {drawn:.2f} ohm drawn by hand")
    assert cmp_thr.predictions[name]["pre_load_ohm"] == pytest.approx(drawn, rel=tolerance)
    assert cmp_thr.predictions[name]["pre_load_ohm"] == pytest.approx(
        hand_resistance(cmp_thr.spec["pre_load"], corner), rel=1e-9)


# preamplifier gain

@pytest.mark.parametrize("name", HAND_CORNERS)
def test_pre_gain_by_hand(name, cmp_thr):
    corner = pdk.CORNERS[name]
    counts, load = sized_counts(cmp_thr), cmp_thr.spec["pre_load"]
    spec = LatchSpec(0.3, 5e9, 0.067)
    found = cmp_thr.predictions[name]["pre_gain"]
    assert latch.pre_gain(spec, corner, counts, load) == pytest.approx(found, rel=1e-9)

    # high injection lowers the gain by 3.5 %: within 10 % of the textbook, exact with it written out
    textbook = hand_gain(spec.pre_tail, counts, load, corner)
    written = hand_gain(spec.pre_tail, counts, load, corner, injection=True)
    print(f"preamplifier gain at {name}: {textbook:.3f} textbook, {written:.3f} with high injection, {found:.3f}")
    assert found == pytest.approx(textbook, rel=0.10)
    assert found < textbook
    assert found == pytest.approx(written, rel=2e-3)


@pytest.mark.parametrize("name", HAND_CORNERS)
@pytest.mark.parametrize("counts, load", [((8, 8), 110.0), ((4, 35), 95.0), ((2, 64), 200.0)])
def test_pre_gain_of_other_pairs_by_hand(name, counts, load):
    corner = pdk.CORNERS[name]
    for pre_tail in (2e-3, 3e-3):
        spec = LatchSpec(0.3, 5e9, 0.067, pre_tail=pre_tail)
        found = latch.pre_gain(spec, corner, counts, load)
        assert found == pytest.approx(hand_gain(pre_tail, counts, load, corner), rel=0.10)
        assert found == pytest.approx(hand_gain(pre_tail, counts, load, corner, injection=True), rel=2e-3)


def test_load_is_chosen_for_the_gain_at_slow(cmp_thr):
    slow = pdk.CORNERS["slow"]
    counts = sized_counts(cmp_thr)
    by_hand = latch.PRE_GAIN_TARGET / hand_gain(latch.PRE_TAIL, counts, 1.0, slow, injection=True)
    print(f"R_P for gain {latch.PRE_GAIN_TARGET} at slow: {by_hand:.2f} ohm by hand")
    assert cmp_thr.spec["pre_load"] == pytest.approx(by_hand, rel=2e-3)


# preamplifier time constant

def hand_output_capacitances(corner, counts, load, master_tail=1e-3, master_load=120.0):
    """Each preamplifier output: its own collectors (Cbc and the collector-substrate junction at the output's
    Vcs), the master's 2 + 2 input with Cbc times one plus its track gain, one trim sign collector at 10 uA
    and the wiring, 23 fF and 0.83 fF a collector. Cbc and Cbe are read from the characterisation tables."""
    model = card(corner)
    half = latch.PRE_TAIL / 2
    vcs = corner.vdd - hand_resistance(load, corner) * half
    substrate = model["cjcp"] / (1 + vcs / model["ps"]) ** model["ms"]

    # the master's input in track
    each = master_tail / 2 / 2
    track = 2 * hand_resistance(master_load, corner) / (2 * hand_side(master_tail / 2, 2, model, corner.temp, True))
    master = 2 * (tables.be_capacitance(each, 1, corner) / 2 + tables.bc_capacitance(each, 1, corner) * (1 + track))
    shared = master + tables.bc_capacitance(10e-6, 1, corner) + substrate + 23e-15
    return [count * (tables.bc_capacitance(half / count, 1, corner) + substrate + 0.83e-15) + shared for count in counts]


def hand_two_pole_tau(a, b):
    """1 / w where |1 / (1 + j w a) + 1 / (1 + j w b)| / 2 = 1 / sqrt 2, that is 2 a^2 b^2 w^4 + (a - b)^2 w^2 = 2."""
    square = (math.sqrt((a - b) ** 4 + 16 * a * a * b * b) - (a - b) ** 2) / (4 * a * a * b * b)
    return 1 / math.sqrt(square)


def test_two_pole_tau_by_hand_of_equal_poles():
    assert hand_two_pole_tau(10e-12, 10e-12) == pytest.approx(10e-12, rel=1e-12)


@pytest.mark.parametrize("name", HAND_CORNERS)
def test_pre_tau_by_hand(name, cmp_thr):
    corner = pdk.CORNERS[name]
    spec = LatchSpec(0.3, 5e9, 0.067)
    counts, load = sized_counts(cmp_thr), cmp_thr.spec["pre_load"]
    sizes = latch.first_cut_devices(spec, counts, load)
    found = cmp_thr.predictions[name]["pre_tau_ps"] * 1e-12

    # output capacitances, then the two poles
    small, large = hand_output_capacitances(corner, counts, load)
    assert cmp_thr.predictions[name]["pre_out_small_ff"] == pytest.approx(small * 1e15, rel=0.01)
    assert cmp_thr.predictions[name]["pre_out_large_ff"] == pytest.approx(large * 1e15, rel=0.01)
    resistance = hand_resistance(load, corner)
    by_hand = hand_two_pole_tau(resistance * small, resistance * large)
    print(f"tau_P at {name}: R C {resistance * small * 1e12:.1f} and {resistance * large * 1e12:.1f} ps, "
          f"{by_hand * 1e12:.2f} ps by hand")
    assert found == pytest.approx(by_hand, rel=0.01)

    # the differential pole lies between the sides' own
    capacitances = latch.pre_output_capacitance(spec, corner, counts, sizes)
    assert resistance * capacitances[0] < found < resistance * capacitances[1]


@pytest.mark.parametrize("name", HAND_CORNERS)
def test_larger_side_slows_the_preamplifier(name):
    corner = pdk.CORNERS[name]
    spec = LatchSpec(0.3, 5e9, 0.067)
    sizes = latch.first_cut_devices(spec, (4, 24), 110.0)
    single = latch.pre_tau(spec, corner, (4, 24), 110.0, sizes)
    double = latch.pre_tau(spec, corner, (4, 48), 110.0, sizes)
    print(f"tau_P at {name}: {single * 1e12:.1f} ps with 4:24, {double * 1e12:.1f} ps with 4:48")
    assert double > 1.2 * single
    small, large = hand_output_capacitances(corner, (4, 48), 110.0)
    resistance = hand_resistance(110.0, corner)
    assert resistance * small < double < resistance * large
    assert double == pytest.approx(hand_two_pole_tau(resistance * small, resistance * large), rel=0.01)


# threshold

@pytest.mark.parametrize("name", HAND_CORNERS)
def test_threshold_terms_by_hand(name, cmp_thr):
    corner = pdk.CORNERS[name]
    model = card(corner)
    counts, load = sized_counts(cmp_thr), cmp_thr.spec["pre_load"]
    count_a, count_b = counts
    spec = LatchSpec(0.3, 5e9, 0.067)
    half = spec.pre_tail / 2
    found = threshold(spec, corner, counts, load)
    nvt, re = hand_nvt(model, corner.temp), hand_re(model, corner.temp)

    # nF VT ln N and I/2 r_e (1/n_a - 1/n_b)
    ideal = nvt * math.log(count_b / count_a)
    re_term = half * re * (1 / count_a - 1 / count_b)
    print(f"threshold at {name}: nF VT ln N {ideal * 1e3:.2f} mV, r_e term {re_term * 1e3:.2f} mV by hand")
    assert found["ideal"] == pytest.approx(ideal, rel=1e-4)
    assert found["re_term"] == pytest.approx(re_term, rel=1e-4)

    # high injection, and each side's self-heating at the pair's Vce
    injection = nvt * math.log(hand_qb(half / count_a, model) / hand_qb(half / count_b, model))
    kelvin = corner.temp + 273.15
    vt = hand_vt(corner.temp)
    saturation = model["is"] * ((kelvin / 300.15) ** model["xis"]
                                * math.exp(-model["ea"] * (1 - kelvin / 300.15) / vt)) ** (1 / model["nf"])

    def tempco(current):
        # d/dT of nF(T) VT ln(I qb / Is(T)) and of I r_e(T)
        log = math.log(current * hand_qb(current, model) / saturation)
        return model["nf"] * model["tnf"] * vt * log + (nvt * log - nvt / (vt * model["nf"]) * (
            model["ea"] + model["xis"] * vt) + current * re * model["xre"]) / kelvin

    small, large = half / count_a, half / count_b
    vbe = nvt * math.log(small * hand_qb(small, model) / saturation) + small * re
    vce = latch.SUMMING_CM + vbe - hand_resistance(load, corner) * half
    rise = model["rth"] * vce * (small - large)
    heating = model["rth"] * vce * (small * tempco(small) - large * tempco(large))
    print(f"  high injection {injection * 1e3:.2f} mV, {rise:.2f} K warmer small side {heating * 1e3:.2f} mV")
    assert heating < 0
    assert found["static"] == pytest.approx(ideal + re_term + injection + heating, abs=0.05e-3)

    # the preamplifier is not clocked, so the threshold is the static one
    assert found["threshold"] == found["static"]
    assert cmp_thr.predictions[name]["threshold_mv"] == pytest.approx(found["static"] * 1e3, rel=1e-9)


@pytest.mark.parametrize("temp_c", [27.0, 85.0])
def test_static_threshold_by_hand(temp_c):
    corner = pdk.Corner("t", "tt", "typ", "typ", 2.5, temp_c)
    found = threshold(LatchSpec(0.3, 5e9, 0.067), corner, (4, 38), 110.0)
    by_hand = NF * (1 + TNF * (temp_c - 27)) * hand_vt(temp_c) * math.log(38 / 4)
    print(f"nF VT ln 9.5 at {temp_c} C: {by_hand * 1e3:.2f} mV by hand; threshold {found['threshold'] * 1e3:.2f} mV")
    assert found["ideal"] == pytest.approx(by_hand, rel=2e-3)
    assert found["threshold"] == found["static"]
    assert found["static"] == pytest.approx(found["ideal"] + found["re_term"] + found["heating"], rel=1e-12)


# offset

@pytest.mark.parametrize("name", HAND_CORNERS)
def test_offset_terms_by_hand(name, cmp_thr):
    corner = pdk.CORNERS[name]
    model = card(corner)
    nvt, re = hand_nvt(model, corner.temp), hand_re(model, corner.temp)
    spec = LatchSpec(0.3, 5e9, 0.067)
    counts, load = sized_counts(cmp_thr), cmp_thr.spec["pre_load"]
    sizes = latch.first_cut_devices(spec, counts, load)
    found = offset_sigma(spec, corner, counts, sizes, load)
    half = spec.pre_tail / 2

    def instance(current, injection=False):
        extra = nvt * hand_injection(current, model) if injection else 0.0
        return 0.1 * (nvt + current * re + extra)

    # the pair: 0.1 (nF VT + I r_e) / sqrt(n) a side, the sides combined
    textbook = math.sqrt(sum(instance(half / count) ** 2 / count for count in counts))
    written = math.sqrt(sum(instance(half / count, True) ** 2 / count for count in counts))
    print(f"preamplifier pair at {name}: {textbook * 1e3:.3f} mV textbook, {written * 1e3:.3f} with injection")
    assert found["sense"] == pytest.approx(textbook, rel=0.10)
    assert found["sense"] == pytest.approx(written, rel=2e-3)

    # the loads: sqrt 2 sigma_R R I/2 over the gain, sigma_R from smm_rsh, smm_w and smm_l
    gain = hand_gain(spec.pre_tail, counts, load, corner, injection=True)
    w_um, l_um = sizes.pre_load_w * 1e6, sizes.pre_load_l * 1e6
    relative = math.sqrt(0.015 ** 2 / (w_um * l_um) + (0.01 / w_um) ** 2 + (0.01 / l_um) ** 2)
    loads = math.sqrt(2) * relative / math.sqrt(sizes.pre_load_count) * hand_resistance(load, corner) * half / gain
    assert found["load"] == pytest.approx(loads, rel=5e-3)

    # the latch at the master's input: its 2 + 2 pair at 0.25 mA, the regenerative pair and the rest
    master = math.sqrt(2 / 2) * instance(0.25e-3, True)
    regen = math.sqrt(2 / 4) * instance(0.125e-3, True) * 1.3
    own = math.sqrt(master ** 2 + regen ** 2 + 1.2e-3 ** 2)
    print(f"latch at {name}: {own * 1e3:.3f} mV at its input, {own / gain * 1e3:.3f} mV over the gain {gain:.2f}")
    assert found["master_sense"] == pytest.approx(master, rel=2e-3)
    assert found["regen"] == pytest.approx(regen, rel=2e-3)
    assert found["latch_own"] == pytest.approx(own, rel=2e-3)
    assert found["gain"] == pytest.approx(gain, rel=2e-3)
    assert found["latch"] == pytest.approx(found["latch_own"] / found["gain"], rel=1e-12)
    assert found["latch"] == pytest.approx(own / gain, rel=5e-3)

    # the total is the root sum of squares
    total = math.sqrt(written ** 2 + loads ** 2 + (own / gain) ** 2)
    assert found["sigma"] == pytest.approx(math.sqrt(found["sense"] ** 2 + found["load"] ** 2 + found["latch"] ** 2),
                                           rel=1e-12)
    assert found["sigma"] == pytest.approx(total, rel=5e-3)
    assert cmp_thr.predictions[name]["sigma_mv"] == pytest.approx(found["sigma"] * 1e3, rel=1e-9)


@pytest.mark.parametrize("temp_c", [27.0, 85.0])
def test_regenerative_term_by_hand(temp_c):
    from kumcml.sizing.latch import first_cut_devices
    corner = pdk.Corner("t", "tt", "typ", "typ", 2.5, temp_c)
    spec = LatchSpec(0.3, 5e9, 0.0, regen=4)
    sizes = first_cut_devices(spec, (8, 8), 110.0)
    # 4 instances a side share the master's 1 mA, so each carries 0.125 mA at balance; the pair's sigma reaches
    # the master's input undivided, times 1.3
    by_hand = math.sqrt(2 / 4) * hand_sensitivity(0.125e-3, temp_c) * 1.3
    found = offset_sigma(spec, corner, (8, 8), sizes, 110.0)
    print(f"regenerative term at {temp_c} C: {by_hand * 1e3:.3f} mV by hand, {found['regen'] * 1e3:.3f} mV sized")
    assert found["regen"] == pytest.approx(by_hand, rel=2e-3)
    assert found["latch"] < found["regen"]


# limits the sizing enforces

def test_default_comparator_meets_gain_and_tau_at_slow(cmp_thr):
    slow = cmp_thr.predictions["slow"]
    print(f"cmp_thr at slow: gain {slow['pre_gain']:.2f}, tau_P {slow['pre_tau_ps']:.1f} ps")
    # the load is drawn on a 10 nm grid, within 0.2 % of the one chosen for the gain
    assert slow["pre_gain"] >= 3.4
    assert slow["pre_gain"] == pytest.approx(3.5, rel=2e-3)
    assert slow["pre_tau_ps"] <= 25.0
    assert slow["sigma_mv"] <= 2.5
    assert max(abs(prediction["threshold_error_mv"]) for prediction in cmp_thr.predictions.values()) < 11


@pytest.mark.parametrize("rate", [5e9, 6.5e9, 10e9])
def test_chosen_plan_meets_tau(rate):
    spec = LatchSpec(0.3, rate, 0.067)
    plan = latch.choose_plan(spec, list(pdk.CORNERS.values()))
    limit = 25e-12 * 5e9 / rate
    print(f"{rate / 1e9:g} GS/s: {plan['counts'][0]}:{plan['counts'][1]}, tau_P {plan['tau'] * 1e12:.1f} ps")
    assert plan["tau"] <= limit
    assert plan["gain"] == pytest.approx(3.5, rel=1e-6)
    assert plan["counts"][0] < plan["counts"][1]


def test_twenty_gigasamples_is_refused_naming_tau():
    with pytest.raises(SizingError, match="tau_P"):
        size_latch(LatchSpec(0.3, 20e9, 0.067), "test")


@pytest.mark.parametrize("target, refused", [(3.39, True), (3.41, False)])
def test_gain_at_slow_about_its_limit(monkeypatch, target, refused):
    print(f"a load chosen for gain {target} at slow against the {latch.PRE_GAIN_LIMIT} limit")
    monkeypatch.setattr(latch, "PRE_GAIN_TARGET", target)
    spec = LatchSpec(0.3, 5e9, 0.067, sense=(6, 57))
    if refused:
        with pytest.raises(SizingError, match="gain at slow"):
            size_latch(spec, "test")
    else:
        cell, _ = size_latch(spec, "test")
        assert cell.predictions["slow"]["pre_gain"] == pytest.approx(target, rel=2e-3)


@pytest.mark.parametrize("margin, refused", [(0.998, True), (1.002, False)])
def test_tau_at_slow_about_its_limit(margin, refused):
    spec = LatchSpec(0.3, 5e9, 0.067, sense=(6, 57))
    load = latch.load_for_gain(spec, (6, 57), latch.PRE_GAIN_TARGET)
    sizes = latch.first_cut_devices(spec, (6, 57), load)

    # tau_P of the load as drawn, its length on the 10 nm grid
    load = pdk.rppd_resistance(sizes.pre_load_w, sizes.pre_load_l, "typ", 27.0) / sizes.pre_load_count
    tau = latch.pre_tau(spec, pdk.CORNERS["slow"], (6, 57), load, sizes)

    # the rate whose limit is the margin times tau_P
    rate = 25e-12 * 5e9 / (tau * margin)
    print(f"tau_P {tau * 1e12:.2f} ps at {rate / 1e9:.3f} GS/s")
    spec = LatchSpec(0.3, rate, 0.067, sense=(6, 57))
    if refused:
        with pytest.raises(SizingError, match="tau_P"):
            size_latch(spec, "test")
    else:
        cell, _ = size_latch(spec, "test")
        assert cell.predictions["slow"]["pre_tau_ps"] == pytest.approx(tau * 1e12, rel=1e-9)


# trim DAC

@pytest.mark.parametrize("temp_c", [0.0, 27.0, 85.0])
def test_trim_shift_of_an_equal_pair_by_hand(temp_c):
    print(f"trim shift of an equal pair at {temp_c} C against 2 nF VT atanh(I_t / I_pre) and its r_e share")
    from kumcml.sizing.latch import trim_shift
    corner = pdk.Corner("t", "tt", "typ", "typ", 2.5, temp_c)
    spec = LatchSpec(0.3, 5e9, 0.0)
    nvt = NF * (1 + TNF * (temp_c - 27)) * hand_vt(temp_c)
    re = RE1 * ((temp_c + 273.15) / 300.15) ** XRE
    for current in (29e-6, 0.45e-3, -0.87e-3):
        found = trim_shift(spec, corner, (12, 12), current)
        # each side of 12 instances moves by I_t / 2 / 12 through r_e; high injection, left out by hand, adds
        # about 4 % at 104 uA an instance
        by_hand = 2 * nvt * math.atanh(current / spec.pre_tail) + current / 12 * re
        assert found == pytest.approx(by_hand, rel=0.05)


@pytest.mark.parametrize("name", HAND_CORNERS)
def test_trim_centre_step_by_hand(name, cmp_thr):
    corner = pdk.CORNERS[name]
    model = card(corner)
    nvt, re = hand_nvt(model, corner.temp), hand_re(model, corner.temp)
    count_a, count_b = sized_counts(cmp_thr)
    spec = LatchSpec(0.3, 5e9, 0.067)
    unit, total = cmp_thr.spec["trim_unit"], spec.pre_tail
    found = cmp_thr.predictions[name]["trim_step_centre_up_mv"] * 1e-3
    assert latch.trim_figures(spec, corner, (count_a, count_b), unit)["step_centre_up"] == pytest.approx(found, rel=1e-9)

    # the textbook: 2 nF VT atanh(I_lsb / I_pre) and, side A taking I_lsb / 2 more and side B as much less,
    # their r_e; high injection raises it by 4 %
    textbook = 2 * nvt * math.atanh(unit / total) + unit / 2 * re * (1 / count_a + 1 / count_b)
    print(f"trim step 0 to +1 at {name}: {textbook * 1e3:.3f} mV textbook, {found * 1e3:.3f} mV sized")
    assert found == pytest.approx(textbook, rel=0.15)
    assert found > textbook

    # and through qb
    def log_qb(current, count):
        return math.log(hand_qb(current / count, model))
    injection = nvt * (log_qb((total + unit) / 2, count_a) - log_qb(total / 2, count_a)
                       - log_qb((total - unit) / 2, count_b) + log_qb(total / 2, count_b))
    written = textbook + injection
    assert found == pytest.approx(written, rel=2e-3)


def test_trim_unit_meets_its_limits():
    print("trim unit: full scale under half the preamplifier tail, end step at slow under target")
    from kumcml.sizing.latch import TRIM_CODES, TRIM_FULL_SCALE, TRIM_STEP_TARGET
    for threshold_v, regen in ((0.067, 0), (0.0, 8)):
        cell, _ = size_latch(LatchSpec(0.3, 5e9, threshold_v, regen=regen), "test")
        slow = cell.predictions["slow"]
        assert slow["trim_full_scale_ma"] < TRIM_FULL_SCALE * slow["pre_tail_ma"]
        assert slow["trim_full_scale_ma"] == pytest.approx(slow["trim_lsb_ua"] * TRIM_CODES / 1e3)
        assert max(slow["trim_step_end_up_mv"], slow["trim_step_end_down_mv"]) <= TRIM_STEP_TARGET * 1e3
        for corner in cell.predictions.values():
            assert min(corner["trim_range_up_mv"], corner["trim_range_down_mv"]) >= 20.0
            assert corner["trim_step_end_up_mv"] > corner["trim_step_centre_up_mv"]


def test_trim_unit_mirrors_the_tail_density(cmp_thr):
    print("trim unit width at the preamplifier tail's width per ampere")
    unit = cmp_thr.device("MTU0_1").params["w"]
    tail = cmp_thr.device("MTP").params["w"]
    pre_tail = cmp_thr.spec["pre_tail"]
    assert unit / tail * pre_tail == pytest.approx(cmp_thr.spec["trim_unit"], rel=1e-9)

    # the end-code step at slow binds before full scale: 5.48 um of the tail's 400 um is 34.3 uA, whose 31 stay
    # under half the tail, and 5.49 um would step more than 1.2 mV at slow
    assert tail == pytest.approx(400e-6)
    assert unit == pytest.approx(5.48e-6, abs=1e-12)
    assert 31 * cmp_thr.spec["trim_unit"] < pre_tail / 2
    spec = LatchSpec(0.3, 5e9, 0.067)
    wider = latch.trim_figures(spec, pdk.CORNERS["slow"], sized_counts(cmp_thr), (unit + 0.01e-6) / tail * pre_tail)
    assert max(wider["step_end_up"], wider["step_end_down"]) > latch.TRIM_STEP_TARGET


def test_trim_range_under_the_row_is_refused(monkeypatch):
    print("a full scale too small for a 20 mV trim range is refused")
    # at 30 % of the preamplifier tail, 2 nF VT atanh(0.3) is about 15 mV at 0 C
    monkeypatch.setattr(latch, "TRIM_FULL_SCALE", 0.30)
    with pytest.raises(SizingError, match="trim reaches only"):
        size_latch(LatchSpec(0.3, 5e9, 0.0), "test")


def test_trim_step_target_out_of_reach_is_refused(monkeypatch):
    print("an end-code step target that no unit meets is refused")
    monkeypatch.setattr(latch, "TRIM_STEP_TARGET", 1e-6)
    with pytest.raises(SizingError, match="end-code step"):
        size_latch(LatchSpec(0.3, 5e9, 0.067), "test")


def test_trim_dac_devices_and_sign(cmp_thr):
    print("trim DAC: binary units, bit switches, sign pair on the preamplifier outputs")
    for bit in range(5):
        units = [device for device in cmp_thr.devices if device.name.startswith(f"MTU{bit}_")]
        assert len(units) == 2 ** bit and all(device.pins["d"] == f"TRD{bit}" for device in units)
        assert cmp_thr.device(f"MTB{bit}").pins["g"] == f"TR{bit}"
    assert cmp_thr.device("QKP").pins == {"c": "PP", "b": "SGP", "e": "TRK", "bn": "VSS"}
    assert cmp_thr.device("QKN").pins == {"c": "PN", "b": "SGN", "e": "TRK", "bn": "VSS"}
    # TR5 low pulls SGN down through the inverter's output TRB, so the current comes from PP
    assert cmp_thr.device("MTSN").pins["g"] == "TRB" and cmp_thr.device("MTSP").pins["g"] == "TR5"
    assert cmp_thr.device("MTIN").pins["g"] == "TR5" and cmp_thr.device("MTIN").pins["d"] == "TRB"
    assert [port.name for port in cmp_thr.ports][7:13] == [f"TR{bit}" for bit in range(6)]
    group = next(group for group in cmp_thr.match_groups if group.name == "pre_trim")
    assert len(group.sides[0]) == 16 and len(group.sides[1]) == 15

    # nothing of the trim is clocked
    names = [device.name for device in cmp_thr.devices]
    assert not [name for name in names if name.startswith(("QTC", "QTD", "QTV", "MTV"))]
    part = next(part for part in cmp_thr.parts if part.name == "preamplifier")
    assert {"QKP", "QKN", "MTG", "MTIN", "MTIP"} <= set(part.devices)
    assert not [name for name in part.devices if {"CKP", "CKN"} & set(cmp_thr.device(name).pins.values())]


@pytest.mark.parametrize("name", ["typ", "slow", "fast", "cold_low"])
def test_sign_pair_bases_sit_under_vdd(name, cmp_thr):
    print(f"sign pair base levels at {name}, with RSC common to both sides")
    assert cmp_thr.device("RSC").pins["1"] == "VDD" and cmp_thr.device("RSC").pins["2"] == "SGC"
    assert cmp_thr.device("RSP").pins["1"] == "SGC" and cmp_thr.device("RSN").pins["1"] == "SGC"

    # the conducting base sits three units' current times RSC under VDD, so its collector, which falls by at most
    # the preamplifier's tail and the full trim current times R_P, keeps the junction under 0.1 V forward
    corner = pdk.CORNERS[name]
    unit = cmp_thr.spec["trim_unit"]
    rsc = cmp_thr.device("RSC").params
    lift = 3 * unit * hand_rppd(rsc["w"] * 1e6, rsc["l"] * 1e6, SHEET["typ"], 27.0)
    assert cmp_thr.device("MTG").params["w"] == pytest.approx(3 * cmp_thr.device("MTU0_1").params["w"])
    assert lift == pytest.approx(latch.TRIM_SIGN_LIFT, rel=0.05)
    drop = (cmp_thr.spec["pre_tail"] + 31 * unit) * cmp_thr.predictions[name]["pre_load_ohm"]
    print(f"base {lift * 1e3:.0f} mV and collector at most {drop * 1e3:.0f} mV under VDD")
    assert drop - lift * hand_rppd(rsc["w"] * 1e6, rsc["l"] * 1e6, SHEET[corner.res], corner.temp) / \
        hand_rppd(rsc["w"] * 1e6, rsc["l"] * 1e6, SHEET["typ"], 27.0) < 0.1
