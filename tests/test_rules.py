"""Kit rule check tests"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SPEC = importlib.util.spec_from_file_location("check_rules", "tools/check_rules.py")
check_rules = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(check_rules)

CASES = Path("tests/cases")
RULES = ["LU.b"] + [rule[0] for rule in check_rules.SPACING_RULES]


def write_case(case, gds, turn=False):
    # Read one "rect LAYER X1 Y1 X2 Y2" a line, in um
    rectangles = []
    for number, line in enumerate((CASES / case).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 6 or words[0] != "rect" or words[1] not in check_rules.LAYERS:
            raise ValueError(f"{case} line {number}: cannot read '{line}'")
        rectangles.append((words[1], db.DBox(*[float(word) for word in words[2:]])))
    if not rectangles:
        raise ValueError(f"{case} has no rectangles")

    # Turn the case by 180 degrees and reverse its rectangles, so every pair comes in the other order
    if turn:
        rectangles = [(name, box.transformed(db.DTrans.R180)) for name, box in reversed(rectangles)]

    # Write the GDS
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("TOP")
    for name, box in rectangles:
        cell.shapes(layout.layer(*check_rules.LAYERS[name])).insert(box)
    layout.write(str(gds))
    return gds


def findings(gds):
    layout, cell = check_rules.load(str(gds))
    return {finding.rule: finding for finding in check_rules.check(layout, cell)}


def assert_only(found, rule, count, worst, x, y, tolerance):
    print(found[rule].line())
    assert [name for name in RULES if found[name].count] == [rule]
    assert found[rule].count == count
    assert found[rule].worst == pytest.approx(worst, abs=tolerance)
    assert found[rule].where[0] == pytest.approx(x, abs=0.05)
    assert found[rule].where[1] == pytest.approx(y, abs=0.05)


def run_check(gds, *options):
    """Run the check from the command line and show what it printed."""
    result = subprocess.run(
        [sys.executable, "tools/check_rules.py", str(gds), *options], capture_output=True, text=True, timeout=60
    )
    print(result.stdout)
    return result


def test_clean_case_passes(tmp_path):
    print("checking the clean case from the command line")
    gds = write_case("rules_clean.txt", tmp_path / "clean.gds")
    result = run_check(gds)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert all(f"{rule:7s} 0 violations" in lines for rule in RULES)
    assert "PASS" in result.stdout


def test_far_tie_fails_from_the_command_line(tmp_path):
    print("checking an N+ area 25 um from its tie from the command line")
    gds = write_case("rules_lub_far.txt", tmp_path / "far.gds")
    result = run_check(gds)
    assert result.returncode == 1
    assert "LU.b    1 violation, worst 25.0" in result.stdout


# Case, rule, count, worst (um), x and y of the worst (um), tolerance of the worst (um)
BROKEN = [
    ("rules_lub_far.txt", "LU.b", 1, 25.0, 27.0, 1.0, 0.02),
    ("rules_lub_diagonal.txt", "LU.b", 1, 20.082, 16.2, 16.2, 0.02),
    ("rules_m1_close.txt", "M1.e", 1, 0.2, 1.0, 0.5, 0.001),
    ("rules_m3_wide.txt", "M3.f", 1, 0.5, 6.0, 12.25, 0.001),
    ("rules_tm2_close.txt", "TM2.bR", 1, 4.0, 8.0, 30.0, 0.001),
]


@pytest.mark.parametrize("case, rule, count, worst, x, y, tolerance", BROKEN)
def test_broken_case_fails(tmp_path, case, rule, count, worst, x, y, tolerance):
    print(f"checking {case} for {rule}")
    gds = write_case(case, tmp_path / "case.gds")
    assert_only(findings(gds), rule, count, worst, x, y, tolerance)
    assert check_rules.main([str(gds)]) == 1


@pytest.mark.parametrize(
    "case", ["rules_lub_inside.txt", "rules_m1_inside.txt", "rules_m3_inside.txt", "rules_tm2_inside.txt"]
)
def test_case_inside_the_limits_passes(tmp_path, case):
    print(f"checking {case}")
    gds = write_case(case, tmp_path / "case.gds")
    found = findings(gds)
    assert [name for name in RULES if found[name].count] == []
    assert check_rules.main([str(gds)]) == 0


# Case, rule, count, worst (um), x and y of the worst (um), tolerance of the worst (um)
ORDERED = [
    ("rules_lub_order.txt", "LU.b", 2, 25.0, 1.0, 27.0, 0.02),
    ("rules_m1_order.txt", "M1.e", 2, 0.19, 21.0, 0.495, 0.001),
]


@pytest.mark.parametrize("turn", [False, True])
@pytest.mark.parametrize("case, rule, count, worst, x, y, tolerance", ORDERED)
def test_worst_is_found_in_either_order(tmp_path, case, rule, count, worst, x, y, tolerance, turn):
    print(f"checking {case}, turned {turn}")
    gds = write_case(case, tmp_path / "case.gds", turn)
    sign = -1 if turn else 1
    assert_only(findings(gds), rule, count, worst, sign * x, sign * y, tolerance)


def test_n_area_without_any_tie_fails(tmp_path):
    print("checking an N+ area in a cell without a substrate tie")
    gds = write_case("rules_lub_no_tie.txt", tmp_path / "case.gds")
    found = findings(gds)
    assert found["LU.b"].count == 1
    assert found["LU.b"].worst == float("inf")
    assert check_rules.main([str(gds)]) == 1


def test_garbled_case_and_missing_gds_fail(tmp_path):
    print("refusing a garbled case, a text file as GDS and a missing GDS")
    with pytest.raises(ValueError):
        write_case("rules_garbled.txt", tmp_path / "garbled.gds")
    assert check_rules.main([str(CASES / "rules_garbled.txt")]) == 2
    assert check_rules.main([str(tmp_path / "missing.gds")]) == 2


def test_missing_top_and_empty_cell_fail(tmp_path):
    print("refusing a missing top cell, two top cells and an empty cell")
    gds = write_case("rules_m1_close.txt", tmp_path / "case.gds")
    assert check_rules.main([str(gds), "--top", "NOPE"]) == 2

    layout = db.Layout()
    layout.create_cell("FIRST")
    layout.create_cell("SECOND")
    layout.write(str(tmp_path / "empty.gds"))
    assert check_rules.main([str(tmp_path / "empty.gds")]) == 2
    assert check_rules.main([str(tmp_path / "empty.gds"), "--top", "FIRST"]) == 2
