# DFE slice sizing: comparators, summer, sign XOR and tap units

import math
from dataclasses import dataclass

from kumcml import pdk
from kumcml.cells import summer as summer_cell, tap_unit as tap_cell, xor as xor_cell
from kumcml.sizing import hbt, tables
from kumcml.sizing import latch as latch_sizing
from kumcml.sizing.latch import SizingError, resistance_scale

LEVELS = 4
TAPS = 1
LEVEL_STEP = 66.7e-3          # between adjacent 4PAM levels at the summing node
NODE_LEVELS = (0.0, 33.3e-3, -33.3e-3, 66.7e-3, -66.7e-3)
NODE_BANDWIDTH = 6e9          # at the worst corner and level, 20 % above the 5 GHz row
NODE_WIRING = 30e-15          # allowance a side for the slice's wiring, which the cells do not carry

# What the cells' own wiring and the model leave out, a side: fitted to the ac bench on the extracted cells at
# R_S = 44.7 ohm, where it read 191 to 212 fF at the four corners (77 fF on the schematic cells at typ).
NODE_FITTED = 205e-15
INPUT_CM = 0.40               # input common mode below VDD
INPUT_PEAK = 0.15             # largest differential input
SUMMER_SWING = latch_sizing.SUMMER_SWING
SUMMER_SIGMA_TARGET = 2.0e-3  # the summer pair's input offset sigma at slow
SUMMER_COUNTS = (4, 6, 8, 10, 12, 14, 16)
RES_W = 10e-6                 # degeneration and load pieces
RES_COUNT = 2
MIRROR_FINGERS = 25           # most fingers of one tail device
REFERENCE_CURRENT = latch_sizing.REFERENCE_CURRENT
TAIL_FINGER = latch_sizing.TAIL_FINGER

# tap DAC: the 31 codes span an ISI of 0 to 31/30, so that 0.5 is code 15
TAP_CODES = 31
CODES_PER_ISI = 30
UNIT_GRID = 0.01e-6

# sign XOR
XOR_TAIL = 1e-3
XOR_SWING = 0.3
XOR_BLEED = 20e-6
SHIFT_CURRENT = 200e-6        # steered into one side of the sign level shift
SHIFT_DROP = 0.25             # the idle lower base below the conducting one, which sits a diode below VDD
SHIFT_W = 0.5e-6
VCE_RULE = latch_sizing.VCE_RULE

# comparator outputs, from the slave latch
DATA_SWING = 0.3


@dataclass(frozen=True)
class DfeSpec:
    levels: int = LEVELS
    taps: int = TAPS
    isi: float = 0.5
    swing: float = 0.3
    rate: float = 5e9
    threshold: float = 67e-3
    sense: tuple = ()
    zero_regen: int = 8

    def __post_init__(self):
        if self.levels != LEVELS:
            raise SizingError(f"the slice takes 4 levels (4PAM), not {self.levels:g}")
        if self.taps != TAPS:
            raise SizingError(f"the slice has one direct tap, not {self.taps:g}")
        if not 0 <= self.isi <= 1:
            raise SizingError(f"the post-cursor ISI must lie between 0 and 1, not {self.isi:g}")


def mirror_width(current):
    """Width of a VBN mirror device at the tails' density, on a 10 nm grid."""
    density = 2 * TAIL_FINGER / REFERENCE_CURRENT
    return round(current * density / UNIT_GRID) * UNIT_GRID


