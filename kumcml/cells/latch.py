# Preamplified master-slave latch comparator

from dataclasses import dataclass

from kumcml.cells.base import Cell, Device, Part, Port
from kumcml.cells.devices import dummy_npn as _dummy_npn, mos as _mos, npn as _npn, pair_group as _pair_group, \
    rppd as _rppd

PORTS = [
    Port("INP", "diff_in", "INN"), Port("INN", "diff_in", "INP"),
    Port("CKP", "clock", "CKN"), Port("CKN", "clock", "CKP"),
    Port("OUTP", "diff_out", "OUTN"), Port("OUTN", "diff_out", "OUTP"),
    Port("VBN", "bias"),
    *[Port(f"TR{bit}", "digital") for bit in range(6)],
    Port("VDD", "supply"), Port("VSS", "ground"),
]
TRIM_BITS = 5
TRIM_BLEED = 16           # the sign pair's standing current is a unit over this

# The sign pair's base levels carry three units, so that their resistors are small enough to follow a supply
# that rises within 1 ns: with one unit the conducting base lagged VDD by 0.7 V at the end of the benches'
# ramp, which put 1.7 V across the sign pair.
TRIM_BASE_UNITS = 3


@dataclass(frozen=True)
class LatchDevices:
    """The sizes the comparator is built from; every count is of separate instances."""
    pre_a: int
    pre_b: int
    pre_nx: int
    pre_load_r: float
    pre_load_count: int
    pre_load_w: float
    pre_load_l: float
    pre_tail_w: float
    pre_tail_ng: int
    sense_a: int
    sense_b: int
    sense_nx: int
    regen_nx: int
    clock_nx: int
    slave_nx: int
    regen_count: int
    slave_count: int
    load_count: int
    load_w: float
    load_l: float
    master_load_l: float
    tail_w: float
    tail_l: float
    tail_ng: int
    master_tail_w: float = 0.0
    master_tail_ng: int = 0
    trim_unit_w: float = 0.0
    trim_unit_l: float = 1e-6
    trim_switch_w: float = 2e-6
    trim_switch_l: float = 0.5e-6
    trim_sign_w: float = 0.5e-6
    trim_sign_l: float = 0.0
    trim_common_l: float = 0.0
    trim_sign_nx: int = 1
    trim_inverter_w: float = 1e-6


def _tail(name, drain, sizes, master=False):
    width, fingers = (sizes.master_tail_w, sizes.master_tail_ng) if master and sizes.master_tail_ng else \
        (sizes.tail_w, sizes.tail_ng)
    return Device(name, "sg13_hv_nmos", {"w": width, "l": sizes.tail_l, "ng": fingers, "m": 1},
                  {"d": drain, "g": "VBN", "s": "VSS", "b": "VSS"})


def _stage(prefix, sizes, inputs, outputs, clocks, sense_counts, sense_nx, load_l):
    """One CML latch: sense pair, regenerative pair, clock pair, tail and loads."""
    plus_in, minus_in = inputs
    plus_out, minus_out = outputs
    track_clock, hold_clock = clocks
    sense_node, regen_node, tail_node = f"ES{prefix}", f"ER{prefix}", f"T{prefix}"
    count_a, count_b = sense_counts
    devices, groups = [], []

    # sense pair: side A pulls the minus output down
    side_a = [_npn(f"QS{prefix}A{index + 1}", minus_out, plus_in, sense_node, sense_nx) for index in range(count_a)]
    side_b = [_npn(f"QS{prefix}B{index + 1}", plus_out, minus_in, sense_node, sense_nx) for index in range(count_b)]
    group, dummies = _pair_group(f"{_role(prefix)}_sense", side_a, side_b, f"QDS{prefix}",
                                 lambda name: _dummy_npn(name, sense_nx))
    devices += side_a + side_b + dummies
    groups.append(group)

    # regenerative pair
    regen_a = [_npn(f"QR{prefix}A{index + 1}", minus_out, plus_out, regen_node, sizes.regen_nx)
               for index in range(sizes.regen_count)]
    regen_b = [_npn(f"QR{prefix}B{index + 1}", plus_out, minus_out, regen_node, sizes.regen_nx)
               for index in range(sizes.regen_count)]
    group, dummies = _pair_group(f"{_role(prefix)}_regen", regen_a, regen_b, f"QDR{prefix}",
                                 lambda name: _dummy_npn(name, sizes.regen_nx))
    devices += regen_a + regen_b + dummies
    groups.append(group)

    # clock pair and tail
    devices += [_npn(f"QC{prefix}A", sense_node, track_clock, tail_node, sizes.clock_nx),
                _npn(f"QC{prefix}B", regen_node, hold_clock, tail_node, sizes.clock_nx),
                _tail(f"MT{prefix}", tail_node, sizes, master=prefix == "M")]

    # load pair, each side parallel resistors
    load_p = [_rppd(f"RL{prefix}P{index + 1}", "VDD", plus_out, sizes.load_w, load_l) for index in range(sizes.load_count)]
    load_n = [_rppd(f"RL{prefix}N{index + 1}", "VDD", minus_out, sizes.load_w, load_l) for index in range(sizes.load_count)]
    group, dummies = _pair_group(f"{_role(prefix)}_load", load_p, load_n, f"RD{prefix}",
                                 lambda name: _rppd(name, "VSS", "VSS", sizes.load_w, load_l))
    devices += load_p + load_n + dummies
    groups.append(group)
    return devices, groups


