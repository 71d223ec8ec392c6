# Preamplified latch comparator sizing

import math
from dataclasses import dataclass

from kumcml import pdk
from kumcml.cells import latch as latch_cell
from kumcml.sizing import hbt, tables

SUMMING_CM = 0.2          # summing node below VDD
CLOCK_CM = 0.92           # clock pair bases below VDD, from the clock buffer's followers
CLOCK_SWING = 0.15        # single-ended clock amplitude at the clock pair
INPUT_SWING = 0.15        # largest differential input at the summing node
FANOUT_CAP = 10e-15       # next stage and wiring on each slave output
VCE_RULE = 1.3
SIGMA_TARGET = 2.5e-3     # design target at the slow corner
THRESHOLD_TARGET = 10e-3  # worst error over the corners, 1 mV under the row for hysteresis
AREA_SIGMA = 0.1          # the kit's per-instance area draw
REFERENCE_CURRENT = 100e-6
TAIL_FINGER = 8e-6
TAIL_OVERDRIVE = 0.4
REGEN_COUNT = 4           # regenerative pair instances a side
MASTER_FRACTION = 0.4     # master swing as a share of the output swing
MASTER_COUNT = 2          # master sense pair instances a side
TRIM_CODES = 31           # largest magnitude of the sign and 5-bit magnitude code
TRIM_FULL_SCALE = 0.5     # full scale stays below this share of the preamplifier tail
TRIM_STEP_TARGET = 1.2e-3 # end-code step at slow, under the 2 mV row by the clocked method's excess
TRIM_RANGE_ROW = 20e-3    # the specification's smallest range, each sign, at every corner
TRIM_GRID = 0.01e-6       # unit source width grid
TRIM_SIGN_DROP = 0.5      # the sign pair's idle base below its conducting base, at typ
TRIM_SIGN_LIFT = 0.35     # the conducting base below VDD, at typ, so that its Vbc stays reverse

# preamplifier
PRE_TAIL = 2.5e-3
PRE_GAIN_LIMIT = 3.4      # at slow: the preamplifier divides every latch term by its gain
PRE_GAIN_TARGET = 3.5     # the load is chosen for this gain at slow
PRE_TAU_LIMIT = 25e-12    # output time constant at slow, at 5 GS/s; it scales with the symbol
PRE_TAU_RATE = 5e9
PRE_LIMIT = 72            # sense instances on the summing node per comparator
PRE_SMALL = (2, 4, 6, 8)  # small-side instance counts tried
PRE_EQUAL = (2, 4, 6, 8)  # instances a side of an equal pair, for the 0 mV comparator
PRE_LOAD_W = 4e-6
PRE_LOAD_COUNT = 2

# Wiring on each preamplifier output: a fixed run to the master's sense pair and the trim sign pair, and the
# sense array's collector strap, which grows with the collectors on that output. Fitted to the extracted
# layouts of the first preamplified cells: 66 and 30 fF on the 52 and 6 collectors of cmp_thr's outputs,
# 27 and 25 fF on the 8 of cmp_zero's.
PRE_WIRING_BASE = 23e-15
PRE_WIRING_EACH = 0.83e-15

# The regenerative pair's offset reaches the master's input almost undivided: the master's held difference
# decays while the clock pair hands the tail over, and the regenerative pair's offset current acts in that
# window. On the comparators without a preamplifier it reached the input at 1.00 to 1.27 times the pair's own
# sigma on the schematic and 1.1 to 1.5 times after extraction; the middle of the latter is taken.
REGEN_REFERRAL = 1.3

# Wiring on the master's and the slave's outputs, fitted to the extracted layouts of the first preamplified
# cells: MP and MN 25 and 30 fF with 4 regenerative instances a side, 42 and 48 fF with 8; OUTP and OUTN 23
# and 24 fF with 4, 33 and 36 fF with 8.
MASTER_WIRING_BASE = 10e-15
MASTER_WIRING_EACH = 4.4e-15
OUT_WIRING_BASE = 12e-15
OUT_WIRING_EACH = 2.8e-15

# other devices of the latch (clock pairs, slave, loads), referred to the master's input
LATCH_OTHER = 1.2e-3

