# Master-slave latch sizing

import math
from dataclasses import dataclass

from kumcml import pdk
from kumcml.cells import latch as latch_cell
from kumcml.sizing import hbt

SUMMING_CM = 0.2          # summing node below VDD
CLOCK_CM = 0.92           # clock pair bases below VDD, from the clock buffer's followers
CLOCK_SWING = 0.15        # single-ended clock amplitude at the clock pair
INPUT_SWING = 0.15        # largest differential input at the summing node
FANOUT_CAP = 10e-15       # next stage and wiring on each slave output
VCE_RULE = 1.3
SIGMA_TARGET = 2.5e-3     # design target at the slow corner
AREA_SIGMA = 0.1          # the kit's per-instance area draw
REFERENCE_CURRENT = 100e-6
TAIL_FINGER = 8e-6
TAIL_OVERDRIVE = 0.4
SENSE_LIMIT = 32          # instances on the summing node per comparator
MASTER_FRACTION = 0.4     # master swing as a share of the output swing

# Clocked threshold over the static one, from the comparator bench on schematic netlists at the four corners
# with 3 against 24 and balanced master outputs: 1.04 to 1.06 at a 150 mV master swing, 1.05 to 1.08 at the
# 120 mV default. The static equations leave out what causes it, so the factor stands in for a model.
CLOCKED_FACTOR = 1.058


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
        if abs(self.threshold) >= self.swing:
            raise SizingError(f"threshold {self.threshold * 1e3:+.1f} mV must be smaller in magnitude than the "
                              f"swing {self.swing * 1e3:.0f} mV")


def load_resistance(spec: LatchSpec) -> float:
    return spec.swing / spec.tail


def master_swing(spec: LatchSpec) -> float:
    """The master's swing: it drives only the slave, and a smaller swing settles faster in track."""
    return spec.master_swing or spec.swing * MASTER_FRACTION


def master_resistance(spec: LatchSpec) -> float:
    return master_swing(spec) / spec.tail


def track_gain(spec, corner, counts, nx=1):
    """Differential small-signal gain of the master in track at balance, with the emitter resistances."""
    model = hbt.params(nx, corner)
    count_a, count_b = counts
    half = spec.tail / 2
    resistance = load_resistance_at(spec, corner, master=True)
    nvt = hbt.emission(model, corner.temp) * corner.vt
    re = hbt.emitter_resistance(model, corner.temp)
    return resistance * half / (nvt + half * (re / count_a + re / count_b) / 2)


def load_resistance_at(spec, corner, master=False):
    """R_L at a corner: the rppd drawn for typ, scaled by the corner's sheet resistance and temperature."""
    nominal = master_resistance(spec) if master else load_resistance(spec)
    scale = pdk.rppd_sheet(corner.res) / pdk.rppd_sheet("typ") * (1 + 170e-6 * (corner.temp - 27.0))
    return nominal * scale


def threshold(spec, corner, counts, nx=1):
    """Input threshold of a sense pair of count_a against count_b instances at equal collector currents."""
    count_a, count_b = counts
    model = hbt.params(nx, corner)
    half = spec.tail / 2
    vdd = corner.vdd
    emitter = vdd - SUMMING_CM - hbt.vbe(half / count_a, model, corner.temp)
    vce = vdd - load_resistance_at(spec, corner, master=True) * half - emitter
    parts = {}
    for side, count in (("a", count_a), ("b", count_b)):
        current = half / count
        rise = hbt.self_heating(current, vce, model)
        parts[side] = hbt.vbe(current, model, corner.temp + rise)
        parts[f"rise_{side}"] = rise
    value = parts["a"] - parts["b"]
    ideal = hbt.emission(model, corner.temp) * corner.vt * math.log(count_b / count_a)
    re = hbt.emitter_resistance(model, corner.temp)
    return {"static": value, "threshold": value * CLOCKED_FACTOR, "ideal": ideal,
            "re_term": half / count_a * re - half / count_b * re,
            "heating": value - ideal - (half / count_a * re - half / count_b * re)}


def offset_sigma(spec, corner, counts, sizes, nx=1):
    """Input-referred offset sigma from the per-instance area draw, the regenerative pair and the loads."""
    count_a, count_b = counts
    half = spec.tail / 2
    model = hbt.params(nx, corner)
    sense = math.sqrt(sum((AREA_SIGMA * hbt.area_sensitivity(half / count, model, corner.temp)["total"]) ** 2 / count
                          for count in (count_a, count_b)))
    gain = track_gain(spec, corner, counts, nx)
    regen_model = hbt.params(sizes.regen_nx, corner)
    regen_each = AREA_SIGMA * hbt.area_sensitivity(half / sizes.regen_count, regen_model, corner.temp)["total"]
    regen = math.sqrt(2 / sizes.regen_count) * regen_each / gain
    nvt = hbt.emission(model, corner.temp) * corner.vt
    each = pdk.rppd_mismatch(sizes.load_w, sizes.load_l) / math.sqrt(sizes.load_count)
    load = math.sqrt(2) * each * load_resistance_at(spec, corner, master=True) * half / gain
    total = math.sqrt(sense ** 2 + regen ** 2 + load ** 2)
    return {"sigma": total, "sense": sense, "regen": regen, "load": load, "nvt": nvt}


