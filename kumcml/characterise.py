# npn13G2 characterisation: Vbe, beta, gm, Cbe, Cbc and fT against collector current, from ngspice

import math
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from kumcml import pdk

DEVICE = "npn13G2"
NX_RANGE = range(1, 11)
VCE = 1.0
LOWEST, HIGHEST, POINTS = 10e-6, 3e-3, 25   # collector current per emitter, log-spaced
SMALL_FREQUENCY = 1e9       # gm, Cbe and Cbc: above the thermal pole (rth cth about 5 ns), far below fT
H21_NEAR = 10.0             # fT = f |h21| at the swept frequency whose |h21| lies nearest this
SWEEP = "dec 4 1e8 1e11"    # 13 frequencies, 100 MHz to 100 GHz
FREQUENCIES = 13
RUN_MINUTES = 10
COLUMNS = ("nx", "ic_per_emitter_a", "ic_a", "vbe_v", "vce_v", "beta", "gm_s", "cbe_f", "cbc_f", "ft_hz",
           "f_h21_hz")
FORMAT = "{:.6g}"


class CharacteriseError(ValueError):
    pass


def currents() -> list:
    """The collector currents per emitter, log-spaced from LOWEST to HIGHEST."""
    ratio = (HIGHEST / LOWEST) ** (1 / (POINTS - 1))
    return [float(f"{LOWEST * ratio ** k:.4g}") for k in range(POINTS)]


def check_nx(nx: int) -> int:
    if nx not in NX_RANGE:
        raise CharacteriseError(f"{DEVICE} takes Nx from {NX_RANGE[0]} to {NX_RANGE[-1]}, not {nx}")
    return nx


def deck(corner: pdk.Corner, nx: int) -> str:
    """One ngspice deck: for each collector current, a current-driven instance finds the base voltage, and a second
    instance at that base voltage and Vce = 1 V gives its DC currents, then y11 and y21 with its base driven
    and y12 with its collector driven."""
    check_nx(nx)
    models = pdk.model_folder()
    points = " ".join(f"{current * nx:.6g}" for current in currents())
    return f"""* {DEVICE} Nx = {nx} at {corner.name}: gm, Cbe, Cbc and fT against collector current at Vce = {VCE:g} V
.lib {models / 'cornerHBT.lib'} hbt_{corner.hbt}
.temp {corner.temp:g}

* XS finds the base-emitter voltage: its base is grounded, IES draws its emitter current and BCS holds its
* collector {VCE:g} V above its emitter; the emitter current is scaled once so that the collector carries the
* target. XM, a second instance, is then driven by ideal sources at that base voltage and at {VCE:g} V, with an
* AC volt on its base (y11, y21) and then on its collector (y12). No element of XM's circuit is large, so its
* AC currents keep their precision.
XS cs 0 es 0 {DEVICE} Nx={nx}
IES es 0 dc 1u
VMS cb cs 0
BCS cb 0 V = v(es) + {VCE:g}
XM cm bm 0 0 {DEVICE} Nx={nx}
VBM bm 0 dc 0.8 ac 1
VCM cm 0 dc {VCE:g} ac 0

.control
* every scalar is made here, in the constants plot, so that it stays visible after each new analysis
let k = 0
let j = 0
let vbe = 0
let scale = 0
let vce = 0
let ic = 0
let ib = 0
let f = 0
let a = 0
let b = 0
let c = 0
let d = 0
foreach current {points}
  alter ies dc = $current
  op
  let scale = $current * $current / i(vms)
  alter ies dc = $&scale
  op
  let vbe = -v(es)
  alter vbm dc = $&vbe
  op
  let vce = v(cm)
  let ic = -i(vcm)
  let ib = -i(vbm)
  echo char_dc $&k $current $&vbe $&vce $&ic $&ib
  alter vbm ac = 1
  alter vcm ac = 0
  ac {SWEEP}
  let fr = real(frequency)
  let y11r = real(-i(vbm))
  let y11i = imag(-i(vbm))
  let y21r = real(-i(vcm))
  let y21i = imag(-i(vcm))
  let j = 0
  while j lt length(fr)
    let f = fr[j]
    let a = y11r[j]
    let b = y11i[j]
    let c = y21r[j]
    let d = y21i[j]
    echo char_y1 $&k $&f $&a $&b $&c $&d
    let j = j + 1
  end
  alter vbm ac = 0
  alter vcm ac = 1
  ac lin 1 {SMALL_FREQUENCY:g} {SMALL_FREQUENCY:g}
  let f = real(frequency)
  let a = real(-i(vbm))
  let b = imag(-i(vbm))
  echo char_y2 $&k $&f $&a $&b
  let k = k + 1
end
echo char_end points $&k
.endc
.end
"""


