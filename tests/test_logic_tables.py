import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = "tests/cases"
CORNERS = "+corners=tt,ss_hot,ss_cold,ff_cold"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    image = tmp_path_factory.mktemp("logic") / "yerva_cal_model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "yerva_cal_model_tb", "-o", str(image),
                    "rtl/yerva_cal.sv", "tb/yerva_cal_model_tb.sv"], cwd=ROOT, check=True)
    return image


def run(image, *plusargs):
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=ROOT, capture_output=True,
                            text=True, check=True, timeout=120)
    figures = re.findall(r"^failures = (\d+)$", result.stdout, re.M)
    assert len(figures) == 1, result.stdout
    failed = [line for line in result.stdout.splitlines() if line.startswith("FAIL ")]
    assert int(figures[0]) == len(failed)
    return failed


# GOOD TABLES

def test_hand_written_tables_read_and_pass(bench):
    assert run(bench, f"+table={CASES}/logic_edges.txt", f"+cases={CASES}/logic_trip_codes.txt") == []


# MISSING OR BROKEN TABLES

def test_missing_table_fails(bench):
    failed = run(bench, f"+table={CASES}/no_such_table.txt", f"+cases={CASES}/logic_edges.txt")
    assert failed == [f"FAIL {CASES}/no_such_table.txt: table missing or unreadable"]


def test_no_table_given_fails(bench):
    failed = run(bench, f"+cases={CASES}/logic_edges.txt")
    assert failed == ["FAIL +table: no model table given"]


def test_missing_case_table_fails(bench):
    failed = run(bench, f"+table={CASES}/logic_edges.txt", f"+cases={CASES}/logic_trip_codes.txt,{CASES}/gone.txt")
    assert failed == [f"FAIL {CASES}/gone.txt: table missing or unreadable"]


def test_garbled_fields_fail_by_line(bench):
    failed = run(bench, f"+table={CASES}/logic_table_garbled.txt")
    assert failed == [f"FAIL {CASES}/logic_table_garbled.txt line 4: field 15 (\"39O.1\") is not a number",
                      f"FAIL {CASES}/logic_table_garbled.txt line 5: field 15 (\"458.1.2\") is not a number",
                      f"FAIL {CASES}/logic_table_garbled.txt line 6: field 10 (-488.1) is negative"]


def test_garbled_table_misses_its_corners(bench):
    failed = run(bench, f"+table={CASES}/logic_table_garbled.txt", CORNERS)
    assert failed[3:] == [f"FAIL {CASES}/logic_table_garbled.txt: corner {name} missing"
                          for name in ("ss_hot", "ss_cold", "ff_cold")]


def test_short_row_fails(bench):
    failed = run(bench, f"+table={CASES}/logic_table_short.txt")
    assert failed == [f"FAIL {CASES}/logic_table_short.txt line 4: 17 fields where a corner, trip_mv "
                      "and 16 amplitudes were expected"]


def test_table_without_rows_fails(bench):
    failed = run(bench, f"+table={CASES}/logic_table_comments_only.txt")
    assert failed == [f"FAIL {CASES}/logic_table_comments_only.txt: no table rows"]


def test_repeated_and_missing_corners_fail(bench):
    failed = run(bench, f"+table={CASES}/logic_table_duplicate.txt", CORNERS)
    assert failed == [f"FAIL {CASES}/logic_table_duplicate.txt line 6: corner tt given twice",
                      f"FAIL {CASES}/logic_table_duplicate.txt: corner ff_cold missing"]