# summing node, from the plan's budget: the node carries one threshold comparator's large side at balance and
# about 190 fF of everything else (the other comparators, the summer, the taps and the wiring)
NODE_OTHER_CAP = 190e-15
NODE_BANDWIDTH = 6e9
SUMMER_SWING = 0.36       # summer tail times R_S, for the +-150 mV input range at gain 1
TAP_STEP = 16.7e-3        # each tap unit's current times R_S
SLICE_FIXED = {"xor": 3.1e-3, "clock buffer": 6.0e-3, "bias": 0.2e-3}


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class LatchSpec:
    swing: float
    rate: float
    threshold: float
    tail: float = 1e-3
    name: str = ""
    master_swing: float = 0.0
    sense: tuple = ()
    regen: int = 0
    master_tail: float = 0.0
    pre_tail: float = PRE_TAIL

    def __post_init__(self):
        if not self.swing > 0:
            raise SizingError(f"swing must be positive, not {self.swing:g} V")
        if not self.rate > 0:
            raise SizingError(f"rate must be positive, not {self.rate:g}")
        if not self.tail > 0:
            raise SizingError(f"tail current must be positive, not {self.tail:g} A")
        if not self.pre_tail > 0:
            raise SizingError(f"preamplifier tail current must be positive, not {self.pre_tail:g} A")
        if self.master_swing < 0 or self.master_swing > self.swing:
            raise SizingError(f"master swing {self.master_swing * 1e3:g} mV must lie between 0 (the default share "
                              f"of the swing) and the swing")
        if self.sense and (len(self.sense) != 2 or min(self.sense) < 1 or (self.sense[0] % 2 and self.sense[1] % 2)):
            raise SizingError(f"sense pair {self.sense} must be two counts of at least 1, not both odd")
        if self.sense and self.threshold != 0 and self.sense[0] == self.sense[1]:
            raise SizingError(f"sense pair {self.sense} is equal, so it embeds no threshold")
        if self.sense and self.threshold == 0 and self.sense[0] != self.sense[1]:
            raise SizingError(f"sense pair {self.sense} is unequal, so it embeds a threshold; 0 mV takes an equal pair")
        if self.master_tail < 0:
            raise SizingError(f"master tail current must be positive, not {self.master_tail:g} A")
        if self.regen < 0 or self.regen == 1:
            raise SizingError(f"the regenerative pair takes at least 2 instances a side, not {self.regen}")
        if abs(self.threshold) >= self.swing:
            raise SizingError(f"threshold {self.threshold * 1e3:+.1f} mV must be smaller in magnitude than the "
                              f"swing {self.swing * 1e3:.0f} mV")


def master_current(spec: LatchSpec) -> float:
    """The master's tail current, the slave's unless given."""
    return spec.master_tail or spec.tail


def load_resistance(spec: LatchSpec) -> float:
    return spec.swing / spec.tail


def master_swing(spec: LatchSpec) -> float:
    """The master's swing: it drives only the slave, and a smaller swing settles faster in track."""
    return spec.master_swing or spec.swing * MASTER_FRACTION


def master_resistance(spec: LatchSpec) -> float:
    return master_swing(spec) / master_current(spec)


def resistance_scale(corner) -> float:
    """An rppd at a corner over its typ value: the corner's sheet resistance and tc1."""
    return pdk.rppd_sheet(corner.res) / pdk.rppd_sheet("typ") * (1 + 170e-6 * (corner.temp - 27.0))


def load_resistance_at(spec, corner, master=False):
    """R_L at a corner: the rppd drawn for typ, scaled by the corner's sheet resistance and temperature."""
    nominal = master_resistance(spec) if master else load_resistance(spec)
    return nominal * resistance_scale(corner)


def tau_limit(spec) -> float:
    return PRE_TAU_LIMIT * PRE_TAU_RATE / spec.rate


# preamplifier small signal

def side_resistance(current, count, corner, nx=1):
    """Small-signal resistance of one side of a pair, count instances carrying current in all: d Vbe / d I
    with nF VT, r_e and high injection."""
    model = hbt.params(nx, corner)
    step = current * 1e-4
    return (hbt.vbe((current + step) / count, model, corner.temp)
            - hbt.vbe((current - step) / count, model, corner.temp)) / (2 * step)


def pre_gain(spec, corner, counts, load, nx=1):
    """Differential gain of the preamplifier at balance, with load the typ R_P."""
    half = spec.pre_tail / 2
    series = side_resistance(half, counts[0], corner, nx) + side_resistance(half, counts[1], corner, nx)
    return 2 * load * resistance_scale(corner) / series


def load_for_gain(spec, counts, gain, nx=1):
    """The typ R_P that gives the gain at slow."""
    return gain / pre_gain(spec, pdk.CORNERS["slow"], counts, 1.0, nx)


def collector_capacitance(current, count, corner, nx=1, vcs=2.3):
    """Cbc from the tables and the collector-substrate junction from the model card, count instances."""
    model = hbt.params(nx, corner)
    substrate = model["cjcp"] / (1 + vcs / model["ps"]) ** model["ms"]
    return count * (tables.bc_capacitance(current / count, nx, corner) + substrate)


