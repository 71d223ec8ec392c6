# The comparator bench's clock-to-output delay against a second simulation: a plain transient of the built
# cmp_thr schematic with its input turned over every cycle, timed by ngspice's .meas

import os
import re
import shutil
import subprocess

import pytest

from kumcml import pdk
from kumcml.benches import runner

from conftest import ROOT

# delay_hi_ps of `signoff sim signoff/dfe_slice.toml comparator --schematic --corner typ --samples 0` on these
# cells (2026-12-21), measured by the bench's walk back from the end of its last two presets. That was the deck
# before its warm operating point: the deck as it stands stops on the schematic at typ in those presets, and on
# the extracted cells it reads 0.2 ps (1 %) more than the deck before (Comparator bench cost, Warm operating point).
BENCH_TYP_SCHEMATIC_PS = 14.473

DECK = """* cmp_thr clock to output by .meas
{header}.include {netlist}
VDD vdd 0 pwl(0 0 1n 2.5)
IREF vdd vbn pwl(0 10u 1n 4m)
XMREF vbn vbn 0 0 sg13_hv_nmos w=640u l=1u ng=80 m=1
VCKCM ckcm 0 pwl(0 0 1n 1.58)
BCKP ckp ckcm V = pwl(time - 200p * floor(time / 200p), 0, -0.15, 10p, -0.15, 40p, 0.15, 110p, 0.15, 140p, -0.15, 200p, -0.15)
BCKN ckn ckcm V = pwl(time - 200p * floor(time / 200p), 0, 0.15, 10p, 0.15, 40p, -0.15, 110p, -0.15, 140p, 0.15, 200p, 0.15)
* the input turns over at 115 ps of each cycle, outside the master's track window (140 ps to 225 ps)
VCM cm 0 pwl(0 0 1n 2.3)
VD d 0 pulse(-0.1833 0.3167 115p 10p 10p 190p 400p)
EP inp cm d 0 0.5
EN inn cm d 0 -0.5
X1 inp inn ckp ckn op on vbn 0 0 0 0 0 0 vdd 0 cmp_thr
ECK ckd 0 ckp ckn 1
EOD od 0 op on 1
.tran 1p 3.8n 0 5p
.meas tran first trig v(ckd) val=0 rise=1 td=3.115n targ v(od) val=0 cross=1 td=3.225n
.meas tran second trig v(ckd) val=0 rise=1 td=3.315n targ v(od) val=0 cross=1 td=3.425n
.end
"""


def test_bench_delay_against_meas(tmp_path):
    netlist = ROOT / "build" / "dfe" / "cmp_thr" / "cmp_thr.spice"
    if not netlist.is_file():
        pytest.fail(f"no {netlist}; run make first")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    init = runner.spice_init(tmp_path / "init")
    (tmp_path / "run.sp").write_text(DECK.format(header=runner.header(pdk.corner("typ")), netlist=netlist))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(init)})
    found = dict(re.findall(r"(?m)^(first|second)\s*=\s*(\S+)", done.stdout))
    print(done.stdout[-2000:])
    assert done.returncode == 0 and set(found) == {"first", "second"}, done.stderr[-2000:]
    meas = (float(found["first"]) + float(found["second"])) / 2 * 1e12
    print(f"clock to output of cmp_thr at typ: {meas:.2f} ps by .meas, {BENCH_TYP_SCHEMATIC_PS} ps by the bench")
    assert meas == pytest.approx(BENCH_TYP_SCHEMATIC_PS, rel=0.1)
