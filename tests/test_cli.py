# Command-line tests

import pytest

from kumcml import cells


def test_size_latch_writes_cell_and_table(run_kumcml, tmp_path):
    out = tmp_path / "latch"
    done = run_kumcml("size", "latch", "--swing", "300m", "--rate", "5G", "--threshold", "+67m", "-o", str(out))
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    for corner in ("typ", "slow", "fast", "cold_low"):
        assert corner in done.stdout
    for label in ("threshold (mV)", "offset sigma (mV)", "C_in at balance", "clock to output", "1.3 V design rule",
                  "preamplifier gain", "preamplifier tau_P (ps)", "latch over the gain"):
        assert label in done.stdout
    cell = cells.read(out)
    assert cell.name == "cmp_thr"
    assert set(cell.predictions) == {"typ", "slow", "fast", "cold_low"}

    # the preamplifier's 2.5 mA and the master's 1 mA by default
    assert cell.spec["pre_tail"] == pytest.approx(2.5e-3)
    assert cell.spec["master_tail"] == pytest.approx(1e-3) == cell.spec["tail"]
    assert [part.name for part in cell.parts] == ["preamplifier"]
    assert (out / "predictions.txt").read_text().splitlines()[0].startswith("# written by kumcml size latch")


def test_tails_are_taken_from_the_command(run_kumcml, tmp_path):
    out = tmp_path / "latch"
    done = run_kumcml("size", "latch", "--swing", "300m", "--rate", "5G", "--threshold", "+67m", "--pre-tail", "3m",
                      "--master-tail", "2m", "-o", str(out))
    assert done.returncode == 0, done.stderr
    cell = cells.read(out)
    assert cell.spec["pre_tail"] == pytest.approx(3e-3) and cell.spec["master_tail"] == pytest.approx(2e-3)
    assert cell.predictions["typ"]["pre_tail_ma"] == pytest.approx(3.0)
    assert cell.device("MTP").params["ng"] == 3 * cell.device("MTS").params["ng"]
    assert cell.device("MTM").params["ng"] == 2 * cell.device("MTS").params["ng"]


def test_zero_threshold_names_cmp_zero(run_kumcml, tmp_path):
    done = run_kumcml("size", "latch", "--swing", "300m", "--rate", "5G", "--threshold", "0", "-o", str(tmp_path / "z"))
    assert done.returncode == 0, done.stderr
    assert cells.read(tmp_path / "z").name == "cmp_zero"


def test_default_folder_is_build_latch(run_kumcml, tmp_path):
    from kumcml.cli import parser
    args = parser().parse_args(["size", "latch", "--swing", "300m", "--rate", "5G", "--threshold", "0"])
    assert args.output == "build/latch"


@pytest.mark.parametrize("words, words_in_error", [
    (["--swing", "0", "--rate", "5G", "--threshold", "0"], "swing"),
    (["--swing", "-300m", "--rate", "5G", "--threshold", "0"], "swing"),
    (["--swing", "300m", "--rate", "5G", "--threshold", "300m"], "threshold"),
    (["--swing", "300m", "--rate", "5G", "--threshold", "-400m"], "threshold"),
    (["--swing", "300x", "--rate", "5G", "--threshold", "0"], "suffix"),
    (["--swing", "300m", "--rate", "5G", "--threshold", ""], "empty"),
    (["--swing", "300m", "--rate", "5G", "--threshold", "0", "--kit", "nokit"], "nokit"),
    (["--swing", "300m", "--rate", "5G", "--threshold", "0", "--regen", "1"], "regenerative"),
    (["--swing", "300m", "--rate", "5G", "--threshold", "0", "--regen", "4q"], "suffix"),
    (["--swing", "300m", "--rate", "5G", "--threshold", "0", "--regen", "4.5"], "whole number"),
    (["--swing", "300m", "--rate", "5G", "--threshold", "0", "--master-tail=-2m"], "master tail"),
    (["--swing", "300m", "--rate", "5G", "--threshold", "0", "--master-tail", "1.55m"], "reference"),
    (["--swing", "300m", "--rate", "5G", "--threshold=-400m"], "smaller in magnitude"),
    (["--swing", "300m", "--rate", "5G", "--threshold", "+67m", "--pre-tail", "0"], "preamplifier tail"),
    (["--swing", "300m", "--rate", "5G", "--threshold", "+67m", "--pre-tail=-2m"], "preamplifier tail"),
    (["--swing", "300m", "--rate", "5G", "--threshold", "+67m", "--pre-tail", "150u"], "100 uA reference"),
    (["--swing", "300m", "--rate", "5G", "--threshold", "+67m", "--pre-tail", "2q"], "suffix"),
    (["--swing", "300m", "--rate", "5G", "--threshold", "+67m", "--sense", "6:6"], "equal"),
    (["--swing", "300m", "--rate", "5G", "--threshold", "+67m", "--sense", "6"], "two instance counts"),
    (["--swing", "300m", "--rate", "5G", "--threshold", "+67m", "--sense", "3:5"], "both odd"),
    (["--swing", "300m", "--rate", "20G", "--threshold", "+67m"], "tau_P"),
    (["--swing", "300m", "--rate", "5G", "--threshold", "+67m", "--sense", "2:70"], "tau_P"),
    (["--swing", "300m", "--rate", "5G", "--threshold", "+67m", "--degeneration", "40"], "unrecognized arguments"),
    (["--swing", "300m", "--rate", "5G", "--threshold", "0", "--sense", "4:8"], "sense"),
])
def test_bad_input_is_refused(run_kumcml, tmp_path, words, words_in_error):
    out = tmp_path / "latch"
    done = run_kumcml("size", "latch", *words, "-o", str(out))
    print(done.stderr)
    assert done.returncode == 2
    assert words_in_error in done.stderr
    assert len(done.stderr.strip().splitlines()) == 1
    assert not out.exists()