def master_input_capacitance(spec, corner, sizes):
    """Each master input at balance in track: half the Cbe and Cbc times one plus the master's track gain."""
    half = master_current(spec) / 2
    each = half / sizes.sense_a
    gain = track_gain(spec, corner, sizes)
    return sizes.sense_a * (tables.be_capacitance(each, sizes.sense_nx, corner) / 2
                            + tables.bc_capacitance(each, sizes.sense_nx, corner) * (1 + gain))


def pre_output_capacitance(spec, corner, counts, sizes, nx=1):
    """The capacitance on each preamplifier output (the small side's, the large side's), with the estimated
    wiring, the master's input and one trim sign collector."""
    half = spec.pre_tail / 2
    shared = master_input_capacitance(spec, corner, sizes) + collector_capacitance(10e-6, 1, corner) + PRE_WIRING_BASE
    return tuple(collector_capacitance(half, count, corner, nx) + count * PRE_WIRING_EACH + shared for count in counts)


def pre_tau(spec, corner, counts, load, sizes, nx=1):
    """The preamplifier's time constant: 1 / (2 pi f-3dB) of the differential output, whose two sides have
    poles of their own."""
    resistance = load * resistance_scale(corner)
    taus = [resistance * capacitance for capacitance in pre_output_capacitance(spec, corner, counts, sizes, nx)]

    def magnitude(omega):
        return abs(sum(0.5 / complex(1, omega * tau) for tau in taus))

    low, high = 1e6, 1e14
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 / math.sqrt(2) else (low, middle)
    return 1 / low


def track_gain(spec, corner, sizes):
    """Differential small-signal gain of the master in track at balance, with the emitter resistances."""
    half = master_current(spec) / 2
    series = side_resistance(half, sizes.sense_a, corner, sizes.sense_nx) + \
        side_resistance(half, sizes.sense_b, corner, sizes.sense_nx)
    return 2 * load_resistance_at(spec, corner, master=True) / series


# threshold and trim

def trim_shift(spec, corner, wired, current, nx=1):
    """Static threshold shift from a current sunk from one preamplifier output, in V.

    wired counts the INP side first. A positive current is sunk from PP, which side B pulls down, so side A
    must carry it: the threshold rises by about 2 nF VT atanh(I_t / I_pre) plus the emitter resistances'
    share. A negative current is sunk from PN.
    """
    count_a, count_b = wired
    model = hbt.params(nx, corner)
    total = spec.pre_tail
    if abs(current) >= total:
        raise SizingError(f"a trim current of {abs(current) * 1e3:.3f} mA is not below the preamplifier tail")

    def balance(trim):
        side_a, side_b = (total + trim) / 2, (total - trim) / 2
        return hbt.vbe(side_a / count_a, model, corner.temp) - hbt.vbe(side_b / count_b, model, corner.temp)
    return balance(current) - balance(0.0)


def trim_figures(spec, corner, wired, unit):
    """Predicted steps at the centre and end codes and the range of each sign, in V. Every code carries the
    standing sixteenth of a unit of its sign, so code 0 (+0) sits that far up and the step from 0 to -1 is
    1.125 units."""
    def shift(code):
        return trim_shift(spec, corner, wired, (code + math.copysign(1 / latch_cell.TRIM_BLEED, code + 0.5)) * unit)
    return {"step_centre_up": shift(1) - shift(0), "step_end_up": shift(TRIM_CODES) - shift(TRIM_CODES - 1),
            "step_centre_down": shift(0) - shift(-1), "step_end_down": shift(1 - TRIM_CODES) - shift(-TRIM_CODES),
            "range_up": shift(TRIM_CODES) - shift(0), "range_down": shift(0) - shift(-TRIM_CODES)}


def trim_unit_width(spec, sizes, wired):
    """Width of the trim DAC's unit source: the largest on the grid whose end-code step at slow meets the target,
    with full scale below TRIM_FULL_SCALE of the preamplifier tail. The unit mirrors VBN at the tail's density."""
    density = sizes.pre_tail_w / spec.pre_tail
    slow = pdk.CORNERS["slow"]
    width = math.floor((TRIM_FULL_SCALE * spec.pre_tail / TRIM_CODES * density - 1e-15) / TRIM_GRID) * TRIM_GRID
    while width > TRIM_GRID / 2:
        found = trim_figures(spec, slow, wired, width / density)
        if max(found["step_end_up"], found["step_end_down"]) <= TRIM_STEP_TARGET:
            return round(width, 12), width / density
        width -= TRIM_GRID
    raise SizingError("no trim unit meets the end-code step target at slow")