def _preamplifier(sizes):
    """The clock-free preamplifier: an unequal sense pair whose area ratio embeds the threshold, rppd loads to
    VDD and a tail on VBN. Side A (INP) pulls PN down. Its outputs PP and PN drive the master's sense pair."""
    devices, groups = [], []
    side_a = [_npn(f"QPA{index + 1}", "PN", "INP", "EP", sizes.pre_nx) for index in range(sizes.pre_a)]
    side_b = [_npn(f"QPB{index + 1}", "PP", "INN", "EP", sizes.pre_nx) for index in range(sizes.pre_b)]
    group, dummies = _pair_group("pre_sense", side_a, side_b, "QDP", lambda name: _dummy_npn(name, sizes.pre_nx))
    devices += side_a + side_b + dummies
    groups.append(group)

    # tail, mirrored from VBN
    devices.append(Device("MTP", "sg13_hv_nmos", {"w": sizes.pre_tail_w, "l": sizes.tail_l, "ng": sizes.pre_tail_ng,
                                                  "m": 1}, {"d": "EP", "g": "VBN", "s": "VSS", "b": "VSS"}))

    # load pair, each side parallel resistors
    count, width, length = sizes.pre_load_count, sizes.pre_load_w, sizes.pre_load_l
    load_p = [_rppd(f"RLPP{index + 1}", "VDD", "PP", width, length) for index in range(count)]
    load_n = [_rppd(f"RLPN{index + 1}", "VDD", "PN", width, length) for index in range(count)]
    group, dummies = _pair_group("pre_load", load_p, load_n, "RDP", lambda name: _rppd(name, "VSS", "VSS", width, length))
    devices += load_p + load_n + dummies
    groups.append(group)
    return devices, groups


def _trim_dac(sizes):
    """The static offset-trim DAC of the preamplifier: sign and 5-bit magnitude.

    Binary-weighted unit sources on VBN, each bit switched by TR0 to TR4, sum at TRK. The sign steers that
    current into the PP load through QKP or into the PN load through QKN, a pair whose bases sit a unit's
    current times RSC below VDD, or times RSC and RSP (or RSN): TR5 low (a positive code) pulls SGN down, so PP
    is pulled down and the threshold rises. RSC keeps the conducting side's base-collector junction reverse
    biased however far its preamplifier output swings. Nothing in the DAC is clocked, so the clocked threshold
    moves with the static one.
    """
    devices = []
    units = {bit: [_mos(f"MTU{bit}_{index + 1}", "sg13_hv_nmos", f"TRD{bit}", "VBN", "VSS", sizes.trim_unit_w,
                        sizes.trim_unit_l) for index in range(2 ** bit)] for bit in range(TRIM_BITS)}
    # the top bit against all lower bits, so the major step at codes 15 to 16 sees no gradient
    top = units[TRIM_BITS - 1]
    rest = [device for bit in range(TRIM_BITS - 1) for device in units[bit]]
    group, dummies = _pair_group("pre_trim", top, rest, "MTX",
                                 lambda name: _mos(name, "sg13_hv_nmos", "VSS", "VSS", "VSS", sizes.trim_unit_w,
                                                   sizes.trim_unit_l))
    devices += [device for bit in range(TRIM_BITS) for device in units[bit]] + dummies
    for bit in range(TRIM_BITS):
        weight = 2 ** bit
        devices.append(_mos(f"MTB{bit}", "sg13_hv_nmos", "TRK", f"TR{bit}", f"TRD{bit}", sizes.trim_switch_w * weight,
                            sizes.trim_switch_l, weight))
    devices += [
        # Keep a sixteenth of a unit in the sign pair at every code, so that TRK never floats: at code 0 it drifted
        # down through the off bit switches, which put 1.6 V across the sign pair and moved the clocked
        # threshold with the last code's history.
        _mos("MTK", "sg13_hv_nmos", "TRK", "VBN", "VSS", sizes.trim_unit_w * 2 / TRIM_BLEED, 2 * sizes.trim_unit_l),

        # sign pair and its base levels
        _npn("QKP", "PP", "SGP", "TRK", sizes.trim_sign_nx),
        _npn("QKN", "PN", "SGN", "TRK", sizes.trim_sign_nx),
        _rppd("RSC", "VDD", "SGC", sizes.trim_sign_w, sizes.trim_common_l),
        _rppd("RSP", "SGC", "SGP", sizes.trim_sign_w, sizes.trim_sign_l),
        _rppd("RSN", "SGC", "SGN", sizes.trim_sign_w, sizes.trim_sign_l),
        _mos("MTSP", "sg13_hv_nmos", "SGP", "TR5", "TRG", sizes.trim_switch_w, sizes.trim_switch_l),
        _mos("MTSN", "sg13_hv_nmos", "SGN", "TRB", "TRG", sizes.trim_switch_w, sizes.trim_switch_l),
        _mos("MTG", "sg13_hv_nmos", "TRG", "VBN", "VSS", sizes.trim_unit_w * TRIM_BASE_UNITS, sizes.trim_unit_l),
        _mos("MTIN", "sg13_hv_nmos", "TRB", "TR5", "VSS", sizes.trim_inverter_w, sizes.trim_switch_l),
        _mos("MTIP", "sg13_hv_pmos", "TRB", "TR5", "VDD", 2 * sizes.trim_inverter_w, sizes.trim_switch_l, b="VDD"),
    ]
    return devices, [group]


