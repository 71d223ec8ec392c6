# Master-slave latch sizing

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
SENSE_LIMIT = 42          # instances on the summing node per comparator
SMALL_LIMIT = 8
ZERO_LIMIT = 12           # instances a side of an equal pair
MASTER_TAIL_FACTOR = 2.0  # master tail over the slave's: a faster master keeps less of the last decision
REGEN_COUNT = 4           # regenerative pair instances a side
DEGENERATION_COUNT = 4
DEGENERATION_WIDTH = 2e-6
MASTER_FRACTION = 0.4     # master swing as a share of the output swing
TRIM_CODES = 31           # largest magnitude of the sign and 5-bit magnitude code
TRIM_FULL_SCALE = 0.45    # full scale stays below this share of the master tail
TRIM_STEP_TARGET = 1.5e-3 # end-code step at slow, under the 2 mV row by the clocked method's and the sources' spread
TRIM_RANGE_ROW = 20e-3    # the specification's smallest range, each sign, at every corner
TRIM_GRID = 0.01e-6       # unit source width grid
TRIM_SIGN_DROP = 0.5      # the sign pair's idle base below VDD, at typ

# Clocked threshold over the static one, from the comparator bench on the extracted cells of 4 against 36 with
# the balancing devices on VDD and a 2 mA master: 0.969 at fast and 0.959 at slow (the schematic of 3 against
# 24 at 1 mA gave 0.992 and 0.993). The 1.04 to 1.08 of the earlier cells came from the balancing devices'
# coupling of the common emitter into one output.
CLOCKED_FACTOR = 0.964

# The regenerative pair's offset reaches the input almost undivided, not divided by the track gain: the
# master's held difference decays while the clock pair hands the tail over, and the regenerative pair's
# offset current acts in that window. Mismatch on the regenerative pair alone (schematic cmp_thr and
# cmp_zero at slow, 12 fixed seeds, 4 instances a side) gave 1.00 to 1.27 times the pair's own sigma.
REGEN_REFERRAL = 1.1

# The I R_E part of a degenerated small side counts only about 0.7 of its static value in clocked operation,
# because the threshold is set while the tail current leaves the sense pair. Clocked bench runs of a 6 against
# 20 pair with 55 ohm at the four corners (schematic) gave 0.67 to 0.73; it did not narrow the corner spread.
DEGENERATION_CLOCKED = 0.7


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
    degeneration: float = 0.0
    regen: int = 0
    master_tail: float = 0.0

    def __post_init__(self):
        if not self.swing > 0:
            raise SizingError(f"swing must be positive, not {self.swing:g} V")
        if not self.rate > 0:
            raise SizingError(f"rate must be positive, not {self.rate:g}")
        if not self.tail > 0:
            raise SizingError(f"tail current must be positive, not {self.tail:g} A")
        if self.master_swing < 0 or self.master_swing > self.swing:
            raise SizingError(f"master swing {self.master_swing * 1e3:g} mV must lie between 0 (the default share "
                              f"of the swing) and the swing")
        if self.sense and (len(self.sense) != 2 or min(self.sense) < 1 or (self.sense[0] % 2 and self.sense[1] % 2)):
            raise SizingError(f"sense pair {self.sense} must be two counts of at least 1, not both odd")
        if self.master_tail < 0:
            raise SizingError(f"master tail current must be positive, not {self.master_tail:g} A")
        if self.regen < 0 or self.regen == 1:
            raise SizingError(f"the regenerative pair takes at least 2 instances a side, not {self.regen}")
        if self.degeneration < 0:
            raise SizingError(f"degeneration must be 0 (none) or a positive resistance, not {self.degeneration:g} ohm")
        if self.threshold == 0 and self.degeneration > 0:
            raise SizingError("a 0 mV comparator has an equal sense pair, with no small side to degenerate")
        if abs(self.threshold) >= self.swing:
            raise SizingError(f"threshold {self.threshold * 1e3:+.1f} mV must be smaller in magnitude than the "
                              f"swing {self.swing * 1e3:.0f} mV")


def master_current(spec: LatchSpec) -> float:
    """The master's tail current, twice the slave's unless given."""
    return spec.master_tail or spec.tail * MASTER_TAIL_FACTOR


def load_resistance(spec: LatchSpec) -> float:
    return spec.swing / spec.tail


def master_swing(spec: LatchSpec) -> float:
    """The master's swing: it drives only the slave, and a smaller swing settles faster in track."""
    return spec.master_swing or spec.swing * MASTER_FRACTION