def threshold(spec, corner, counts, load, nx=1):
    """Input threshold of the preamplifier's sense pair of count_a (the small side) against count_b instances at
    equal collector currents, with self-heating at the operating Vce. The preamplifier is not clocked, so the
    clocked threshold is the static one."""
    count_a, count_b = counts
    model = hbt.params(nx, corner)
    half = spec.pre_tail / 2
    vdd = corner.vdd
    emitter = vdd - SUMMING_CM - hbt.vbe(half / count_a, model, corner.temp)
    vce = vdd - load * resistance_scale(corner) * half - emitter
    parts = {}
    for side, count in (("a", count_a), ("b", count_b)):
        current = half / count
        rise = hbt.self_heating(current, vce, model)
        parts[side] = hbt.vbe(current, model, corner.temp + rise)
    value = parts["a"] - parts["b"]
    ideal = hbt.emission(model, corner.temp) * corner.vt * math.log(count_b / count_a)
    re = hbt.emitter_resistance(model, corner.temp)
    re_term = half / count_a * re - half / count_b * re
    return {"static": value, "threshold": value, "ideal": ideal, "re_term": re_term, "heating": value - ideal - re_term}


# offset

def instance_sigma(current, corner, nx=1):
    """Vbe sigma of one instance from the kit's area draw: nF VT, I r_e and high injection together."""
    return AREA_SIGMA * hbt.area_sensitivity(current, hbt.params(nx, corner), corner.temp)["total"]


def offset_sigma(spec, corner, counts, sizes, load, nx=1):
    """Input-referred offset sigma: the preamplifier's pair and loads, and the latch's terms over its gain."""
    half = spec.pre_tail / 2
    sense = math.sqrt(sum(instance_sigma(half / count, corner, nx) ** 2 / count for count in counts))
    gain = pre_gain(spec, corner, counts, load, nx)
    resistance = load * resistance_scale(corner)
    each = pdk.rppd_mismatch(sizes.pre_load_w, sizes.pre_load_l) / math.sqrt(sizes.pre_load_count)
    loads = math.sqrt(2) * each * resistance * half / gain

    # the latch, referred to the master's input
    master_half = master_current(spec) / 2
    master_sense = math.sqrt(2 / sizes.sense_a) * instance_sigma(master_half / sizes.sense_a, corner, sizes.sense_nx)
    regen = math.sqrt(2 / sizes.regen_count) * instance_sigma(master_half / sizes.regen_count, corner,
                                                               sizes.regen_nx) * REGEN_REFERRAL
    latch = math.sqrt(master_sense ** 2 + regen ** 2 + LATCH_OTHER ** 2)
    total = math.sqrt(sense ** 2 + loads ** 2 + (latch / gain) ** 2)
    return {"sigma": total, "sense": sense, "load": loads, "latch": latch / gain, "latch_own": latch,
            "master_sense": master_sense, "regen": regen, "gain": gain}


# summing node

def input_capacitance(spec, corner, counts, load, nx=1):
    """Capacitance on each input at balance: Cbc times (1 + the preamplifier's gain) and half the Cbe, at low
    frequency, and the large side's at 6 GHz, where the preamplifier's own output pole cuts the Miller term."""
    gain = pre_gain(spec, corner, counts, load, nx)
    half = spec.pre_tail / 2
    found = {}
    for side, count in zip("ab", counts):
        cbe = tables.be_capacitance(half / count, nx, corner)
        found[side] = count * (tables.bc_capacitance(half / count, nx, corner) * (1 + gain) + cbe / 2)
    sizes = first_cut_devices(spec, counts, load)
    tau = load * resistance_scale(corner) * pre_output_capacitance(spec, corner, counts, sizes, nx)[1]
    cut = gain / (1 + (2 * math.pi * NODE_BANDWIDTH * tau) ** 2)
    count = counts[1]
    found["b_node"] = count * (tables.bc_capacitance(half / count, nx, corner) * (1 + cut)
                               + tables.be_capacitance(half / count, nx, corner) / 2)
    return found


def node_budget(spec, large_side_cap, comparator_current):
    """The R_S that a comparator's large side at balance implies for 6 GHz at cold_low, and the slice current at
    fast that it costs: summer and taps scale with 1 / R_S, the other blocks are the plan's."""
    cold = pdk.CORNERS["cold_low"]
    node = large_side_cap + NODE_OTHER_CAP
    resistance_cold = 1 / (2 * math.pi * NODE_BANDWIDTH * node)
    resistance = resistance_cold / resistance_scale(cold)
    fast = resistance * resistance_scale(pdk.CORNERS["fast"])
    summer, taps = SUMMER_SWING / fast, 3 * TAP_STEP / fast
    total = summer + taps + 3 * comparator_current + sum(SLICE_FIXED.values())
    return {"node_ff": node * 1e15, "rs_ohm": resistance, "summer_ma": summer * 1e3, "taps_ma": taps * 1e3,
            "slice_ma": total * 1e3, "slice_mw": total * pdk.CORNERS["fast"].vdd * 1e3}


