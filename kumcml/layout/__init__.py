# Layout emitters

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from kumcml.layout.plan import PlanError, arrange, dummies_needed

GENERATORS = {"MasterSlaveLatch": "latch.py", "Summer": "latch.py", "Xor": "latch.py", "TapUnit": "latch.py"}
KIT_KLAYOUT = ("ihp-sg13g2", "libs.tech", "klayout")
MINUTES = 10

__all__ = ["LayoutError", "PlanError", "arrange", "dummies_needed", "emit_gds", "klayout_environment"]


class LayoutError(RuntimeError):
    pass


def klayout_environment() -> dict:
    """The environment under which klayout loads the kit's PCells."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    technology = Path(root, *KIT_KLAYOUT)
    if not technology.is_dir():
        raise LayoutError(f"no KLayout technology of the kit in {technology}")
    return dict(os.environ, KLAYOUT_PATH=str(technology))


def emit_gds(cell_dir: Path) -> Path:
    """Draw the GDS of the sized cell in cell_dir with the kit's PCells, through klayout -zz."""
    from kumcml import cells

    cell_dir = Path(cell_dir)
    source = cell_dir / "cell.json"
    try:
        sized = cells.read(source)
    except cells.CellError as error:
        raise LayoutError(str(error)) from None
    kind, name = sized.kind, sized.name
    if kind not in GENERATORS:
        raise LayoutError(f"{source}: no layout generator for kind {kind!r}")

    # find the tools
    klayout = shutil.which("klayout")
    if klayout is None:
        raise LayoutError("klayout is not on PATH; the layout is drawn by klayout -zz with the kit's PCells")
    environment = klayout_environment()

    # draw, leaving no stale GDS behind a failed run
    target = cell_dir / f"{name}.gds"
    target.unlink(missing_ok=True)
    script = Path(__file__).with_name(GENERATORS[kind])
    command = [klayout, "-zz", "-r", str(script), "-rd", f"cell={source.resolve()}", "-rd", f"gds={target.resolve()}"]
    # The kit's PCell library writes some of its modules to TMPDIR as NAME_pre.py, imports and deletes them, so
    # two klayout runs that share a TMPDIR can delete each other's (a fault build in a two-core CI run failed so,
    # with via_stack_code.py reported missing): each run gets a temporary folder of its own.
    with tempfile.TemporaryDirectory(prefix="kumcml-klayout-") as own:
        try:
            run = subprocess.run(command, env=dict(environment, TMPDIR=own), capture_output=True, text=True,
                                 timeout=MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise LayoutError(f"klayout did not finish {name} within {MINUTES} minutes") from None
    output = (run.stdout + run.stderr).strip()
    if run.returncode != 0 or "ERROR:" in output:
        tail = "\n".join(output.splitlines()[-12:])
        raise LayoutError(f"klayout failed on {name} (exit {run.returncode}):\n{tail}")
    if not target.is_file():
        raise LayoutError(f"klayout ran but wrote no {target}")
    for line in run.stdout.splitlines():
        print(line)
    return target