def master_resistance(spec: LatchSpec) -> float:
    return master_swing(spec) / master_current(spec)


def track_gain(spec, corner, counts, nx=1, degeneration=0.0):
    """Differential small-signal gain of the master in track at balance, with the emitter resistances."""
    model = hbt.params(nx, corner)
    count_a, count_b = counts
    half = master_current(spec) / 2
    resistance = load_resistance_at(spec, corner, master=True)
    nvt = hbt.emission(model, corner.temp) * corner.vt
    re = hbt.emitter_resistance(model, corner.temp)
    return resistance * half / (nvt + half * (re / count_a + re / count_b + degeneration) / 2)


def trim_shift(spec, corner, wired, current, nx=1, degeneration=0.0):
    """DC threshold shift in track from a current sunk from one master output, in V.

    wired counts the INP side first. A positive current is sunk from MP, which side B pulls down, so side A
    must carry it: the threshold rises by about 2 nF VT atanh(I_t / I_M) plus the emitter resistances'
    share. A negative current is sunk from MN. A degenerated small side (A) adds its I R_E.
    """
    count_a, count_b = wired
    model = hbt.params(nx, corner)
    total = master_current(spec)
    if abs(current) >= total:
        raise SizingError(f"a trim current of {abs(current) * 1e3:.3f} mA is not below the master tail")

    def balance(trim):
        side_a, side_b = (total + trim) / 2, (total - trim) / 2
        return (hbt.vbe(side_a / count_a, model, corner.temp) - hbt.vbe(side_b / count_b, model, corner.temp)
                + side_a * degeneration)
    return balance(current) - balance(0.0)


def trim_figures(spec, corner, wired, unit, degeneration=0.0):
    """Predicted steps at the centre and end codes and the range of each sign, in V."""
    def shift(code):
        return trim_shift(spec, corner, wired, code * unit, degeneration=degeneration)
    return {"step_centre_up": shift(1) - shift(0), "step_end_up": shift(TRIM_CODES) - shift(TRIM_CODES - 1),
            "step_centre_down": shift(0) - shift(-1), "step_end_down": shift(1 - TRIM_CODES) - shift(-TRIM_CODES),
            "range_up": shift(TRIM_CODES), "range_down": -shift(-TRIM_CODES)}


def trim_unit_width(spec, sizes, wired):
    """Width of the trim DAC's unit source: the largest on the grid whose end-code step at slow meets the target,
    with full scale below TRIM_FULL_SCALE of the master tail. The unit mirrors VBN at the tail's density."""
    density = sizes.master_tail_w / master_current(spec)
    slow = pdk.CORNERS["slow"]
    width = math.floor((TRIM_FULL_SCALE * master_current(spec) / TRIM_CODES * density - 1e-15) / TRIM_GRID) * TRIM_GRID
    while width > TRIM_GRID / 2:
        found = trim_figures(spec, slow, wired, width / density)
        if max(found["step_end_up"], found["step_end_down"]) <= TRIM_STEP_TARGET:
            return round(width, 12), width / density
        width -= TRIM_GRID
    raise SizingError("no trim unit meets the end-code step target at slow")


def degeneration_at(sizes, corner) -> float:
    """The small side's emitter resistance at a corner: parallel rppd with their body and head coefficients."""
    count, width, length = sizes.degeneration_count, sizes.degeneration_w, sizes.degeneration_l
    if not count:
        return 0.0
    return pdk.rppd_resistance(width, length, corner.res, corner.temp) / count


def load_resistance_at(spec, corner, master=False):
    """R_L at a corner: the rppd drawn for typ, scaled by the corner's sheet resistance and temperature."""
    nominal = master_resistance(spec) if master else load_resistance(spec)
    scale = pdk.rppd_sheet(corner.res) / pdk.rppd_sheet("typ") * (1 + 170e-6 * (corner.temp - 27.0))
    return nominal * scale