def _number(word, line):
    try:
        value = float(word)
    except ValueError:
        raise CharacteriseError(f"can't read {word!r} as a number in: {line.strip()}") from None
    if not math.isfinite(value):
        raise CharacteriseError(f"{word} is not finite in: {line.strip()}")
    return value


def _index(word, line):
    value = _number(word, line)
    if value != int(value) or value < 0:
        raise CharacteriseError(f"{word} is not a point index in: {line.strip()}")
    return int(value)


def parse(text: str) -> dict:
    """{point: {"dc": (target, vbe, vce, ic, ib), "y1": [(f, y11, y21)], "y2": (f, y12)}} of one run's log."""
    points, end = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("char_"):
            continue
        if end is not None:
            raise CharacteriseError(f"a line after the end line: {line.strip()}")
        kind = words[0]
        if kind == "char_dc" and len(words) == 7:
            values = [_number(word, line) for word in words[2:]]
            point = points.setdefault(_index(words[1], line), {"y1": []})
            if "dc" in point:
                raise CharacteriseError(f"a repeated DC line: {line.strip()}")
            point["dc"] = tuple(values)
        elif kind == "char_y1" and len(words) == 7:
            f, a, b, c, d = (_number(word, line) for word in words[2:])
            points.setdefault(_index(words[1], line), {"y1": []})["y1"].append((f, complex(a, b), complex(c, d)))
        elif kind == "char_y2" and len(words) == 5:
            f, a, b = (_number(word, line) for word in words[2:])
            points.setdefault(_index(words[1], line), {"y1": []})["y2"] = (f, complex(a, b))
        elif kind == "char_end" and len(words) == 3 and words[1] == "points":
            end = _index(words[2], line)
        else:
            raise CharacteriseError(f"garbled characterisation line: {line.strip()}")
    if end is None:
        raise CharacteriseError("the log has no end line; ngspice stopped early or the log was cut")
    if sorted(points) != list(range(end)):
        raise CharacteriseError(f"the end line counts {end} points but the log holds {sorted(points)}")
    for index, point in points.items():
        if "dc" not in point or "y2" not in point or len(point["y1"]) != FREQUENCIES:
            raise CharacteriseError(f"point {index} lacks its DC line, its collector-driven line or some of its "
                                    f"{FREQUENCIES} base-driven lines")
    return points


def row(nx: int, point: dict) -> dict:
    """One table row from a point's DC values and y-parameters."""
    target, vbe, vce, ic, ib = point["dc"]
    if abs(ic - target) > 1e-3 * target:
        raise CharacteriseError(f"Nx = {nx}: the collector carried {ic:.4g} A, not {target:.4g} A")
    if abs(vce - VCE) > 1e-3:
        raise CharacteriseError(f"Nx = {nx} at {target:.4g} A: Vce was {vce:.4f} V, not {VCE:g} V")
    if not ib > 0:
        raise CharacteriseError(f"Nx = {nx} at {target:.4g} A: base current {ib:.3g} A is not positive")
    small = [entry for entry in point["y1"] if abs(entry[0] / SMALL_FREQUENCY - 1) < 1e-3]
    f2, y12 = point["y2"]
    if len(small) != 1 or abs(f2 / SMALL_FREQUENCY - 1) > 1e-3:
        raise CharacteriseError(f"Nx = {nx} at {target:.4g} A: no run at {SMALL_FREQUENCY:g} Hz")
    f1, y11, y21 = small[0]
    omega = 2 * math.pi * f1
    cbc = -y12.imag / omega
    cbe = y11.imag / omega - cbc

    # single-frequency extrapolation: f |h21| where |h21| is nearest H21_NEAR
    gains = [(abs(y21 / y11), f) for f, y11, y21 in point["y1"]]
    gain, f_h21 = min(gains, key=lambda pair: (abs(math.log(pair[0] / H21_NEAR)), pair[1]))
    return {"nx": nx, "ic_per_emitter_a": target / nx, "ic_a": ic, "vbe_v": vbe, "vce_v": vce, "beta": ic / ib,
            "gm_s": y21.real, "cbe_f": cbe, "cbc_f": cbc, "ft_hz": gain * f_h21, "f_h21_hz": f_h21}