def latch_wiring(sizes, output=False):
    """Wiring on each master output (or slave output): a fixed part and a share a regenerative instance."""
    base, each = (OUT_WIRING_BASE, OUT_WIRING_EACH) if output else (MASTER_WIRING_BASE, MASTER_WIRING_EACH)
    return base + each * sizes.regen_count


def clock_to_output(spec, corner, sizes, fanout=FANOUT_CAP):
    """Clock-to-output delay into a load of fanout. At the CKP edge the master regenerates and the slave, in
    track, follows it, so the delay is ln 2 R_M C_M of the master's outputs, ln 2 R_L C_out of the slave's,
    and 1 / (2 pi fT) of the slave's sense pair and of each regenerative pair, at their share of the tails.
    Cbe, Cbc and fT come from the characterisation tables, the collector-substrate capacitance cjcp from the
    model card and the wiring from the extracted layouts."""
    sense = hbt.params(sizes.slave_nx, corner)
    regen = hbt.params(sizes.regen_nx, corner)
    master = hbt.params(sizes.sense_nx, corner)
    half, master_half = spec.tail / 2, master_current(spec) / 2
    sense_current, regen_current = half / sizes.slave_count, half / sizes.regen_count
    master_regen, master_sense = master_half / sizes.regen_count, master_half / sizes.sense_a
    cout = (sizes.slave_count * (tables.bc_capacitance(sense_current, sizes.slave_nx, corner) + sense["cjcp"])
            + sizes.regen_count * (tables.bc_capacitance(regen_current, sizes.regen_nx, corner) + regen["cjcp"])
            + sizes.regen_count * tables.be_capacitance(regen_current, sizes.regen_nx, corner) / 2
            + latch_wiring(sizes, output=True) + fanout)

    # the master's outputs carry its own pairs, the slave's sense pair and the neutralising junctions
    cmaster = (sizes.sense_a * (tables.bc_capacitance(master_sense, sizes.sense_nx, corner) + master["cjcp"])
               + sizes.regen_count * (tables.bc_capacitance(master_regen, sizes.regen_nx, corner) + regen["cjcp"]
                                      + tables.be_capacitance(master_regen, sizes.regen_nx, corner) / 2)
               + sizes.slave_count * (tables.be_capacitance(sense_current, sizes.slave_nx, corner) / 2
                                      + 2 * tables.bc_capacitance(sense_current, sizes.slave_nx, corner))
               + latch_wiring(sizes))
    return (math.log(2) * (load_resistance_at(spec, corner, master=True) * cmaster + load_resistance_at(spec, corner) * cout)
            + tables.transit(sense_current, sizes.slave_nx, corner) + tables.transit(regen_current, sizes.regen_nx, corner)
            + tables.transit(master_regen, sizes.regen_nx, corner))


# operating points

