# Preamplifier step bench post-processing

import pytest

from kumcml.benches import preamp

LOG = """Circuit: preamplifier step bench at slow
before_hi = 1.7429e-05
pre_gain_hi = 3.6855
pre_tau_hi_ps = 20.85
pre_gain_mid = 3.4798
pre_tau_mid_ps = 10.077
"""


def test_reads_the_four_figures():
    print("a whole step bench log")
    found = preamp.figures(LOG)
    assert found == {"pre_gain_hi": 3.6855, "pre_tau_hi_ps": 20.85, "pre_gain_mid": 3.4798, "pre_tau_mid_ps": 10.077}


@pytest.mark.parametrize("change, words", [
    (("pre_tau_mid_ps = 10.077\n", ""), "lacks pre_tau_mid_ps"),
    (("pre_gain_hi = 3.6855", "pre_gain_hi = 3,6855"), "can't read"),
    (("pre_gain_mid = 3.4798", "pre_gain_mid = nan"), "not a positive number"),
    (("pre_tau_hi_ps = 20.85", "pre_tau_hi_ps = -20.85"), "not a positive number"),
    (("pre_tau_hi_ps = 20.85", "pre_tau_hi_ps = 0"), "not a positive number"),
    (("pre_gain_mid = 3.4798", "pre_gain_mid = 3.4798\npre_gain_mid = 3.5"), "twice"),
    (("pre_gain_mid = 3.4798", "pre_gain_mid = 3.4798\npre_gain_lo = 3.5"), "unknown figure"),
])
def test_garbled_or_short_log_fails(change, words):
    print(f"a log with {change[1]!r} for {change[0]!r}")
    with pytest.raises(preamp.StepError, match=words):
        preamp.figures(LOG.replace(*change))


def test_empty_log_fails():
    with pytest.raises(preamp.StepError, match="lacks"):
        preamp.figures("")


def test_missing_netlist_or_bad_corner_fails_and_writes_nothing(tmp_path, capsys):
    print("the runner with a missing netlist, an unknown corner and a netlist without cmp_zero")
    out = tmp_path / "out"
    assert preamp.main(["--cells", str(tmp_path / "missing.spice"), "-o", str(out)]) == 1
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt cmp_thr A B\n.ends cmp_thr\n")
    assert preamp.main(["--cells", str(cells), "--corners", "nokit", "-o", str(out)]) == 1
    assert preamp.main(["--cells", str(cells), "-o", str(out)]) == 1
    assert "no subcircuit cmp_zero" in capsys.readouterr().err
    assert not out.exists()
