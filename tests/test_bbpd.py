"""bbpd bench: the switching skew read from the sweep's echoes."""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
spec = importlib.util.spec_from_file_location("bbpd_run", ROOT / "bench" / "bbpd" / "run.py")
bbpd_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bbpd_run)

from common.spice import BenchError, read_values  # noqa: E402


def sweep_log(tmp_path, lines):
    path = tmp_path / "bbpd_sweep.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_skew_is_the_mean_of_both_flips(tmp_path):
    log = sweep_log(tmp_path, ["point -4E-11 1 -4E-11 1", "found early 1", "found late 1",
                               "flip early -1.25E-12", "flip late 2.75E-12"])
    early, late, skew = bbpd_run.switching_skew(read_values(log, "flip"), read_values(log, "found"), log)
    print(f"flips {early:.3f} and {late:.3f} ps, skew {skew:.3f} ps")
    assert early == pytest.approx(-1.25)
    assert late == pytest.approx(2.75)
    assert skew == pytest.approx(0.75)


def test_unbracketed_flip_is_an_error(tmp_path):
    log = sweep_log(tmp_path, ["found early 1", "found late 0", "flip early -1E-12", "flip late -4.5E-11"])
    with pytest.raises(BenchError, match="did not bracket"):
        bbpd_run.switching_skew(read_values(log, "flip"), read_values(log, "found"), log)


def test_missing_flip_is_an_error(tmp_path):
    log = sweep_log(tmp_path, ["found early 1", "found late 1", "flip early -1E-12"])
    with pytest.raises(BenchError, match="no flip"):
        bbpd_run.switching_skew(read_values(log, "flip"), read_values(log, "found"), log)


def test_decks_drive_the_pins_as_the_assembly_does():
    """The sweep and standby decks carry the assembly's drivers and loads of clk_ref and div_clk."""
    assembly = (ROOT / "analog" / "wandl_analog.spice").read_text()
    for line in ("xref ref_clk dstby clk_ref vdd vss ref_buffer",
                 "xpd clk_ref div_clk dstby early late vdd vss bbpd",
                 "xlr clk_ref vss vss vdd vdd clk_ref_l sky130_fd_sc_hd__buf_2",
                 "xld div_clk vss vss vdd vdd div_clk_l sky130_fd_sc_hd__buf_2",
                 "cw_div div_clk vss 8f", "cw_ref clk_ref vss 8f"):
        assert line in assembly, f"the assembly no longer has '{line}'"
        bench_line = line.replace(" vdd vss bbpd", " vdd_pd vss bbpd")
        assert bench_line in bbpd_run.DRIVERS, f"the bench's drivers lack '{bench_line}'"
    assert "xcnt prescaled dp0 dp1 dp2 dp3 ds ddiv_rst mc div_clk vdd vss counters" in bbpd_run.DRIVERS
    assert "rref refsrc ref_clk 50" in bbpd_run.DRIVERS


def test_transient_decks_use_klu():
    """Both decks are transients only, so they take KLU; a .noise or .ac deck would keep Sparse."""
    assert ".option method=trap klu" in bbpd_run.DRIVERS
    for deck in (bbpd_run.SWEEP, bbpd_run.STANDBY):
        lines = [line.strip().lower() for line in deck.splitlines()]
        assert not any(line.startswith((".noise", ".ac", "noise ", "ac ")) for line in lines)