def first_line(corner: pdk.Corner) -> str:
    return (f"# generated by kumcml/characterise.py: kumcml characterise {DEVICE} --corners {corner.name} "
            f"(hbt {corner.hbt}, {corner.temp:g} C, Vce {VCE:g} V, gm Cbe Cbc at {SMALL_FREQUENCY / 1e9:g} GHz, "
            f"fT = f |h21| where |h21| is nearest {H21_NEAR:g})")


def table_text(corner: pdk.Corner, rows: list) -> str:
    lines = [first_line(corner), ",".join(COLUMNS)]
    for entry in rows:
        lines.append(",".join(str(entry[name]) if name == "nx" else FORMAT.format(entry[name]) for name in COLUMNS))
    return "\n".join(lines) + "\n"


def run(corner: pdk.Corner, nx: int, folder: Path, init: Path) -> list:
    """Run one deck in its own folder and return its rows."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(corner, nx))
    log, errors = folder / "run.log", folder / "run.err"
    with log.open("w") as out, errors.open("w") as err:
        try:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=out, stderr=err,
                                  env={**os.environ, "SPICE_USERINIT_DIR": str(init)}, timeout=RUN_MINUTES * 60)
        except FileNotFoundError:
            raise CharacteriseError("ngspice is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise CharacteriseError(f"ngspice ran past {RUN_MINUTES} minutes in {folder}") from None
    output = log.read_text(errors="replace")
    stderr = errors.read_text(errors="replace")
    # ngspice's gmin and source stepping may rescue an operating point, with warnings on the way; a point whose
    # analyses failed leaves an error and a missing line, and each row's currents and Vce are checked below
    failed = ("Error", "Fatal", "aborted", "Timestep too small", "Unknown model type", "doAnalyses")
    bad = [line for line in (output + stderr).splitlines() if any(word in line for word in failed)]
    if done.returncode != 0 or bad:
        reason = bad[0].strip() if bad else f"exit status {done.returncode}"
        raise CharacteriseError(f"ngspice failed for Nx = {nx} at {corner.name} ({reason}); see {log}")
    try:
        points = parse(output)
        if len(points) != POINTS:
            raise CharacteriseError(f"{len(points)} points, not {POINTS}")
        return [row(nx, points[index]) for index in range(POINTS)]
    except CharacteriseError as error:
        raise CharacteriseError(f"{folder}: {error}") from None


def plot(corner: pdk.Corner, rows: list, path: Path):
    """fT and gm against collector current per emitter, one curve per Nx."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (left, right) = pyplot.subplots(1, 2, figsize=(10, 4.2))
    for nx in sorted({entry["nx"] for entry in rows}):
        mine = [entry for entry in rows if entry["nx"] == nx]
        x = [entry["ic_per_emitter_a"] * 1e3 for entry in mine]
        left.plot(x, [entry["ft_hz"] / 1e9 for entry in mine], label=f"Nx = {nx}")
        right.plot(x, [entry["gm_s"] * 1e3 for entry in mine], label=f"Nx = {nx}")
    left.set_ylabel("fT (GHz)")
    right.set_ylabel("gm (mS)")
    right.set_yscale("log")
    for axes in (left, right):
        axes.set_xscale("log")
        axes.set_xlabel("collector current per emitter (mA)")
        axes.grid(True, which="both", alpha=0.3)
    left.legend(fontsize=7, ncol=2)
    figure.suptitle(f"{DEVICE} at {corner.name} (hbt {corner.hbt}, {corner.temp:g} C), Vce = {VCE:g} V; "
                    f"kumcml characterise {DEVICE} --corners {corner.name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, format="png", dpi=90, metadata={"Software": "kumcml/characterise.py"})
    pyplot.close(figure)


def characterise(corners: list, nxs: list, output: Path, plots: Path, jobs: int, work: Path, say=print) -> list:
    """Run every (corner, Nx) deck over jobs workers, then write each corner's table and plot. Nothing is
    written into output or plots unless every run succeeded."""
    from kumcml.benches.runner import RunError, spice_init

    try:
        init = spice_init(work / "init")
    except RunError as error:
        raise CharacteriseError(str(error)) from None
    tasks = [(corner, nx) for corner in corners for nx in nxs]
    results, done = {}, 0
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run, corner, nx, work / f"{corner.name}_nx{nx}", init): (corner.name, nx)
                   for corner, nx in tasks}
        for future in as_completed(futures):
            name, nx = futures[future]
            results[(name, nx)] = future.result()
            done += 1
            say(f"characterise: {DEVICE} Nx = {nx} at {name} done ({done} of {len(tasks)})")
    # write every file beside its place first, then move them all in, so that a failure leaves none
    output.mkdir(parents=True, exist_ok=True)
    plots.mkdir(parents=True, exist_ok=True)
    staged = []
    try:
        for corner in corners:
            rows = [entry for nx in nxs for entry in results[(corner.name, nx)]]
            path = output / f"{DEVICE}_{corner.name}.csv"
            picture = plots / f"{DEVICE}_{corner.name}.png"
            staged.append(path)
            (path.parent / (path.name + ".part")).write_text(table_text(corner, rows))
            staged.append(picture)
            plot(corner, rows, picture.parent / (picture.name + ".part"))
    except BaseException:
        for path in staged:
            (path.parent / (path.name + ".part")).unlink(missing_ok=True)
        raise
    for path in staged:
        (path.parent / (path.name + ".part")).replace(path)
    return staged