def threshold(spec, corner, counts, nx=1, degeneration=0.0):
    """Input threshold of a sense pair of count_a (the small side, degenerated) against count_b instances at
    equal collector currents."""
    count_a, count_b = counts
    model = hbt.params(nx, corner)
    half = master_current(spec) / 2
    vdd = corner.vdd
    emitter = vdd - SUMMING_CM - hbt.vbe(half / count_a, model, corner.temp)
    vce = vdd - load_resistance_at(spec, corner, master=True) * half - emitter
    parts = {}
    for side, count in (("a", count_a), ("b", count_b)):
        current = half / count
        rise = hbt.self_heating(current, vce, model)
        parts[side] = hbt.vbe(current, model, corner.temp + rise)
        parts[f"rise_{side}"] = rise
    resistive = half * degeneration
    value = parts["a"] - parts["b"] + resistive
    ideal = hbt.emission(model, corner.temp) * corner.vt * math.log(count_b / count_a)
    re = hbt.emitter_resistance(model, corner.temp)
    re_term = half / count_a * re - half / count_b * re
    clocked = (value - resistive) * CLOCKED_FACTOR + resistive * DEGENERATION_CLOCKED
    return {"static": value, "threshold": clocked, "ideal": ideal, "re_term": re_term,
            "degeneration": resistive, "heating": value - ideal - re_term - resistive}


def offset_sigma(spec, corner, counts, sizes, nx=1):
    """Input-referred offset sigma from the per-instance area draw, the regenerative pair, the loads and the
    small side's emitter resistance."""
    count_a, count_b = counts
    half = master_current(spec) / 2
    model = hbt.params(nx, corner)
    sense = math.sqrt(sum((AREA_SIGMA * hbt.area_sensitivity(half / count, model, corner.temp)["total"]) ** 2 / count
                          for count in (count_a, count_b)))
    resistance = degeneration_at(sizes, corner)
    degeneration = 0.0
    if resistance:
        each = pdk.rppd_mismatch(sizes.degeneration_w, sizes.degeneration_l) / math.sqrt(sizes.degeneration_count)
        degeneration = half * resistance * each
    gain = track_gain(spec, corner, counts, nx, resistance)
    regen_model = hbt.params(sizes.regen_nx, corner)
    regen_each = AREA_SIGMA * hbt.area_sensitivity(half / sizes.regen_count, regen_model, corner.temp)["total"]
    regen = math.sqrt(2 / sizes.regen_count) * regen_each * REGEN_REFERRAL
    nvt = hbt.emission(model, corner.temp) * corner.vt
    each = pdk.rppd_mismatch(sizes.load_w, sizes.load_l) / math.sqrt(sizes.load_count)
    load = math.sqrt(2) * each * load_resistance_at(spec, corner, master=True) * half / gain
    total = math.sqrt(sense ** 2 + regen ** 2 + load ** 2 + degeneration ** 2)
    return {"sigma": total, "sense": sense, "regen": regen, "load": load, "degeneration": degeneration, "nvt": nvt}


def input_capacitance(spec, corner, counts, nx=1, degeneration=0.0):
    """Capacitance on each input at balance: Cbc times (1 + track gain) and half the Cbe of each instance."""
    gain = track_gain(spec, corner, counts, nx, degeneration)
    half = master_current(spec) / 2
    found = {}
    for side, count in zip("ab", counts):
        cbe = tables.be_capacitance(half / count, nx, corner)
        found[side] = count * (tables.bc_capacitance(half / count, nx, corner) * (1 + gain) + cbe / 2)
    return found


def clock_to_output(spec, corner, sizes, fanout=FANOUT_CAP):
    """Slave clock-to-output delay into a load of fanout: ln 2 R_L C_out plus 1 / (2 pi fT) of the slave's
    sense pair and of its regenerative pair, each at its share of the tail. Cbe, Cbc and fT come from the
    characterisation tables; the collector-substrate capacitance cjcp from the model card."""
    sense = hbt.params(sizes.slave_nx, corner)
    regen = hbt.params(sizes.regen_nx, corner)
    half = spec.tail / 2
    sense_current, regen_current = half / sizes.slave_count, half / sizes.regen_count
    cout = (sizes.slave_count * (tables.bc_capacitance(sense_current, sizes.slave_nx, corner) + sense["cjcp"])
            + sizes.regen_count * (tables.bc_capacitance(regen_current, sizes.regen_nx, corner) + regen["cjcp"])
            + sizes.regen_count * tables.be_capacitance(regen_current, sizes.regen_nx, corner) / 2 + fanout)
    return (math.log(2) * load_resistance_at(spec, corner) * cout + tables.transit(sense_current, sizes.slave_nx, corner)
            + tables.transit(regen_current, sizes.regen_nx, corner))


