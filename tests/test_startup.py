"""Start-up bench: comparison, levels before release and the released frequency"""

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("startup_run", ROOT / "bench" / "startup" / "run.py")
startup = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(startup)
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402

NORMAL = {"itail": 313.5e-6, "fast": 21.05e-6, "vbp": 0.8715, "vpf": 0.5295, "vp": 0.5295, "freq": 870e6}


def failed(ramp, reference=NORMAL):
    return {key for key, *_, met in startup.compare(ramp, reference) if not met}


def test_compare_passes_a_start_within_every_tolerance():
    ramp = dict(NORMAL, itail=NORMAL["itail"] * 1.019, vpf=NORMAL["vpf"] - 0.009, freq=NORMAL["freq"] * 0.991)
    assert failed(ramp) == set()


def test_compare_catches_the_false_operating_point():
    ramp = dict(NORMAL, itail=1.589e-3, fast=192.3e-6, vbp=0.1359, vpf=4.68e8, vp=-0.7496, freq=2151e6)
    assert failed(ramp) == set(startup.TOLERANCES)


def test_compare_catches_a_small_shift_either_way():
    assert failed(dict(NORMAL, itail=NORMAL["itail"] * 1.021)) == {"itail"}
    assert failed(dict(NORMAL, vp=NORMAL["vp"] - 0.011)) == {"vp"}
    assert failed(dict(NORMAL, freq=NORMAL["freq"] / 2)) == {"freq"}


def test_compare_reports_the_deviation():
    ramp = dict(NORMAL, itail=NORMAL["itail"] * 1.5)
    row = next(row for row in startup.compare(ramp, NORMAL) if row[0] == "itail")
    assert row[3] == pytest.approx(0.5)


def test_compare_fails_on_a_missing_or_garbled_value():
    ramp = dict(NORMAL)
    del ramp["vbp"]
    with pytest.raises(startup.BenchError, match="vbp"):
        startup.compare(ramp, NORMAL)
    with pytest.raises(startup.BenchError, match="not a number"):
        startup.compare(dict(NORMAL, vpf=math.nan), NORMAL)
    with pytest.raises(startup.BenchError, match="zero"):
        startup.compare(NORMAL, dict(NORMAL, fast=0.0))


def write_run(path, release_s, freq, stop_s, itail=313.5e-6, settle_s=5e-9, early=0.0):
    """A clamped ring that starts at release_s; itail steps to its level before release."""
    time = np.linspace(0, stop_s, 40001)
    running = time > release_s
    phase = 2 * math.pi * freq * (time - release_s)
    columns = {
        "i(vsense_itail)": np.where(time > settle_s, itail, 0.0),
        "i(vsense_fast)": np.full_like(time, 21e-6),
        "v(vbp)": np.full_like(time, 0.87),
        "v(xcontrol.xbias.vpf)": np.full_like(time, 0.53),
        "v(xcontrol.xbias.vp)": np.full_like(time, 0.53),
        "v(xclock.op0)": 0.9 + np.where(running, 0.3 * np.sin(phase), 0.2),
        "v(xclock.on0)": 0.9 - np.where(running, 0.3 * np.sin(phase), 0.2),
        "v(xcontrol.early)": np.full_like(time, early),
    }
    names = ["time"] + list(columns)
    rows = np.column_stack([time] + list(columns.values()))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    return path


def test_run_figures_read_levels_before_release_and_the_frequency(tmp_path):
    release_ns = 30.0
    wave = write_run(tmp_path / "ramp.txt", release_ns * 1e-9, 870e6, (release_ns + 32) * 1e-9, early=1.8)
    figures = startup.run_figures(wave, release_ns, 1.8)
    assert figures["itail"] == pytest.approx(313.5e-6)
    assert figures["vpf"] == pytest.approx(0.53)
    assert figures["freq"] == pytest.approx(870e6, rel=2e-3)
    assert figures["vpf_peak"] == pytest.approx(0.53)
    assert figures["early"]


def test_run_figures_fail_without_ring_periods(tmp_path):
    wave = write_run(tmp_path / "ramp.txt", 30e-9, 870e6, 55e-9)
    with pytest.raises(startup.jitter.JitterError):
        startup.run_figures(wave, 30.0, 1.8)


def test_run_figures_fail_on_a_missing_column(tmp_path):
    wave = write_run(tmp_path / "ramp.txt", 30e-9, 870e6, 62e-9)
    lines = wave.read_text().splitlines()
    wave.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(measure.MeasureError, match="early"):
        startup.run_figures(wave, 30.0, 1.8)


def test_operating_point_needs_every_value(tmp_path):
    log = tmp_path / "nodeset.log"
    log.write_text("op itail 3.135e-04\nop fast 2.1e-05\nop vbp 0.8715\nop vpf 0.5295\nop vp 0.5295\n")
    assert startup.operating_point(log)["vbp"] == pytest.approx(0.8715)
    log.write_text("op itail 3.135e-04\nop fast 2.1e-05\nop vbp 0.8715\nop vp 0.5295\n")
    with pytest.raises(startup.BenchError, match="vpf"):
        startup.operating_point(log)


def test_every_logic_input_has_a_level():
    values = startup.levels()
    assert values["kp0"] == 1 and values["kp1"] == 0 and values["kp2"] == 0
    for port in ("kp2", "band4", "unit14"):
        partial = {key: value for key, value in values.items() if key != port}
        with pytest.raises(startup.BenchError, match=port):
            startup.check_driven(partial)