def read_table(path: Path) -> list:
    """The rows of a table that characterise wrote, each a dict of floats (nx an int)."""
    if not path.is_file():
        raise CharacteriseError(f"no table {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("# generated by kumcml/characterise.py"):
        raise CharacteriseError(f"{path} is not a table that kumcml characterise wrote")
    if lines[1].split(",") != list(COLUMNS):
        raise CharacteriseError(f"{path} has columns {lines[1]}, not {','.join(COLUMNS)}")
    rows = []
    for line in lines[2:]:
        words = line.split(",")
        if len(words) != len(COLUMNS):
            raise CharacteriseError(f"{path}: garbled row {line!r}")
        entry = {name: _number(word, line) for name, word in zip(COLUMNS, words)}
        entry["nx"] = int(entry["nx"])
        rows.append(entry)
    return rows


def main_command(device: str, kit: str, corner_names: list, nxs: list, output: Path, plots: Path, jobs: int,
                 work: Path) -> int:
    pdk.check_kit(kit)
    if device != DEVICE:
        raise CharacteriseError(f"kumcml characterises only {DEVICE}, not {device!r}")
    corners = [pdk.corner(name) for name in corner_names]
    if len(set(corner_names)) != len(corner_names):
        raise CharacteriseError(f"a corner is named twice in {','.join(corner_names)}")
    for nx in nxs:
        check_nx(nx)
    if jobs < 1:
        raise CharacteriseError(f"--jobs takes at least 1 worker, not {jobs}")
    pdk.model_folder()
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        raise CharacteriseError("the plots need matplotlib, which is not installed") from None
    written = characterise(corners, nxs, output, plots, jobs, work)
    for path in written:
        print(f"wrote {path}")
    return 0

