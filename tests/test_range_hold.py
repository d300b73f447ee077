"""The range hold check: the sequencer's pick of range from counts, and its hold at the other temperatures."""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
SPEC = importlib.util.spec_from_file_location("range_hold", ROOT / "bench" / "logic" / "range_hold.py")
range_hold = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(range_hold)
BenchError = range_hold.BenchError

HEADER = ",".join(range_hold.COLUMNS)
# A ring whose ranges move up by 20% from -40 to 27 C and by 20% again to
# 125 C: range 1 (500 to 1100 MHz at 27 C) holds 600 and 800 MHz from -40 to
# 125 C, and range 2 (700 to 1500 MHz at 27 C) holds 1000 MHz
ROOM = [(200.0, 550.0), (500.0, 1100.0), (700.0, 1500.0), (1000.0, 2000.0)]


def row(corner, process, vdd, celsius, pairs):
    return ",".join([corner, process, str(vdd), "typical", str(celsius)] + [f"{x:.2f}" for pair in pairs for x in pair])


def scaled(pairs, factor):
    return [(low * factor, high * factor) for low, high in pairs]


def table(tmp_path, rows=None, name="ends.csv"):
    if rows is None:
        rows = [row("tt_cold", "tt", 1.8, -40, scaled(ROOM, 1 / 1.2)), row("tt", "tt", 1.8, 27, ROOM),
                row("tt_hot", "tt", 1.8, 125, scaled(ROOM, 1.2))]
    path = tmp_path / name
    path.write_text("# figures\n" + HEADER + "\n" + "\n".join(rows) + "\n")
    return path


def test_counts_are_whole_divided_edges_over_256_cycles():
    # 256 reference cycles at N = 16: 3.125 MHz an edge, and 16 N at N x 50 MHz
    assert range_hold.counts([(600.0, 1000.0)]) == [(192, 320)]
    assert range_hold.counts([(603.1, 999.9)]) == [(192, 319)]
    assert range_hold.reaches((192, 320), 12) and range_hold.reaches((192, 320), 20)
    assert not range_hold.reaches((193, 320), 12) and not range_hold.reaches((192, 319), 20)


def test_roomier_weighs_the_tighter_side_in_both_orders():
    # At N = 16 (count 256): r has 300/256 above and 256/200 below, s 400/256 above and 256/240 below
    r, s = (200, 300), (240, 400)
    assert range_hold.roomier(r, s, 16) and not range_hold.roomier(s, r, 16)
    # Both limited by their top: the higher top wins, in either order
    assert range_hold.roomier((100, 300), (120, 280), 16) and not range_hold.roomier((120, 280), (100, 300), 16)
    # Both limited by their bottom: the lower bottom wins
    assert range_hold.roomier((200, 500), (220, 600), 16) and not range_hold.roomier((220, 600), (200, 500), 16)


def test_pick_takes_the_range_with_most_room():
    assert range_hold.pick(ROOM, 12) == 1      # 600 MHz: range 1 (1100/600, 600/500) against range 0 (550 < 600)
    assert range_hold.pick(ROOM, 20) == 2      # 1000 MHz: range 2 (1.5, 1.43) against ranges 1 (1.1) and 3 (1.0)
    assert range_hold.pick(ROOM, 16) == 1      # 800 MHz: range 1 (1.375, 1.6) against range 2 (1.875, 1.143)
    assert range_hold.pick([(700.0, 900.0)] * 4, 12) is None


def test_hold_checks_name_the_range_and_its_miss(tmp_path):
    ends = range_hold.read_ends(table(tmp_path))[("tt", 1.8)]
    checks = {name: (passed, detail) for name, passed, detail in range_hold.hold_checks(ends, 12)}
    assert checks["N = 12 calibrated at 27 C"] == (True, "range 1 holds it at the other two temperatures")
    # Calibrated at 125 C, 600 MHz takes range 0 (240 to 660 MHz), which ends at 458.3 and 550 MHz below
    passed, detail = checks["N = 12 calibrated at 125 C"]
    assert not passed and detail == "range 0, which spans 166.7 to 458.3 MHz at -40 C and 200.0 to 550.0 MHz at 27 C"
    # Calibrated at -40 C, 800 MHz takes range 2 (583 to 1250 MHz), which starts at 840 MHz at 125 C
    checks = {name: (passed, detail) for name, passed, detail in range_hold.hold_checks(ends, 16)}
    assert checks["N = 16 calibrated at -40 C"] == (False, "range 2, which spans 840.0 to 1800.0 MHz at 125 C")
    assert checks["N = 16 calibrated at 125 C"] == (True, "range 1 holds it at the other two temperatures")
    # Calibrated at 125 C, 1000 MHz takes range 1 (600 to 1320 MHz), which ends at 916.7 MHz at -40 C
    checks = {name: (passed, detail) for name, passed, detail in range_hold.hold_checks(ends, 20)}
    assert checks["N = 20 calibrated at 125 C"] == (False, "range 1, which spans 416.7 to 916.7 MHz at -40 C")


def test_report_counts_one_check_a_calibration(tmp_path):
    rows = []
    for process, vdd in range_hold.CONDITIONS:
        for corner, celsius, factor in (("c", -40, 1 / 1.2), ("r", 27, 1.0), ("h", 125, 1.2)):
            rows.append(row(f"{process}_{vdd}_{corner}", process, vdd, celsius, scaled(ROOM, factor)))
    text = range_hold.report(range_hold.read_ends(table(tmp_path, rows)))
    lines = text.splitlines()
    assert lines[-1] == "cases = 5"
    failed = sum(line.startswith("  FAIL") for line in lines)
    assert failed > 0 and lines[-2] == f"failures = {failed}"
    assert sum(line.startswith(("  FAIL", "  ok  ")) for line in lines) == 5 * 9 * 3
    assert "case range_hold_ss_171: FAIL" in lines and "case range_hold_ff_180: FAIL" in lines


def test_a_condition_missing_from_the_table_fails(tmp_path):
    with pytest.raises(BenchError, match="no rows for ss"):
        range_hold.report(range_hold.read_ends(table(tmp_path)))


@pytest.mark.parametrize("rows", [
    [row("tt", "tt", 1.8, 27, ROOM)],                                          # no -40 or 125 C
    [row("tt", "tt", 1.8, 27, ROOM), row("tt", "tt", 1.8, 27, ROOM)],         # corner twice
    [row("a", "tt", 1.8, 27, ROOM), row("b", "tt", 1.8, 27, ROOM)],           # point twice
    [row("tt", "tt", 1.8, 30, ROOM)],                                          # no such temperature
    [row("tt", "tt", 1.8, 27, ROOM).replace("1100.00", "x")],                  # unparsed
    [row("tt", "tt", 1.8, 27, ROOM).replace("1100.00", "450.00")],             # highest under lowest
    [row("tt", "tt", 1.8, 27, ROOM).replace("200.00", "-200.00")],             # negative
    [row("tt", "tt", 1.8, 27, ROOM).rpartition(",")[0]],                       # short row
])
def test_garbled_tables_fail(tmp_path, rows):
    with pytest.raises(BenchError):
        range_hold.read_ends(table(tmp_path, rows))


def test_missing_table_or_header_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        range_hold.read_ends(tmp_path / "none.csv")
    path = table(tmp_path)
    path.write_text(path.read_text().replace("r3_high", "r3_top"))
    with pytest.raises(BenchError, match="header"):
        range_hold.read_ends(path)


def test_the_committed_table_reads_at_every_condition():
    ends = range_hold.read_ends()
    assert all(condition in ends for condition in range_hold.CONDITIONS)