def split_tail(current, what):
    """A tail mirror as equal devices of at most MIRROR_FINGERS fingers: (count, fingers each)."""
    fingers = latch_sizing.tail_fingers(current, what)
    count = next(k for k in range(1, fingers + 1) if fingers % k == 0 and fingers // k <= MIRROR_FINGERS)
    return count, fingers // count


# comparator loads on the summing node

@dataclass(frozen=True)
class Comparator:
    """A comparator as the node sees it: its preamplifier pair (INP side first), load and threshold."""
    name: str
    spec: latch_sizing.LatchSpec
    wired: tuple
    load: float
    sizes: object
    threshold: float
    swapped: bool


def comparator_from_cell(name, cell, swapped=False):
    counts = (sum(device.name.startswith("QPA") for device in cell.devices),
              sum(device.name.startswith("QPB") for device in cell.devices))
    spec = latch_sizing.LatchSpec(swing=cell.spec["swing"], rate=cell.spec["rate"], threshold=cell.spec["threshold"],
                                  tail=cell.spec["tail"], pre_tail=cell.spec["pre_tail"],
                                  master_tail=cell.spec["master_tail"], master_swing=cell.spec["master_swing"])
    sizes = latch_sizing.first_cut_devices(spec, counts, cell.spec["pre_load"])
    return Comparator(name, spec, counts, cell.spec["pre_load"], sizes, cell.spec["threshold"], swapped)


def comparator_load(comparator, corner, level):
    """What the comparator puts on (SUMP, SUMN) at a node level, each side as (capacitance, Miller capacitance,
    gain, tau): its Cbe times the share of the swing that crosses it, and its Cbc with the Miller term of the
    preamplifier's gain at that level through the pole of the output that the side's collectors drive.

    The pair's common emitter follows the side that carries the current, at (share_a - 1/2) of the difference
    while gm outweighs omega Cbe, so a side's Cbe sees 2 (1 - its share) of its own node's swing: all of it at
    balance, twice it when the side is off."""
    spec, wired, load = comparator.spec, comparator.wired, comparator.load
    counts = tuple(sorted(wired))
    value = latch_sizing.threshold(spec, corner, counts, load)["threshold"] if comparator.threshold else 0.0
    value = math.copysign(value, comparator.threshold) if comparator.threshold else 0.0
    v_in = -level if comparator.swapped else level
    model = hbt.params(1, corner)
    nvt = hbt.emission(model, corner.temp) * corner.vt
    share_a = 1 / (1 + math.exp(-(v_in - value) / nvt))
    gain = latch_sizing.pre_gain(spec, corner, wired, load) * 4 * share_a * (1 - share_a)
    outputs = latch_sizing.pre_output_capacitance(spec, corner, wired, comparator.sizes)
    resistance = load * resistance_scale(corner)
    found = []
    for count, share, output in ((wired[0], share_a, outputs[0]), (wired[1], 1 - share_a, outputs[1])):
        current = max(spec.pre_tail * share / count, 10e-6)
        cbc = tables.bc_capacitance(current, 1, corner)
        cbe = tables.be_capacitance(current, 1, corner)
        found.append((count * cbe * 2 * (1 - share), count * cbc, gain, resistance * output))
    side_inp, side_inn = found
    return (side_inn, side_inp) if comparator.swapped else (side_inp, side_inn)


def summer_split(corner, current, resistance, level):
    """Side currents (A, B) of the summer for a node level, with SUMP - SUMN = R_S (I_B - I_A) at no tap."""
    difference = -level / resistance
    difference = max(min(difference, current * 0.98), -current * 0.98)
    return (current + difference) / 2, (current - difference) / 2


def node_model(design, corner, level, tap_on):
    """The loads on SUMP and SUMN apart from R_S, each side a list of (capacitance, Miller capacitance, gain,
    tau): the summer's and the tap units' collectors, the wiring allowance and the comparators."""
    resistance = design["rs"] * resistance_scale(corner)
    count = design["summer_count"]
    side_a, side_b = summer_split(corner, design["summer_tail"], resistance, level)

    # three tap units, a collector on each side
    tap_current = max(design["tap_current"] if tap_on else 0.0, 10e-6)
    taps = 3 * latch_sizing.collector_capacitance(tap_current, 1, corner)
    # the summer's Cbc sees the node's swing and its own base's, which moves the other way at a gain of 1
    sump = [(latch_sizing.collector_capacitance(side_b, count, corner) + count * tables.bc_capacitance(side_b / count, 1, corner)
             + taps + NODE_WIRING + NODE_FITTED, 0.0, 0.0, 0.0)]
    sumn = [(latch_sizing.collector_capacitance(side_a, count, corner) + count * tables.bc_capacitance(side_a / count, 1, corner)
             + taps + NODE_WIRING + NODE_FITTED, 0.0, 0.0, 0.0)]
    for comparator in design["comparators"]:
        on_p, on_n = comparator_load(comparator, corner, level)
        sump.append(on_p)
        sumn.append(on_n)
    return sump, sumn


def admittance(side, omega):
    """A side's admittance at omega: each Miller capacitance sees 1 + gain / (1 + j omega tau)."""
    return sum(1j * omega * (plain + miller * (1 + gain / complex(1, omega * tau))) for plain, miller, gain, tau in side)


def side_admittances(model):
    sump, sumn = model
    return lambda omega: (admittance(sump, omega), admittance(sumn, omega))


def response(resistance, admittances, omega):
    """Differential gain of the node at omega against DC: the two sides' impedances in series."""
    y_p, y_n = admittances(omega)
    y0_p, y0_n = admittances(0.0)
    z = 1 / (1 / resistance + y_p) + 1 / (1 / resistance + y_n)
    z0 = 1 / (1 / resistance + y0_p) + 1 / (1 / resistance + y0_n)
    return abs(z / z0)


def bandwidth(resistance, admittances):
    """The -3 dB frequency of the node, by bisection on a log scale between 10 MHz and 1 THz."""
    low, high = 1e7, 1e12
    if response(resistance, admittances, 2 * math.pi * low) < 1 / math.sqrt(2):
        raise SizingError("the summing node is below -3 dB at 10 MHz")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if response(resistance, admittances, 2 * math.pi * middle) >= 1 / math.sqrt(2):
            low = middle
        else:
            high = middle
    return low


def rc_bandwidth(resistance, capacitance):
    return 1 / (2 * math.pi * resistance * capacitance)


def node_figures(design, corner, level, tap_on):
    resistance = design["rs"] * resistance_scale(corner)
    omega = 2 * math.pi * NODE_BANDWIDTH
    admittances = side_admittances(node_model(design, corner, level, tap_on))
    y_p, y_n = admittances(omega)
    return {"f3db": bandwidth(resistance, admittances), "rs": resistance,
            "cap_p": y_p.imag / omega, "cap_n": y_n.imag / omega, "g_p": y_p.real, "g_n": y_n.real}


def worst_node(design, corner):
    """The lowest bandwidth over the node levels, tap off and at its nominal code."""
    return lowest([(node_figures(design, corner, level, tap_on), level, tap_on)
                   for level in NODE_LEVELS for tap_on in (False, True)])


def lowest(points):
    """The point of least bandwidth, each (figures, level, tap state)."""
    if not points:
        raise SizingError("no node level to judge")
    return min(points, key=lambda each: each[0]["f3db"])


# summer

def summer_sigma(corner, current, count, degen, load, sizes=None):
    """Input-referred offset sigma of the summer: the pair's instances, and each side's degeneration and load
    mismatch times its current."""
    half = current / 2
    pair = math.sqrt(2 / count) * latch_sizing.instance_sigma(half / count, corner)
    scale = resistance_scale(corner)
    if sizes is None:
        degen_rel = load_rel = 0.0
    else:
        degen_rel = pdk.rppd_mismatch(sizes.degen_w, sizes.degen_l) / math.sqrt(sizes.degen_count)
        load_rel = pdk.rppd_mismatch(sizes.load_w, sizes.load_l) / math.sqrt(sizes.load_count)
    resistors = math.sqrt(2) * half * scale * math.hypot(degen_rel * degen, load_rel * load)
    return {"sigma": math.hypot(pair, resistors), "pair": pair, "resistors": resistors}


def summer_gain(corner, current, count, degen, load):
    """Differential gain at balance: 2 R_S over both sides' emitter resistances and degeneration."""
    side = latch_sizing.side_resistance(current / 2, count, corner)
    scale = resistance_scale(corner)
    return 2 * load * scale / (2 * (degen * scale + side))


def resistor_pieces(resistance):
    """rppd length of each of RES_COUNT parallel pieces of width RES_W for a resistance, and the resistance drawn."""
    length = pdk.rppd_length(resistance * RES_COUNT, RES_W)
    return length, pdk.rppd_resistance(RES_W, length, "typ", 27.0) / RES_COUNT


def summer_devices(current, count, degen, load):
    tail_count, tail_ng = split_tail(current, "summer tail")
    degen_l, _ = resistor_pieces(degen)
    load_l, _ = resistor_pieces(load)
    return summer_cell.SummerDevices(
        pair_count=count, pair_nx=1, degen_count=RES_COUNT, degen_w=RES_W, degen_l=degen_l, load_count=RES_COUNT,
        load_w=RES_W, load_l=load_l, tail_count=tail_count, tail_w=round(tail_ng * TAIL_FINGER, 12), tail_l=1e-6,
        tail_ng=tail_ng)


def choose_summer_count(current):
    """The fewest instances a side whose pair sigma at slow meets the target."""
    slow = pdk.CORNERS["slow"]
    for count in SUMMER_COUNTS:
        if current / 2 / count > 2.0e-3:
            continue
        if summer_sigma(slow, current, count, 0.0, 0.0)["pair"] <= SUMMER_SIGMA_TARGET:
            return count
    return SUMMER_COUNTS[-1]


def degeneration_for_unity(current, count, load):
    """The typ R_E that gives a gain of 1 at typ."""
    typ = pdk.CORNERS["typ"]
    value = load - latch_sizing.side_resistance(current / 2, count, typ)
    if value <= 0:
        raise SizingError(f"R_S of {load:.1f} ohm leaves no room for degeneration at {current * 1e3:.1f} mA")
    return value


def summer_current(resistance):
    """The summer tail for the swing at R_S, rounded up to the reference's multiple."""
    return math.ceil(SUMMER_SWING / resistance / REFERENCE_CURRENT - 1e-9) * REFERENCE_CURRENT


def tap_lsb(resistance):
    """A fifteenth of the tap current whose step on R_S cancels an ISI of 0.5."""
    return 0.5 * LEVEL_STEP / 2 / resistance / 15


def choose_node(comparators, isi):
    """R_S (typ) for NODE_BANDWIDTH at the worst corner and level, with the summer and taps it implies."""
    resistance = 60.0
    design = None
    for _ in range(12):
        current = summer_current(resistance)
        count = choose_summer_count(current)
        lsb = tap_lsb(resistance)
        design = {"rs": resistance, "summer_tail": current, "summer_count": count, "comparators": comparators,
                  "tap_lsb": lsb, "tap_current": lsb * round(CODES_PER_ISI * isi)}
        lowest = min(worst_node(design, corner)[0]["f3db"] for corner in pdk.CORNERS.values())
        if abs(lowest / NODE_BANDWIDTH - 1) < 2e-3:
            break
        resistance *= lowest / NODE_BANDWIDTH
    return design


# operating points

def summer_points(design, sizes, corner, degen):
    """Node voltages of the summer at the input extremes, with no tap current, where its collectors sit highest."""
    vdd, temp = corner.vdd, corner.temp
    model = hbt.params(1, corner)
    load = design["rs"] * resistance_scale(corner)
    degen = degen * resistance_scale(corner)
    count, current = sizes.pair_count, design["summer_tail"]
    states = []
    for drive in (+1, -1):
        inp = vdd - INPUT_CM + drive * INPUT_PEAK / 2
        inn = vdd - INPUT_CM - drive * INPUT_PEAK / 2

        # split the tail for the input difference
        def mismatch(side_a):
            side_b = current - side_a
            return (hbt.vbe(side_a / count, model, temp) + side_a * degen
                    - hbt.vbe(side_b / count, model, temp) - side_b * degen) - (inp - inn)
        low, high = current * 1e-4, current * (1 - 1e-4)
        for _ in range(80):
            middle = (low + high) / 2
            low, high = (middle, high) if mismatch(middle) < 0 else (low, middle)
        side_a = (low + high) / 2
        side_b = current - side_a
        nets = {"VDD": vdd, "VSS": 0.0, "INP": inp, "INN": inn, "SUMN": vdd - load * side_a,
                "SUMP": vdd - load * side_b, "EA": inp - hbt.vbe(side_a / count, model, temp),
                "EB": inn - hbt.vbe(side_b / count, model, temp)}
        states.append((f"input{'+' if drive > 0 else '-'}", nets))
    return states


def xor_levels(corner, sizes):
    """The sign level shift's conducting and idle lower bases."""
    high = corner.vdd - hbt.vbe(SHIFT_CURRENT, hbt.params(sizes.lower_nx, corner), corner.temp)
    side = pdk.rppd_resistance(sizes.shift_w, sizes.shift_side_l, corner.res, corner.temp)
    return high, high - SHIFT_CURRENT * side


def xor_points(corner, sizes, latch_spec):
    """Node voltages of the XOR in both sign states and both decisions."""
    vdd, temp = corner.vdd, corner.temp
    model = hbt.params(1, corner)
    swing = latch_sizing.load_resistance_at(latch_spec, corner) * latch_spec.tail
    out_swing = XOR_SWING * resistance_scale(corner)
    high, low = xor_levels(corner, sizes)
    states = []
    for sign in (0, 1):
        for decision in (+1, -1):
            nets = {"VDD": vdd, "VSS": 0.0}
            nets["DP"], nets["DN"] = (vdd, vdd - swing) if decision > 0 else (vdd - swing, vdd)
            nets["SGP"], nets["SGN"] = (high, low) if sign == 0 else (low, high)
            nets["SGC"] = high
            active, idle = ("E1", "E2") if sign == 0 else ("E2", "E1")
            nets[active] = vdd - hbt.vbe(XOR_TAIL + XOR_BLEED, model, temp)
            nets[idle] = vdd - hbt.vbe(XOR_BLEED, model, temp)
            nets["TX"] = high - hbt.vbe(XOR_TAIL + XOR_BLEED, model, temp)
            passes = (sign == 0) == (decision > 0)
            nets["XP"], nets["XN"] = (vdd, vdd - out_swing) if passes else (vdd - out_swing, vdd)
            states.append((f"TAPSGN={sign} decision{'+' if decision > 0 else '-'}", nets))
    return states


def tap_points(design, corner, summer_states):
    """Node voltages of a tap unit at code 31, steered either way, with the node at the input extremes."""
    vdd, temp = corner.vdd, corner.temp
    model = hbt.params(1, corner)
    out_swing = XOR_SWING * resistance_scale(corner)
    current = design["tap_lsb"] * TAP_CODES
    states = []
    for name, summer in summer_states:
        for steer in (+1, -1):
            nets = {"SUMP": summer["SUMP"], "SUMN": summer["SUMN"], "VSS": 0.0}
            nets["XP"], nets["XN"] = (vdd, vdd - out_swing) if steer > 0 else (vdd - out_swing, vdd)
            nets["TE"] = vdd - hbt.vbe(current, model, temp)
            states.append((f"{name} steer{'+' if steer > 0 else '-'}", nets))
    return states


# tap and trim budget

def trim_need(cell_prediction, summer_sigma_v):
    """The trim range that a comparator's threshold error and three sigmas of its and the summer's offsets need."""
    sigma = math.hypot(cell_prediction["sigma_mv"], summer_sigma_v * 1e3)
    return abs(cell_prediction["threshold_error_mv"]) + 3 * sigma, sigma


def trim_shortfalls(corner, rows):
    """A note for each comparator whose trim range falls short of its threshold error and offsets."""
    notes = []
    for key, name in (("thr", "cmp_thr"), ("zero", "cmp_zero")):
        need, have = rows[f"trim_need_{key}_mv"], rows[f"trim_have_{key}_mv"]
        if need > have:
            notes.append(f"at {corner} the {name} trim reaches {have:.1f} mV, under the {need:.1f} mV that its "
                         f"threshold error and three sigmas of its and the summer's offsets need")
    return notes


def largest_vce(listing):
    """The (device, Vce, state) of the largest Vce in a listing."""
    if not listing:
        raise SizingError("no npn13G2 to list")
    return max(listing, key=lambda each: each[1])


# the slice

def size_dfe(spec: DfeSpec, generator: str):
    """Size the comparators, the summer, the XOR and the tap unit. Returns the cells by name, the predictions
    table by corner, the Vce listing by corner, and the notes on trim shortfalls. A shortfall is printed, not
    refused: the cells stay buildable, and the comparator and trim benches judge them."""
    corners = list(pdk.CORNERS.values())

    # comparators through the latch sizing
    thr_spec = latch_sizing.LatchSpec(swing=spec.swing, rate=spec.rate, threshold=spec.threshold, sense=spec.sense,
                                      name="cmp_thr")
    zero_spec = latch_sizing.LatchSpec(swing=spec.swing, rate=spec.rate, threshold=0.0, regen=spec.zero_regen,
                                       name="cmp_zero")
    cmp_thr, thr_listing = latch_sizing.size_latch(thr_spec, generator)
    cmp_zero, zero_listing = latch_sizing.size_latch(zero_spec, generator)
    comparators = [comparator_from_cell("cmp_hi", cmp_thr), comparator_from_cell("cmp_mid", cmp_zero),
                   comparator_from_cell("cmp_lo", cmp_thr, swapped=True)]

    # summing node and summer
    design = choose_node(comparators, spec.isi)
    resistance, current, count = design["rs"], design["summer_tail"], design["summer_count"]
    _, load = resistor_pieces(resistance)
    _, degen = resistor_pieces(degeneration_for_unity(current, count, load))
    design["rs"] = load
    summer_sizes = summer_devices(current, count, degen, load)
    reference_fingers = 2
    bias = {"reference_current": REFERENCE_CURRENT, "reference_w": reference_fingers * TAIL_FINGER,
            "reference_l": 1e-6, "reference_ng": reference_fingers}

    # tap unit
    unit_w = mirror_width(tap_lsb(load))
    lsb = unit_w / mirror_width(REFERENCE_CURRENT) * REFERENCE_CURRENT
    code = round(CODES_PER_ISI * spec.isi)
    design["tap_lsb"], design["tap_current"] = lsb, lsb * code
    tap_sizes = tap_cell.TapDevices(steer_nx=1, unit_w=unit_w, unit_l=1e-6)

    # sign XOR
    xor_tail_count, xor_ng = split_tail(XOR_TAIL, "XOR tail")
    if xor_tail_count != 1:
        raise SizingError("the XOR tail must be one device")
    shift_side_l = pdk.rppd_length(SHIFT_DROP / SHIFT_CURRENT, SHIFT_W)
    xor_load_l = pdk.rppd_length(XOR_SWING / XOR_TAIL * 2, 2e-6)
    xor_sizes = xor_cell.XorDevices(
        upper_nx=1, lower_nx=1, load_count=2, load_w=2e-6, load_l=xor_load_l,
        tail_w=round(xor_ng * TAIL_FINGER, 12), tail_l=1e-6, tail_ng=xor_ng, bleed_w=mirror_width(XOR_BLEED),
        shift_w=SHIFT_W, shift_side_l=shift_side_l,
        shift_source_w=mirror_width(SHIFT_CURRENT))
    xor_supply = XOR_TAIL + 2 * XOR_BLEED + SHIFT_CURRENT

    # predict every corner
    summer_probe = summer_cell.build("summer", generator, summer_sizes, {}, {}, bias)
    xor_probe = xor_cell.build("xor", generator, xor_sizes, {}, {}, bias)
    tap_probe = tap_cell.build("tap_unit", generator, tap_sizes, {}, {}, bias)
    predictions, listings, notes = {}, {}, []
    for corner in corners:
        node, level, tap_on = worst_node(design, corner)
        balance = node_figures(design, corner, 0.0, False)
        sigma = summer_sigma(corner, current, count, degen, load, summer_sizes)
        cap = (node["cap_p"] + node["cap_n"]) / 2
        rows = {
            "rs_ohm": node["rs"], "summer_tail_ma": current * 1e3, "summer_count": count,
            "degen_ohm": degen * resistance_scale(corner), "summer_gain": summer_gain(corner, current, count, degen, load),
            "node_cap_ff": cap * 1e15, "node_cap_p_ff": node["cap_p"] * 1e15, "node_cap_n_ff": node["cap_n"] * 1e15,
            "node_g_ms": (node["g_p"] + node["g_n"]) / 2 * 1e3,
            "node_level_mv": level * 1e3, "node_tap_on": float(tap_on),
            "f3db_ghz": node["f3db"] / 1e9, "f3db_rc_ghz": rc_bandwidth(node["rs"], cap) / 1e9,
            "f3db_zero_ghz": balance["f3db"] / 1e9,
            "tap_lsb_ua": lsb * 1e6, "tap_code": code, "tap_current_ua": lsb * code * 1e6,
            "tap_step_mv": lsb * code * node["rs"] * 1e3,
            "summer_sigma_mv": sigma["sigma"] * 1e3, "summer_sigma_pair_mv": sigma["pair"] * 1e3,
            "summer_sigma_res_mv": sigma["resistors"] * 1e3,
        }
        for key, cell in (("thr", cmp_thr), ("zero", cmp_zero)):
            need, total = trim_need(cell.predictions[corner.name], sigma["sigma"])
            have = min(cell.predictions[corner.name]["trim_range_up_mv"],
                       cell.predictions[corner.name]["trim_range_down_mv"])
            rows[f"trim_need_{key}_mv"], rows[f"trim_have_{key}_mv"], rows[f"sigma_{key}_mv"] = need, have, total

        # slice current: the plan's clock buffer and bias with the sized blocks
        comparators_ma = 2 * cmp_thr.predictions[corner.name]["supply_ma"] + cmp_zero.predictions[corner.name]["supply_ma"]
        slice_ma = (current + 3 * lsb * code + 3 * xor_supply) * 1e3 + comparators_ma + \
            (latch_sizing.SLICE_FIXED["clock buffer"] + latch_sizing.SLICE_FIXED["bias"]) * 1e3
        rows["slice_ma"], rows["slice_mw"] = slice_ma, slice_ma * corner.vdd

        # operating-point Vce of every npn13G2
        summer_states = summer_points(design, summer_sizes, corner, degen)
        by_cell = (("summer", latch_sizing.vce_listing(summer_probe, summer_states)),
                   ("xor", latch_sizing.vce_listing(xor_probe, xor_points(corner, xor_sizes, thr_spec))),
                   ("tap_unit", latch_sizing.vce_listing(tap_probe, tap_points(design, corner, summer_states))),
                   ("cmp_thr", thr_listing[corner.name]), ("cmp_zero", zero_listing[corner.name]))
        listings[corner.name] = [(f"{cell}.{device}", vce, state) for cell, listing in by_cell
                                 for device, vce, state in listing]
        rows["vce_max_v"] = largest_vce(listings[corner.name])[1]
        predictions[corner.name] = rows

        notes += trim_shortfalls(corner.name, rows)

    summer_spec = {"rs": load, "degen": degen, "tail": current, "swing": SUMMER_SWING, "input_cm": INPUT_CM}
    tap_spec = {"lsb": lsb, "code": code, "isi": spec.isi, "rs": load, "unit_w": unit_w,
                "reference_w": mirror_width(REFERENCE_CURRENT), "reference_current": REFERENCE_CURRENT}
    xor_spec = {"tail": XOR_TAIL, "bleed": XOR_BLEED, "swing": XOR_SWING, "shift_current": SHIFT_CURRENT}
    per_cell = {
        "summer": summer_cell.build("summer", generator, summer_sizes, _pick(predictions, SUMMER_KEYS), summer_spec, bias),
        "xor": xor_cell.build("xor", generator, xor_sizes, {}, xor_spec, bias),
        "tap_unit": tap_cell.build("tap_unit", generator, tap_sizes, _pick(predictions, TAP_KEYS), tap_spec, bias),
    }
    return {"cmp_thr": cmp_thr, "cmp_zero": cmp_zero, **per_cell}, predictions, listings, notes


SUMMER_KEYS = ("rs_ohm", "summer_tail_ma", "summer_count", "degen_ohm", "summer_gain", "node_cap_ff", "f3db_ghz", "f3db_rc_ghz",
               "summer_sigma_mv", "slice_ma", "slice_mw")
TAP_KEYS = ("tap_lsb_ua", "tap_code", "tap_current_ua", "tap_step_mv")


def _pick(predictions, keys):
    return {corner: {key: rows[key] for key in keys} for corner, rows in predictions.items()}