def operating_points(spec, corner, sizes, counts):
    """Node voltages of the latch in each clock phase, output state and input extreme."""
    vdd = corner.vdd
    swing = load_resistance_at(spec, corner) * spec.tail
    inner = load_resistance_at(spec, corner, master=True) * master_current(spec)
    temp = corner.temp
    models = {nx: hbt.params(nx, corner) for nx in {sizes.sense_nx, sizes.regen_nx, sizes.clock_nx, sizes.slave_nx,
                                                   sizes.trim_clock_nx}}
    vt = hbt.emission(models[sizes.clock_nx], temp) * corner.vt
    leak = spec.tail * math.exp(-2 * CLOCK_SWING / vt)
    clock_high, clock_low = vdd - CLOCK_CM + CLOCK_SWING, vdd - CLOCK_CM - CLOCK_SWING
    tail = clock_high - hbt.vbe(spec.tail, models[sizes.clock_nx], temp)
    master_tail = clock_high - hbt.vbe(master_current(spec), models[sizes.clock_nx], temp)
    input_cm = vdd - SUMMING_CM
    count_a = counts[0]
    states = []
    for phase in ("master_track", "master_hold"):
        for master in (+1, -1):
            for drive in (+1, -1):
                nets = {"VDD": vdd, "VSS": 0.0, "TM": master_tail, "TS": tail, "VBN": 0.0}
                nets["INP"] = input_cm + drive * INPUT_SWING / 2
                nets["INN"] = input_cm - drive * INPUT_SWING / 2
                nets["MP"], nets["MN"] = (vdd, vdd - inner) if master > 0 else (vdd - inner, vdd)
                nets["OUTP"], nets["OUTN"] = (vdd, vdd - swing) if master > 0 else (vdd - swing, vdd)
                if phase == "master_track":
                    nets["CKN"], nets["CKP"] = clock_high, clock_low
                    sense = hbt.vbe(master_current(spec) / count_a, models[sizes.sense_nx], temp)
                    nets["ESM"] = max(nets["INP"], nets["INN"]) - sense
                    nets["ERM"] = vdd - hbt.vbe(leak, models[sizes.regen_nx], temp)
                    nets["ESS"] = vdd - hbt.vbe(leak, models[sizes.slave_nx], temp)
                    nets["ERS"] = vdd - hbt.vbe(spec.tail / sizes.regen_count, models[sizes.regen_nx], temp)
                else:
                    nets["CKP"], nets["CKN"] = clock_high, clock_low
                    nets["ESM"] = max(nets["INP"], nets["INN"]) - hbt.vbe(leak / count_a, models[sizes.sense_nx], temp)
                    nets["ERM"] = vdd - hbt.vbe(master_current(spec) / sizes.regen_count, models[sizes.regen_nx], temp)
                    nets["ESS"] = vdd - hbt.vbe(spec.tail / sizes.slave_count, models[sizes.slave_nx], temp)
                    nets["ERS"] = vdd - hbt.vbe(leak, models[sizes.regen_nx], temp)
                # the trim DAC at full scale: QTC conducts while the master tracks, QTD while it holds; TRS sits
                # a diode drop below the sign pair's high base (VDD) in track and floats up to a leakage's Vbe
                # below it in hold, and QTD's collector TRV sits a diode drop below VDD at one unit's current
                # while QTD is off
                unit = sizes.trim_unit_w / sizes.master_tail_w * master_current(spec)
                full_scale = unit * TRIM_CODES
                clock_model = models[sizes.trim_clock_nx]
                nets["SGP"], nets["SGN"] = vdd, vdd - TRIM_SIGN_DROP
                nets["TRK"] = clock_high - hbt.vbe(full_scale, clock_model, temp)
                if phase == "master_track":
                    nets["TRS"] = vdd - hbt.vbe(full_scale, clock_model, temp)
                    nets["TRV"] = vdd - hbt.vbe(unit, clock_model, temp)
                else:
                    nets["TRS"] = vdd - hbt.vbe(leak, clock_model, temp)
                    nets["TRV"] = vdd - hbt.vbe(full_scale + unit, clock_model, temp)
                # the degenerated side's emitter sits above ESM by its share of the current times R_E
                small_input = nets["INP"] if counts[0] < counts[1] else nets["INN"]
                share = master_current(spec) if phase == "master_track" and small_input >= input_cm else 0.0
                nets["ESMA"] = nets["ESMB"] = nets["ESM"] + share * degeneration_at(sizes, corner)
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


def _centred(spec, corners, counts, nx, degeneration_ohm):
    """Worst clocked threshold error over the corners, with a degeneration drawn for the value."""
    sizes = first_cut_devices(spec, counts, degeneration_ohm)
    target = abs(spec.threshold)
    found = [threshold(spec, corner, counts, nx, degeneration_at(sizes, corner)) for corner in corners]
    return max(abs(each["threshold"] - target) for each in found)