def _role(prefix):
    return {"M": "master", "S": "slave"}[prefix]


PREAMPLIFIER_PORTS = [
    Port("INP", "diff_in", "INN"), Port("INN", "diff_in", "INP"),
    Port("PP", "diff_out", "PN"), Port("PN", "diff_out", "PP"),
    Port("VBN", "bias"), *[Port(f"TR{bit}", "digital") for bit in range(6)],
    Port("VDD", "supply"), Port("VSS", "ground"),
]


def build(name: str, generator: str, sizes: LatchDevices, predictions: dict, spec: dict, bias: dict) -> Cell:
    """The comparator: a preamplifier with its trim DAC, then a master-slave latch. The master tracks while CKN
    is high, so the decision is taken at the CKP rising edge."""
    if sizes.trim_unit_w <= 0 or sizes.trim_sign_l <= 0 or sizes.trim_common_l <= 0:
        raise ValueError("the comparator needs the sizes of its trim DAC's unit source and sign resistors")
    preamplifier, pre_groups = _preamplifier(sizes)
    trim, trim_groups = _trim_dac(sizes)
    preamplifier += trim
    pre_groups += trim_groups

    master, master_groups = _stage("M", sizes, ("PP", "PN"), ("MP", "MN"), ("CKN", "CKP"),
                                   (sizes.sense_a, sizes.sense_b), sizes.sense_nx, sizes.master_load_l)
    slave, slave_groups = _stage("S", sizes, ("MP", "MN"), ("OUTP", "OUTN"), ("CKP", "CKN"),
                                 (sizes.slave_count, sizes.slave_count), sizes.slave_nx, sizes.load_l)

    # Neutralise the slave's kickback into the master: each master output also meets the opposite slave
    # output through a base-collector junction (emitter on base), so the slave's swing at its
    # track entry couples equally into both master outputs and leaves no decision-dependent offset.
    neutral_a = [_npn(f"QNSA{index + 1}", "OUTP", "MP", "MP", sizes.slave_nx) for index in range(sizes.slave_count)]
    neutral_b = [_npn(f"QNSB{index + 1}", "OUTN", "MN", "MN", sizes.slave_nx) for index in range(sizes.slave_count)]
    group, dummies = _pair_group("slave_neutral", neutral_a, neutral_b, "QDNS",
                                 lambda name: _dummy_npn(name, sizes.slave_nx))
    slave += neutral_a + neutral_b + dummies
    slave_groups.append(group)

    part = Part(name="preamplifier", kind="Preamplifier", ports=list(PREAMPLIFIER_PORTS),
                devices=[device.name for device in preamplifier])
    return Cell(generator=generator, kind="MasterSlaveLatch", name=name, ports=list(PORTS),
                devices=preamplifier + master + slave, match_groups=pre_groups + master_groups + slave_groups,
                parts=[part], predictions=predictions, spec=spec, bias=bias)