def operating_points(spec, corner, sizes, counts):
    """Node voltages of the comparator in each clock phase, output state and input extreme."""
    vdd = corner.vdd
    swing = load_resistance_at(spec, corner) * spec.tail
    inner = load_resistance_at(spec, corner, master=True) * master_current(spec)
    pre_load = sizes.pre_load_r * resistance_scale(corner)
    temp = corner.temp
    models = {nx: hbt.params(nx, corner) for nx in {sizes.pre_nx, sizes.sense_nx, sizes.regen_nx, sizes.clock_nx,
                                                   sizes.slave_nx, sizes.trim_sign_nx}}
    vt = hbt.emission(models[sizes.clock_nx], temp) * corner.vt
    leak = spec.tail * math.exp(-2 * CLOCK_SWING / vt)
    clock_high, clock_low = vdd - CLOCK_CM + CLOCK_SWING, vdd - CLOCK_CM - CLOCK_SWING
    tail = clock_high - hbt.vbe(spec.tail, models[sizes.clock_nx], temp)
    master_tail = clock_high - hbt.vbe(master_current(spec), models[sizes.clock_nx], temp)
    input_cm = vdd - SUMMING_CM
    unit = sizes.trim_unit_w / sizes.pre_tail_w * spec.pre_tail
    states = []
    for phase in ("master_track", "master_hold"):
        for master in (+1, -1):
            for drive in (+1, -1):
                nets = {"VDD": vdd, "VSS": 0.0, "TM": master_tail, "TS": tail, "VBN": 0.0}
                nets["INP"] = input_cm + drive * INPUT_SWING / 2
                nets["INN"] = input_cm - drive * INPUT_SWING / 2

                # the preamplifier fully switched by the input, with no trim current
                small = counts[0] if drive > 0 else counts[1]
                nets["EP"] = input_cm + INPUT_SWING / 2 - hbt.vbe(spec.pre_tail / small, models[sizes.pre_nx], temp)
                low = vdd - pre_load * spec.pre_tail
                nets["PP"], nets["PN"] = (vdd, low) if drive > 0 else (low, vdd)

                nets["MP"], nets["MN"] = (vdd, vdd - inner) if master > 0 else (vdd - inner, vdd)
                nets["OUTP"], nets["OUTN"] = (vdd, vdd - swing) if master > 0 else (vdd - swing, vdd)
                top = max(nets["PP"], nets["PN"])
                if phase == "master_track":
                    nets["CKN"], nets["CKP"] = clock_high, clock_low
                    nets["ESM"] = top - hbt.vbe(master_current(spec) / sizes.sense_a, models[sizes.sense_nx], temp)
                    nets["ERM"] = vdd - hbt.vbe(leak, models[sizes.regen_nx], temp)
                    nets["ESS"] = vdd - hbt.vbe(leak, models[sizes.slave_nx], temp)
                    nets["ERS"] = vdd - hbt.vbe(spec.tail / sizes.regen_count, models[sizes.regen_nx], temp)
                else:
                    nets["CKP"], nets["CKN"] = clock_high, clock_low
                    nets["ESM"] = top - hbt.vbe(leak / sizes.sense_a, models[sizes.sense_nx], temp)
                    nets["ERM"] = vdd - hbt.vbe(master_current(spec) / sizes.regen_count, models[sizes.regen_nx], temp)
                    nets["ESS"] = vdd - hbt.vbe(spec.tail / sizes.slave_count, models[sizes.slave_nx], temp)
                    nets["ERS"] = vdd - hbt.vbe(leak, models[sizes.regen_nx], temp)

                # the trim DAC at one unit, where its common emitter TRK sits highest
                nets["SGP"], nets["SGN"] = vdd - TRIM_SIGN_LIFT, vdd - TRIM_SIGN_LIFT - TRIM_SIGN_DROP
                nets["TRK"] = nets["SGP"] - hbt.vbe(unit, models[sizes.trim_sign_nx], temp)
                states.append((f"{phase} master{'+' if master > 0 else '-'} input{'+' if drive > 0 else '-'}", nets))
    return states


def vce_listing(cell, states):
    """The largest Vce of every npn13G2 over the operating points, with the state that gives it."""
    listing = []
    for device in cell.devices:
        if device.model != "npn13G2" or device.is_dummy:
            continue
        worst = max(((nets[device.pins["c"]] - nets[device.pins["e"]], name) for name, nets in states))
        listing.append((device.name, worst[0], worst[1]))
    return listing


# choice of the preamplifier

def tail_fingers(current, what="tail"):
    """Whole 8 um fingers of a tail mirror for a current, a multiple of the reference's."""
    ratio = round(current / REFERENCE_CURRENT)
    if ratio < 1 or abs(ratio * REFERENCE_CURRENT - current) > 1e-9:
        raise SizingError(f"{what} current {current * 1e3:g} mA is not a whole multiple of the "
                          f"{REFERENCE_CURRENT * 1e6:g} uA reference")
    width = pdk.hv_nmos_width(current, TAIL_OVERDRIVE, 1e-6, "ss")
    return math.ceil(math.ceil(width / TAIL_FINGER) / ratio) * ratio


def first_cut_devices(spec, counts, load):
    """Devices for a preamplifier pair of counts (INP side first) with a typ load of R_P."""
    fingers = tail_fingers(spec.tail, "slave tail")
    master_fingers = tail_fingers(master_current(spec), "master tail")
    pre_fingers = tail_fingers(spec.pre_tail, "preamplifier tail")
    load_w = 2e-6
    load_count = 2
    return latch_cell.LatchDevices(
        pre_a=counts[0], pre_b=counts[1], pre_nx=1, pre_load_r=load, pre_load_count=PRE_LOAD_COUNT, pre_load_w=PRE_LOAD_W,
        pre_load_l=pdk.rppd_length(load * PRE_LOAD_COUNT, PRE_LOAD_W),
        pre_tail_w=round(pre_fingers * TAIL_FINGER, 12), pre_tail_ng=pre_fingers,
        sense_a=MASTER_COUNT, sense_b=MASTER_COUNT, sense_nx=1, regen_nx=1, clock_nx=1, slave_nx=1,
        regen_count=spec.regen or REGEN_COUNT, slave_count=2, load_count=load_count, load_w=load_w,
        load_l=pdk.rppd_length(load_resistance(spec) * load_count, load_w),
        master_load_l=pdk.rppd_length(master_resistance(spec) * load_count, load_w),
        tail_w=round(fingers * TAIL_FINGER, 12), tail_l=1e-6, tail_ng=fingers,
        master_tail_w=round(master_fingers * TAIL_FINGER, 12), master_tail_ng=master_fingers)