def test_refused_sizing_leaves_earlier_cell(run_kumcml, tmp_path):
    out = tmp_path / "latch"
    assert run_kumcml("size", "latch", "--swing", "300m", "--rate", "5G", "--threshold", "+67m", "-o", str(out)).returncode == 0
    before = {path.name: path.read_text() for path in out.iterdir()}
    done = run_kumcml("size", "latch", "--swing", "300m", "--rate", "20G", "--threshold", "+67m", "-o", str(out))
    print(done.stderr)
    assert done.returncode == 2
    assert "tau_P" in done.stderr and not done.stdout
    assert {path.name: path.read_text() for path in out.iterdir()} == before


def test_pdk_root_unset_is_refused(run_kumcml, tmp_path):
    out = tmp_path / "latch"
    done = run_kumcml("size", "latch", "--swing", "300m", "--rate", "5G", "--threshold", "0", "-o", str(out),
                      env={"PDK_ROOT": None})
    assert done.returncode == 2
    assert "PDK_ROOT" in done.stderr
    assert not out.exists()


def test_unknown_device_is_refused(tmp_path):
    from kumcml import pdk
    with pytest.raises(pdk.KitError):
        pdk.check_device("npn99")


def test_folder_that_cannot_be_made_is_refused(run_kumcml, tmp_path):
    # even root can't make a folder under /proc
    done = run_kumcml("size", "latch", "--swing", "300m", "--rate", "5G", "--threshold", "0", "-o", "/proc/kumcml/x")
    print(done.stderr)
    assert done.returncode == 2
    assert len(done.stderr.strip().splitlines()) == 1


def test_output_that_is_a_file_is_refused(run_kumcml, tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("not a folder")
    done = run_kumcml("size", "latch", "--swing", "300m", "--rate", "5G", "--threshold", "0", "-o", str(blocker / "x"))
    print(done.stderr)
    assert done.returncode == 2
    assert "can't be written" in done.stderr
    assert blocker.read_text() == "not a folder"


def test_emit_spice_writes_every_device(run_kumcml, tmp_path):
    out = tmp_path / "latch"
    assert run_kumcml("size", "latch", "--swing", "300m", "--rate", "5G", "--threshold", "+67m", "-o", str(out)).returncode == 0
    done = run_kumcml("emit", "spice", str(out))
    assert done.returncode == 0, done.stderr
    text = (out / "cmp_thr.spice").read_text()
    assert text.splitlines()[0].startswith("* cmp_thr, written by kumcml emit spice")
    assert ".subckt cmp_thr INP INN CKP CKN OUTP OUTN VBN TR0 TR1 TR2 TR3 TR4 TR5 VDD VSS" in text
    cell = cells.read(out)
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == len(cell.devices)
    assert "m=" not in "".join(line for line in devices if "npn13G2" in line)
    assert sum("XQD" in line for line in devices) >= 4


def test_emit_refuses_garbled_cell(run_kumcml, tmp_path):
    (tmp_path / "cell.json").write_text("{ not json")
    done = run_kumcml("emit", "spice", str(tmp_path))
    assert done.returncode == 2
    assert "not a readable sized cell" in done.stderr
    assert not list(tmp_path.glob("*.spice"))


def test_emit_refuses_missing_cell(run_kumcml, tmp_path):
    done = run_kumcml("emit", "spice", str(tmp_path / "nothing"))
    assert done.returncode == 2
    assert "no sized cell" in done.stderr
