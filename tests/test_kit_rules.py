import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases" / "layout"))
import drawn

SCRIPT = ROOT / "layout" / "kit_rules.py"


def run_rules(*paths):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True,
                            timeout=120)
    lines = {}
    for line in result.stdout.splitlines():
        if line in map(str, paths):
            continue
        cell, rule, figure, *rest = line.split()
        lines[rule] = (None if figure == "none" else float(figure), rest[-1])
    return result, lines


def judged(drawing, tmp_path, name="case.gds"):
    result, lines = run_rules(drawing.write(tmp_path / name))
    return result.returncode, lines


def distance(length):
    return math.hypot(length + 2, 1)


# latch-up

def test_tie_within_reach_passes_with_its_distance(tmp_path):
    status, lines = judged(drawn.tie_and_n_plus(10), tmp_path)
    assert status == 0
    value, verdict = lines["LU.b"]
    assert value == pytest.approx(distance(10), abs=0.05)
    assert verdict == "met"


def test_far_n_plus_breaks_lu_b(tmp_path):
    status, lines = judged(drawn.tie_and_n_plus(25), tmp_path)
    assert status == 1
    value, verdict = lines["LU.b"]
    assert value == pytest.approx(distance(25), abs=0.05)
    assert verdict == "BROKEN"


def test_n_plus_in_a_well_is_excused(tmp_path):
    status, lines = judged(drawn.well_excused(), tmp_path)
    assert status == 0
    assert lines["LU.b"][0] == pytest.approx(distance(10), abs=0.05)


@pytest.mark.parametrize("near_first", [True, False])
def test_latchup_takes_the_farthest_area_in_either_order(tmp_path, near_first):
    status, lines = judged(drawn.n_plus_pair(near_first), tmp_path)
    assert status == 0
    assert lines["LU.b"][0] == pytest.approx(math.hypot(13, 5), abs=0.05)


def test_no_tie_cannot_be_judged(tmp_path):
    status, lines = judged(drawn.Drawing().n_plus(0, 0, 5, 2), tmp_path)
    assert status == 2
    assert "LU.b" not in lines


def test_no_n_plus_outside_a_well_cannot_be_judged(tmp_path):
    status, _ = judged(drawn.latchup_clear(), tmp_path)
    assert status == 2


# wide-metal spacing, each case with a tie beside its N+ so that LU.b passes

def spacing_case(drawing):
    return drawing.tie(-30, -30, -29, -29).n_plus(-28, -30, -27, -29)


def test_wide_metal1_line_at_its_space_passes(tmp_path):
    status, lines = judged(spacing_case(drawn.wide_line(drawn.METAL1, 1, 5, 0.23, 0.2, 3)), tmp_path)
    assert status == 0
    assert lines["M1.e"] == (pytest.approx(0.23, abs=1e-3), "met")
    assert lines["M2.e"] == (None, "met")


def test_wide_metal1_line_too_close_breaks_m1_e(tmp_path):
    status, lines = judged(spacing_case(drawn.wide_line(drawn.METAL1, 1, 5, 0.2, 0.2, 3)), tmp_path)
    assert status == 1
    assert lines["M1.e"] == (pytest.approx(0.2, abs=1e-3), "BROKEN")


def test_metal2_holds_its_own_space(tmp_path):
    status, lines = judged(spacing_case(drawn.wide_line(drawn.METAL2, 0.4, 5, 0.23, 0.2, 3)), tmp_path)
    assert status == 1
    assert lines["M2.e"] == (pytest.approx(0.23, abs=1e-3), "BROKEN")
    assert lines["M1.e"] == (None, "met")


@pytest.mark.parametrize("width, space", [(0.3, None), (0.31, 0.19)])
def test_line_of_exactly_the_width_needs_no_wide_space(tmp_path, width, space):
    status, lines = judged(spacing_case(drawn.wide_line(drawn.METAL1, width, 5, 0.19, 0.2, 3)), tmp_path)
    if space is None:
        assert status == 0
        assert lines["M1.e"] == (None, "met")
    else:
        assert status == 1
        assert lines["M1.e"] == (pytest.approx(space, abs=1e-3), "BROKEN")


@pytest.mark.parametrize("run, broken", [(0.9, False), (1.1, True)])
def test_short_run_needs_no_wide_space(tmp_path, run, broken):
    status, lines = judged(spacing_case(drawn.wide_line(drawn.METAL1, 1, 5, 0.2, 0.2, run)), tmp_path)
    assert status == (1 if broken else 0)
    assert lines["M1.e"][0] == (pytest.approx(0.2, abs=1e-3) if broken else None)


def test_ten_micron_line_needs_its_larger_space(tmp_path):
    status, lines = judged(spacing_case(drawn.wide_line(drawn.METAL1, 11, 12, 0.5, 0.2, 11)), tmp_path)
    assert status == 1
    assert lines["M1.e"] == (pytest.approx(0.5, abs=1e-3), "met")
    assert lines["M1.f"] == (pytest.approx(0.5, abs=1e-3), "BROKEN")


@pytest.mark.parametrize("space, status", [(5.5, 0), (4.0, 1)])
def test_top_metal2_wide_space(tmp_path, space, status):
    found, lines = judged(spacing_case(drawn.wide_line(drawn.TOPMETAL2, 6, 60, space, 3, 60)), tmp_path)
    assert found == status
    assert lines["TM2.bR"][0] == pytest.approx(space, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.25, 0.3), (0.3, 0.25)])
def test_spacing_takes_the_smallest_in_either_order(tmp_path, first, second):
    status, lines = judged(spacing_case(drawn.two_gaps(first, second)), tmp_path)
    assert status == 0
    assert lines["M1.e"] == (pytest.approx(0.25, abs=1e-3), "met")


# inputs that cannot be judged

def test_missing_file_fails(tmp_path):
    result, lines = run_rules(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr
    assert lines == {}


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03" + b"garbage" * 20)
    result, lines = run_rules(path)
    assert result.returncode == 2
    assert "unreadable" in result.stderr


def test_layout_without_a_cell_fails(tmp_path):
    drawing = drawn.Drawing()
    drawing.layout.delete_cell(drawing.cell.cell_index())
    result, _ = run_rules(drawing.write(tmp_path / "empty.gds"))
    assert result.returncode == 2
    assert "holds no cell" in result.stderr


def test_one_bad_file_fails_the_run(tmp_path):
    good = spacing_case(drawn.wide_line(drawn.METAL1, 1, 5, 0.23, 0.2, 3)).write(tmp_path / "good.gds")
    result, _ = run_rules(good, tmp_path / "absent.gds")
    assert result.returncode == 2