def choose_plan(spec, corners, nx=1):
    """Instance counts of the sense pair, with the small side's emitter resistance as given: the threshold
    error and the offset at slow each against its design target, the worse of the two as small as can be."""
    if spec.threshold == 0 and spec.sense:
        return tuple(sorted(spec.sense)), 0.0
    if spec.threshold == 0:
        # the smallest pair that meets the target, or else the largest that the summing node allows
        for count in range(2, ZERO_LIMIT + 1, 2):
            sizes = first_cut_devices(spec, (count, count))
            if offset_sigma(spec, pdk.CORNERS["slow"], (count, count), sizes, nx)["sigma"] <= SIGMA_TARGET:
                return (count, count), 0.0
        return (ZERO_LIMIT, ZERO_LIMIT), 0.0

    # the small side sits on the input that must rise for the decision
    best = None
    plans = [tuple(sorted(spec.sense))] if spec.sense else [
        (small, large) for small in range(1, SMALL_LIMIT + 1) for large in range(small + 1, SENSE_LIMIT - small + 1)
        if not (small % 2 and large % 2)]
    for counts in plans:
        worst = _centred(spec, corners, counts, nx, spec.degeneration)
        sizes = first_cut_devices(spec, counts, spec.degeneration)
        sigma = offset_sigma(spec, pdk.CORNERS["slow"], counts, sizes, nx)["sigma"]
        key = (round(max(worst / THRESHOLD_TARGET, sigma / SIGMA_TARGET), 2), round(worst * 2e3) / 2e3, sum(counts))
        if best is None or key < best[0]:
            best = (key, counts)
    if best is None:
        raise SizingError(f"no sense pair reaches {spec.threshold * 1e3:+.1f} mV within {SENSE_LIMIT} instances")
    return best[1], spec.degeneration


def degeneration_devices(resistance):
    """Parallel rppd for the small side's emitter resistance at typ: count, width and length."""
    if resistance <= 0:
        return 0, 0.0, 0.0
    return DEGENERATION_COUNT, DEGENERATION_WIDTH, pdk.rppd_length(resistance * DEGENERATION_COUNT, DEGENERATION_WIDTH)


def tail_fingers(current):
    """Whole 8 um fingers of the tail mirror for a current, a multiple of the reference's."""
    ratio = round(current / REFERENCE_CURRENT)
    if ratio < 1 or abs(ratio * REFERENCE_CURRENT - current) > 1e-9:
        raise SizingError(f"tail current {current * 1e3:g} mA is not a whole multiple of the "
                          f"{REFERENCE_CURRENT * 1e6:g} uA reference")
    width = pdk.hv_nmos_width(current, TAIL_OVERDRIVE, 1e-6, "ss")
    return math.ceil(math.ceil(width / TAIL_FINGER) / ratio) * ratio


def first_cut_devices(spec, counts, degeneration=0.0):
    resistance = load_resistance(spec)
    emitter_count, emitter_w, emitter_l = degeneration_devices(degeneration)
    load_w = 2e-6
    load_count = 2

    # mirror the reference with whole fingers, the master's at its own current
    fingers = tail_fingers(spec.tail)
    master_fingers = tail_fingers(master_current(spec))
    return latch_cell.LatchDevices(
        sense_a=counts[0], sense_b=counts[1], sense_nx=1, regen_nx=1, clock_nx=1, slave_nx=1,
        regen_count=spec.regen or REGEN_COUNT, slave_count=2, load_count=load_count, load_w=load_w,
        load_l=pdk.rppd_length(resistance * load_count, load_w),
        master_load_l=pdk.rppd_length(master_resistance(spec) * load_count, load_w),
        tail_w=round(fingers * TAIL_FINGER, 12), tail_l=1e-6, tail_ng=fingers,
        degeneration_count=emitter_count, degeneration_w=emitter_w, degeneration_l=emitter_l,
        master_tail_w=round(master_fingers * TAIL_FINGER, 12), master_tail_ng=master_fingers)