def input_capacitance(spec, corner, counts, nx=1):
    """Capacitance on each input at balance: Cbc times (1 + track gain) and half the Cbe of each instance."""
    model = hbt.params(nx, corner)
    gain = track_gain(spec, corner, counts, nx)
    half = spec.tail / 2
    found = {}
    for side, count in zip("ab", counts):
        cbe = hbt.be_capacitance(half / count, model, corner.temp)
        found[side] = count * (hbt.bc_capacitance(model) * (1 + gain) + cbe / 2)
    return found


def clock_to_output(spec, corner, sizes):
    """Slave clock-to-output delay, ln 2 R_L C_out plus the transit of the switched current."""
    sense = hbt.params(sizes.slave_nx, corner)
    regen = hbt.params(sizes.regen_nx, corner)
    half = spec.tail / 2
    cout = (sizes.slave_count * (hbt.bc_capacitance(sense) + sense["cjcp"])
            + sizes.regen_count * (hbt.bc_capacitance(regen) + regen["cjcp"])
            + sizes.regen_count * hbt.be_capacitance(half / sizes.regen_count, regen, corner.temp) / 2 + FANOUT_CAP)
    return math.log(2) * load_resistance_at(spec, corner) * cout + regen["tf"] * 2


def operating_points(spec, corner, sizes, counts):
    """Node voltages of the latch in each clock phase, output state and input extreme."""
    vdd = corner.vdd
    swing = load_resistance_at(spec, corner) * spec.tail
    inner = load_resistance_at(spec, corner, master=True) * spec.tail
    temp = corner.temp
    models = {nx: hbt.params(nx, corner) for nx in {sizes.sense_nx, sizes.regen_nx, sizes.clock_nx, sizes.slave_nx}}
    vt = hbt.emission(models[sizes.clock_nx], temp) * corner.vt
    leak = spec.tail * math.exp(-2 * CLOCK_SWING / vt)
    clock_high, clock_low = vdd - CLOCK_CM + CLOCK_SWING, vdd - CLOCK_CM - CLOCK_SWING
    tail = clock_high - hbt.vbe(spec.tail, models[sizes.clock_nx], temp)
    input_cm = vdd - SUMMING_CM
    count_a = counts[0]
    states = []
    for phase in ("master_track", "master_hold"):
        for master in (+1, -1):
            for drive in (+1, -1):
                nets = {"VDD": vdd, "VSS": 0.0, "TM": tail, "TS": tail, "VBN": 0.0}
                nets["INP"] = input_cm + drive * INPUT_SWING / 2
                nets["INN"] = input_cm - drive * INPUT_SWING / 2
                nets["MP"], nets["MN"] = (vdd, vdd - inner) if master > 0 else (vdd - inner, vdd)
                nets["OUTP"], nets["OUTN"] = (vdd, vdd - swing) if master > 0 else (vdd - swing, vdd)
                if phase == "master_track":
                    nets["CKN"], nets["CKP"] = clock_high, clock_low
                    nets["ESM"] = max(nets["INP"], nets["INN"]) - hbt.vbe(spec.tail / count_a, models[sizes.sense_nx], temp)
                    nets["ERM"] = vdd - hbt.vbe(leak, models[sizes.regen_nx], temp)
                    nets["ESS"] = vdd - hbt.vbe(leak, models[sizes.slave_nx], temp)
                    nets["ERS"] = vdd - hbt.vbe(spec.tail / sizes.regen_count, models[sizes.regen_nx], temp)
                else:
                    nets["CKP"], nets["CKN"] = clock_high, clock_low
                    nets["ESM"] = max(nets["INP"], nets["INN"]) - hbt.vbe(leak / count_a, models[sizes.sense_nx], temp)
                    nets["ERM"] = vdd - hbt.vbe(spec.tail / sizes.regen_count, models[sizes.regen_nx], temp)
                    nets["ESS"] = vdd - hbt.vbe(spec.tail / sizes.slave_count, models[sizes.slave_nx], temp)
                    nets["ERS"] = vdd - hbt.vbe(leak, models[sizes.regen_nx], temp)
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


