# ngspice runs of the project's benches

import os
import re
import subprocess
from pathlib import Path

from kumcml import pdk
from kumcml.benches import comparator

OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
RUN_MINUTES = 20


class RunError(ValueError):
    pass


def header(corner: pdk.Corner, seed=None) -> str:
    """Model sections, temperature and supply of a corner; with a seed, the mismatch sections and that sample."""
    folder = pdk.model_folder()
    end = "" if seed is None else "_mismatch"
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = [("cornerMOSlv.lib", f"mos_{corner.process}{end}"), ("cornerMOShv.lib", f"mos_{corner.process}{end}"),
                ("cornerRES.lib", f"res_{corner.res}{end}"), ("cornerCAP.lib", f"cap_{corner.res}{end}"),
                ("cornerHBT.lib", f"hbt_{corner.hbt}{end}"), ("cornerDIO.lib", f"dio_{diode}")]
    lines = [f".lib {folder / file} {section}" for file, section in sections]
    lines += [f".option seed={seed or 1}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


ROOT = Path(__file__).resolve().parents[2]


def bench_body(deck: str, root: Path = ROOT) -> str:
    """The bench deck without its title, its includes of models and cells and .end; a file that it includes
    from the project's root ($ROOT, as signoff reads it) is written in its place."""
    lines = deck.splitlines()[1:]
    kept = []
    for line in lines:
        shared = re.match(r"\s*\.include\s+\$ROOT/(\S+)\s*$", line, re.I)
        if shared:
            path = root / shared.group(1)
            if not path.is_file():
                raise RunError(f"the bench deck includes {path}, which is missing")
            kept += path.read_text().splitlines()
        elif not re.match(r"\s*\.(include|lib|end)\b", line, re.I) or re.match(r"\s*\.endc\b", line, re.I):
            kept.append(line)
    if not any(line.strip().lower() == ".control" for line in kept):
        raise RunError("the bench deck has no .control section")
    return "\n".join(kept) + "\n"


def spice_init(folder: Path) -> Path:
    """A start-up file that loads the kit's compiled models and keeps ngspice on one thread."""
    osdi = Path(os.environ.get("PDK_ROOT", ""), pdk.KIT, "libs.tech", "ngspice", "osdi")
    missing = [name for name in OSDI if not (osdi / name).is_file()]
    if missing:
        raise RunError(f"no {', '.join(missing)} in {osdi}")
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def deck(title: str, corner, seed, cells: str, body: str) -> str:
    """A whole deck: title, models, cells, bench, and the corner's supply last so that it wins."""
    return f"* {title}\n{header(corner, seed)}{cells}{body}.param vdd={corner.vdd:g}\n.end\n"


def _comparator_figures(output: str) -> dict:
    return comparator.figures(comparator.parse(output))


def run_one(folder: Path, text: str, init: Path, read=_comparator_figures) -> dict:
    """Run one deck in its own folder and return the figures that read takes from its log (the comparator
    bench's by default)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    log, errors = folder / "run.log", folder / "run.err"

    # keep stderr apart, or a message can land in the middle of a printed line
    with log.open("w") as out, errors.open("w") as err:
        try:
            # the start-up folder is given whole, since ngspice runs in the sample's folder
            done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, stdout=out, stderr=err,
                                  env={**os.environ, "SPICE_USERINIT_DIR": str(Path(init).resolve())},
                                  timeout=RUN_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise RunError(f"ngspice ran past {RUN_MINUTES} minutes in {folder}") from None
    output = log.read_text(errors="replace")
    failed = r"(?m)^\s*(Error|Fatal)\b|simulation\(s\) aborted|Timestep too small|Unknown model type"
    if done.returncode != 0 or re.search(failed, output + errors.read_text(errors="replace")):
        raise RunError(f"ngspice failed in {folder}; see {log}")
    try:
        return read(output)
    except ValueError as error:
        raise RunError(f"{folder}: {error}") from None