def size_latch(spec: LatchSpec, generator: str):
    """Size the latch and return the typed cell with its predictions at every corner."""
    corners = list(pdk.CORNERS.values())
    counts, degeneration = choose_plan(spec, corners)
    sizes = first_cut_devices(spec, counts, degeneration)
    wired = counts if spec.threshold >= 0 else counts[::-1]
    sizes = latch_cell.LatchDevices(**{**sizes.__dict__, "sense_a": wired[0], "sense_b": wired[1]})
    unit_w, unit = trim_unit_width(spec, sizes, wired)
    sign_l = pdk.rppd_length(TRIM_SIGN_DROP / unit, sizes.trim_sign_w)
    sizes = latch_cell.LatchDevices(**{**sizes.__dict__, "trim_unit_w": unit_w, "trim_sign_l": sign_l})
    name = spec.name or ("cmp_zero" if spec.threshold == 0 else "cmp_thr")
    reference_fingers = sizes.tail_ng // round(spec.tail / REFERENCE_CURRENT)
    bias = {"reference_current": REFERENCE_CURRENT, "reference_w": reference_fingers * TAIL_FINGER,
            "reference_l": sizes.tail_l, "reference_ng": reference_fingers}
    cell = latch_cell.build(name, generator, sizes, {}, {
        "swing": spec.swing, "rate": spec.rate, "threshold": spec.threshold, "tail": spec.tail,
        "master_tail": master_current(spec),
        "load": load_resistance(spec), "master_swing": master_swing(spec), "degeneration": degeneration,
        "trim_unit": unit}, bias)

    # predict every corner
    predictions = {}
    for corner in corners:
        emitter = degeneration_at(sizes, corner)
        found = threshold(spec, corner, counts, degeneration=emitter)
        sigma = offset_sigma(spec, corner, counts, sizes)
        capacitance = input_capacitance(spec, corner, counts, degeneration=emitter)
        listing = vce_listing(cell, operating_points(spec, corner, sizes, wired))
        predicted = math.copysign(found["threshold"], spec.threshold) if spec.threshold else 0.0
        trim = trim_figures(spec, corner, wired, unit, emitter)
        if min(trim["range_up"], trim["range_down"]) < TRIM_RANGE_ROW:
            raise SizingError(f"the trim reaches only {min(trim['range_up'], trim['range_down']) * 1e3:.1f} mV at "
                              f"{corner.name}, under the {TRIM_RANGE_ROW * 1e3:.0f} mV row")
        predictions[corner.name] = {
            "tail_ma": spec.tail * 1e3, "master_tail_ma": master_current(spec) * 1e3,
            "load_ohm": load_resistance_at(spec, corner),
            "master_load_ohm": load_resistance_at(spec, corner, master=True),
            "n_small": counts[0], "n_large": counts[1], "ratio": counts[1] / counts[0],
            "static_threshold_mv": math.copysign(found["static"], spec.threshold) * 1e3 if spec.threshold else 0.0,
            "threshold_mv": predicted * 1e3,
            "threshold_error_mv": (predicted - spec.threshold) * 1e3,
            "ideal_mv": found["ideal"] * 1e3, "re_term_mv": found["re_term"] * 1e3,
            "heating_mv": found["heating"] * 1e3,
            "degeneration_ohm": emitter, "degeneration_mv": found["degeneration"] * 1e3,
            "sigma_degeneration_mv": sigma["degeneration"] * 1e3,
            "sigma_mv": sigma["sigma"] * 1e3, "sigma_sense_mv": sigma["sense"] * 1e3,
            "sigma_regen_mv": sigma["regen"] * 1e3, "sigma_load_mv": sigma["load"] * 1e3,
            "track_gain": track_gain(spec, corner, counts, degeneration=emitter),
            "cin_small_ff": capacitance["a"] * 1e15, "cin_large_ff": capacitance["b"] * 1e15,
            "clock_to_output_ps": clock_to_output(spec, corner, sizes) * 1e12,
            "clock_to_output_unloaded_ps": clock_to_output(spec, corner, sizes, fanout=0.0) * 1e12,
            "vce_max_v": max(vce for _, vce, _ in listing),
            "trim_lsb_ua": unit * 1e6, "trim_full_scale_ma": unit * TRIM_CODES * 1e3,
            **{f"trim_{key}_mv": value * 1e3 for key, value in trim.items()},
            "supply_ma": (spec.tail + master_current(spec)) * 1e3,
            "power_mw": (spec.tail + master_current(spec)) * corner.vdd * 1e3,
        }
    return latch_cell.build(name, generator, sizes, predictions, cell.spec, bias), {
        corner: vce_listing(cell, operating_points(spec, pdk.CORNERS[corner], sizes, wired)) for corner in pdk.CORNERS}