def choose_counts(spec, corners, nx=1):
    """Instance counts of the sense pair: the threshold centred over the corners, the offset under target."""
    if spec.threshold == 0:
        for count in range(2, SENSE_LIMIT // 2 + 1, 2):
            sizes = first_cut_devices(spec, (count, count))
            if offset_sigma(spec, pdk.CORNERS["slow"], (count, count), sizes, nx)["sigma"] <= SIGMA_TARGET:
                return (count, count)
        raise SizingError("no equal sense pair within the instance limit meets the offset target")

    # the small side sits on the input that must rise for the decision
    best = None
    target = abs(spec.threshold)
    for small in range(1, 7):
        for large in range(small + 1, SENSE_LIMIT - small + 1):
            if small % 2 and large % 2:
                continue
            counts = (small, large)
            errors = [threshold(spec, corner, counts, nx)["threshold"] - target for corner in corners]
            worst = max(abs(error) for error in errors)
            sizes = first_cut_devices(spec, counts)
            sigma = offset_sigma(spec, pdk.CORNERS["slow"], counts, sizes, nx)["sigma"]
            key = (round(worst * 2e3) / 2e3, sigma > SIGMA_TARGET, round(sigma * 1e4), small + large)
            if best is None or key < best[0]:
                best = (key, counts)
    if best is None:
        raise SizingError(f"no sense pair reaches {spec.threshold * 1e3:+.1f} mV within {SENSE_LIMIT} instances")
    return best[1]


def first_cut_devices(spec, counts):
    resistance = load_resistance(spec)
    load_w = 2e-6
    load_count = 2
    tail_w = pdk.hv_nmos_width(spec.tail, TAIL_OVERDRIVE, 1e-6, "ss")
    # mirror the reference with whole fingers
    ratio = round(spec.tail / REFERENCE_CURRENT)
    if ratio < 1 or abs(ratio * REFERENCE_CURRENT - spec.tail) > 1e-9:
        raise SizingError(f"tail current {spec.tail * 1e3:g} mA is not a whole multiple of the "
                          f"{REFERENCE_CURRENT * 1e6:g} uA reference")
    fingers = math.ceil(math.ceil(tail_w / TAIL_FINGER) / ratio) * ratio
    return latch_cell.LatchDevices(
        sense_a=counts[0], sense_b=counts[1], sense_nx=1, regen_nx=1, clock_nx=1, slave_nx=1,
        regen_count=4, slave_count=2, load_count=load_count, load_w=load_w,
        load_l=pdk.rppd_length(resistance * load_count, load_w),
        master_load_l=pdk.rppd_length(master_resistance(spec) * load_count, load_w),
        tail_w=round(fingers * TAIL_FINGER, 12), tail_l=1e-6, tail_ng=fingers)


def size_latch(spec: LatchSpec, generator: str):
    """Size the latch and return the typed cell with its predictions at every corner."""
    corners = list(pdk.CORNERS.values())
    counts = tuple(sorted(spec.sense)) if spec.sense else choose_counts(spec, corners)
    sizes = first_cut_devices(spec, counts)
    wired = counts if spec.threshold >= 0 else counts[::-1]
    sizes = latch_cell.LatchDevices(**{**sizes.__dict__, "sense_a": wired[0], "sense_b": wired[1]})
    name = spec.name or ("cmp_zero" if spec.threshold == 0 else "cmp_thr")
    reference_fingers = sizes.tail_ng // round(spec.tail / REFERENCE_CURRENT)
    bias = {"reference_current": REFERENCE_CURRENT, "reference_w": reference_fingers * TAIL_FINGER,
            "reference_l": sizes.tail_l, "reference_ng": reference_fingers}
    cell = latch_cell.build(name, generator, sizes, {}, {
        "swing": spec.swing, "rate": spec.rate, "threshold": spec.threshold, "tail": spec.tail,
        "load": load_resistance(spec), "master_swing": master_swing(spec)}, bias)

    # predict every corner
    predictions = {}
    for corner in corners:
        found = threshold(spec, corner, counts)
        sigma = offset_sigma(spec, corner, counts, sizes)
        capacitance = input_capacitance(spec, corner, counts)
        listing = vce_listing(cell, operating_points(spec, corner, sizes, wired))
        predicted = math.copysign(found["threshold"], spec.threshold) if spec.threshold else 0.0
        predictions[corner.name] = {
            "tail_ma": spec.tail * 1e3,
            "load_ohm": load_resistance_at(spec, corner),
            "master_load_ohm": load_resistance_at(spec, corner, master=True),
            "n_small": counts[0], "n_large": counts[1], "ratio": counts[1] / counts[0],
            "static_threshold_mv": math.copysign(found["static"], spec.threshold) * 1e3 if spec.threshold else 0.0,
            "threshold_mv": predicted * 1e3,
            "threshold_error_mv": (predicted - spec.threshold) * 1e3,
            "ideal_mv": found["ideal"] * 1e3, "re_term_mv": found["re_term"] * 1e3,
            "heating_mv": found["heating"] * 1e3,
            "sigma_mv": sigma["sigma"] * 1e3, "sigma_sense_mv": sigma["sense"] * 1e3,
            "sigma_regen_mv": sigma["regen"] * 1e3, "sigma_load_mv": sigma["load"] * 1e3,
            "track_gain": track_gain(spec, corner, counts),
            "cin_small_ff": capacitance["a"] * 1e15, "cin_large_ff": capacitance["b"] * 1e15,
            "clock_to_output_ps": clock_to_output(spec, corner, sizes) * 1e12,
            "vce_max_v": max(vce for _, vce, _ in listing),
        }
    return latch_cell.build(name, generator, sizes, predictions, cell.spec, bias), {
        corner: vce_listing(cell, operating_points(spec, pdk.CORNERS[corner], sizes, wired)) for corner in pdk.CORNERS}