def evaluate(spec, corners, counts):
    """A preamplifier plan's figures: its load for the gain target, the worst threshold error over the corners,
    and the offset sigma, gain and tau at slow."""
    slow = pdk.CORNERS["slow"]
    load = load_for_gain(spec, counts, PRE_GAIN_TARGET)
    sizes = first_cut_devices(spec, counts, load)
    target = abs(spec.threshold)
    worst = max(abs(threshold(spec, corner, counts, load)["threshold"] - target) for corner in corners) \
        if spec.threshold else 0.0
    return {"counts": counts, "load": load, "worst": worst,
            "sigma": offset_sigma(spec, slow, counts, sizes, load)["sigma"],
            "gain": pre_gain(spec, slow, counts, load), "tau": pre_tau(spec, slow, counts, load, sizes)}


def choose_plan(spec, corners):
    """The preamplifier's sense pair (small side first) and typ load: the gain at slow on its target, tau at slow
    within its limit, then the threshold error and the offset at slow each against its design target, the worse
    of the two as small as can be."""
    if spec.sense:
        plans = [tuple(sorted(spec.sense))]
    elif spec.threshold == 0:
        plans = [(count, count) for count in PRE_EQUAL]
    else:
        plans = [(small, large) for small in PRE_SMALL for large in range(small + 1, PRE_LIMIT - small + 1)
                 if not (small % 2 and large % 2)]
    limit = tau_limit(spec)
    found = []
    for counts in plans:
        # a pair whose instances run below the characterisation tables is passed over
        try:
            found.append(evaluate(spec, corners, counts))
        except tables.TableError as error:
            if spec.sense or "outside" not in str(error):
                raise
    if not found:
        raise SizingError("no sense pair lies within the characterisation tables' currents")
    fitting = [each for each in found if each["tau"] <= limit]
    if not fitting:
        best = min(found, key=lambda each: each["tau"])
        raise SizingError(f"no preamplifier meets tau_P <= {limit * 1e12:.1f} ps at slow with a gain of "
                          f"{PRE_GAIN_TARGET:g}: the fastest, {best['counts'][0]}:{best['counts'][1]}, has "
                          f"{best['tau'] * 1e12:.1f} ps")
    if spec.threshold == 0:
        meeting = [each for each in fitting if each["sigma"] <= SIGMA_TARGET]
        return (meeting[0] if meeting else min(fitting, key=lambda each: each["sigma"]))

    def key(each):
        score = max(each["worst"] / THRESHOLD_TARGET, each["sigma"] / SIGMA_TARGET)
        return (round(score, 2), round(each["worst"] * 2e3) / 2e3, sum(each["counts"]))
    return min(fitting, key=key)


def size_latch(spec: LatchSpec, generator: str):
    """Size the comparator and return the typed cell with its predictions at every corner."""
    corners = list(pdk.CORNERS.values())
    plan = choose_plan(spec, corners)
    counts, load = plan["counts"], plan["load"]
    wired = counts if spec.threshold >= 0 else counts[::-1]
    sizes = first_cut_devices(spec, wired, load)

    # predict from the load as drawn, its length on the grid
    load = pdk.rppd_resistance(sizes.pre_load_w, sizes.pre_load_l, "typ", 27.0) / sizes.pre_load_count
    sizes = latch_cell.LatchDevices(**{**sizes.__dict__, "pre_load_r": load})
    unit_w, unit = trim_unit_width(spec, sizes, wired)
    base = unit * latch_cell.TRIM_BASE_UNITS
    sign_l = pdk.rppd_length(TRIM_SIGN_DROP / base, sizes.trim_sign_w)
    common_l = pdk.rppd_length(TRIM_SIGN_LIFT / base, sizes.trim_sign_w)
    sizes = latch_cell.LatchDevices(**{**sizes.__dict__, "trim_unit_w": unit_w, "trim_sign_l": sign_l,
                                       "trim_common_l": common_l})
    name = spec.name or ("cmp_zero" if spec.threshold == 0 else "cmp_thr")
    reference_fingers = sizes.tail_ng // round(spec.tail / REFERENCE_CURRENT)
    bias = {"reference_current": REFERENCE_CURRENT, "reference_w": reference_fingers * TAIL_FINGER,
            "reference_l": sizes.tail_l, "reference_ng": reference_fingers}
    cell_spec = {"swing": spec.swing, "rate": spec.rate, "threshold": spec.threshold, "tail": spec.tail,
                 "master_tail": master_current(spec), "pre_tail": spec.pre_tail, "pre_load": load,
                 "load": load_resistance(spec), "master_swing": master_swing(spec), "trim_unit": unit}
    cell = latch_cell.build(name, generator, sizes, {}, cell_spec, bias)
    limit = tau_limit(spec)

    # predict every corner
    predictions = {}
    for corner in corners:
        found = threshold(spec, corner, counts, load)
        sigma = offset_sigma(spec, corner, counts, sizes, load)
        capacitance = input_capacitance(spec, corner, counts, load)
        outputs = pre_output_capacitance(spec, corner, counts, sizes)
        gain = pre_gain(spec, corner, counts, load)
        tau = pre_tau(spec, corner, counts, load, sizes)
        listing = vce_listing(cell, operating_points(spec, corner, sizes, wired))
        predicted = math.copysign(found["threshold"], spec.threshold) if spec.threshold else 0.0
        trim = trim_figures(spec, corner, wired, unit)
        if min(trim["range_up"], trim["range_down"]) < TRIM_RANGE_ROW:
            raise SizingError(f"the trim reaches only {min(trim['range_up'], trim['range_down']) * 1e3:.1f} mV at "
                              f"{corner.name}, under the {TRIM_RANGE_ROW * 1e3:.0f} mV row")
        if corner.name == "slow" and gain < PRE_GAIN_LIMIT:
            raise SizingError(f"the preamplifier's gain at slow is {gain:.2f}, under {PRE_GAIN_LIMIT:g}")
        if corner.name == "slow" and tau > limit:
            raise SizingError(f"the preamplifier's tau_P at slow is {tau * 1e12:.1f} ps, over {limit * 1e12:.1f} ps")
        # the trim DAC's base levels and standing current flow at every code
        supply = spec.pre_tail + spec.tail + master_current(spec) + unit * (latch_cell.TRIM_BASE_UNITS
                                                                            + 1 / latch_cell.TRIM_BLEED)
        budget = node_budget(spec, input_capacitance(spec, pdk.CORNERS["cold_low"], counts, load)["b_node"],
                             supply + unit * 15)
        predictions[corner.name] = {
            "pre_tail_ma": spec.pre_tail * 1e3, "pre_load_ohm": load * resistance_scale(corner),
            "tail_ma": spec.tail * 1e3, "master_tail_ma": master_current(spec) * 1e3,
            "load_ohm": load_resistance_at(spec, corner),
            "master_load_ohm": load_resistance_at(spec, corner, master=True),
            "n_small": counts[0], "n_large": counts[1], "ratio": counts[1] / counts[0],
            "static_threshold_mv": math.copysign(found["static"], spec.threshold) * 1e3 if spec.threshold else 0.0,
            "threshold_mv": predicted * 1e3,
            "threshold_error_mv": (predicted - spec.threshold) * 1e3,
            "ideal_mv": found["ideal"] * 1e3, "re_term_mv": found["re_term"] * 1e3,
            "heating_mv": found["heating"] * 1e3,
            "pre_gain": gain, "pre_tau_ps": tau * 1e12,
            "pre_out_small_ff": outputs[0] * 1e15, "pre_out_large_ff": outputs[1] * 1e15,
            "sigma_mv": sigma["sigma"] * 1e3, "sigma_sense_mv": sigma["sense"] * 1e3,
            "sigma_load_mv": sigma["load"] * 1e3, "sigma_latch_mv": sigma["latch"] * 1e3,
            "sigma_latch_own_mv": sigma["latch_own"] * 1e3, "sigma_master_sense_mv": sigma["master_sense"] * 1e3,
            "sigma_regen_mv": sigma["regen"] * 1e3,
            "track_gain": track_gain(spec, corner, sizes),
            "cin_small_ff": capacitance["a"] * 1e15, "cin_large_ff": capacitance["b"] * 1e15,
            "cin_large_node_ff": capacitance["b_node"] * 1e15,
            "node_ff": budget["node_ff"], "rs_ohm": budget["rs_ohm"], "slice_ma": budget["slice_ma"],
            "slice_mw": budget["slice_mw"],
            "clock_to_output_ps": clock_to_output(spec, corner, sizes) * 1e12,
            "clock_to_output_unloaded_ps": clock_to_output(spec, corner, sizes, fanout=0.0) * 1e12,
            "vce_max_v": max(vce for _, vce, _ in listing),
            "trim_lsb_ua": unit * 1e6, "trim_full_scale_ma": unit * TRIM_CODES * 1e3,
            **{f"trim_{key}_mv": value * 1e3 for key, value in trim.items()},
            "supply_ma": supply * 1e3,
            "power_mw": supply * corner.vdd * 1e3,
        }
    return latch_cell.build(name, generator, sizes, predictions, cell.spec, bias), {
        corner: vce_listing(cell, operating_points(spec, pdk.CORNERS[corner], sizes, wired)) for corner in pdk.CORNERS}
