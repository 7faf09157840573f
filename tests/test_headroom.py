import os
import subprocess
import sys

import pytest

from csa.post import headroom
from raw_writer import write_raw
from test_post import fails, figures, run_post

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEVICES = headroom.PAIRS + headroom.FOLD + headroom.CONTROL + headroom.OUTPUT


def operating_point(path, margins_mv, currents_ua=None, vdsat=0.15, drop=None):
    """Every device at vdsat with its margin on top; the output devices carry currents_ua."""
    currents_ua = currents_ua or {"mpo": 100.0, "mno": 90.0}
    vectors = {"v(vdd)": 3.3}
    for device in DEVICES:
        vectors[f"vds_{device}"] = vdsat + margins_mv.get(device, 500.0) / 1e3
        vectors[f"vdsat_{device}"] = vdsat
        vectors[f"id_{device}"] = currents_ua.get(device, 10.0) * 1e-6
    for name in drop or ():
        del vectors[name]
    write_raw(path, "Operating Point", vectors)


def case(tmp_path, low, high, low_currents=None, high_currents=None):
    folder = tmp_path / "headroom"
    folder.mkdir()
    operating_point(folder / "headroom_1.raw", low, low_currents)
    operating_point(folder / "headroom_2.raw", high, high_currents)
    return folder


@pytest.mark.parametrize("low, high, pair, fold", [
    ({"mp1": 80.0, "mn12": 60.0}, {"mn2": 120.0, "mp8": 95.0}, 80.0, 60.0),
    ({"mp1": 120.0, "mn12": 95.0}, {"mn2": 80.0, "mp8": 60.0}, 80.0, 60.0),
])
def test_headroom_takes_the_smallest_margin_at_either_end(low, high, pair, fold, tmp_path):
    values = figures("headroom", headroom.headroom, case(tmp_path, low, high))
    assert values["pair_mv"] == pytest.approx(pair)
    assert values["fold_mv"] == pytest.approx(fold)
    assert values["margin_mv"] == pytest.approx(min(pair, fold))


@pytest.mark.parametrize("low, high", [
    ({"mnac": 70.0, "mpa": 300.0}, {"mna": 150.0}),
    ({"mna": 150.0}, {"mnac": 70.0, "mpa": 300.0}),
])
def test_headroom_control_margin_is_its_own_figure(low, high, tmp_path):
    values = figures("headroom", headroom.headroom, case(tmp_path, low, high))
    assert values["control_mv"] == pytest.approx(70.0)
    assert values["margin_mv"] == pytest.approx(500.0)


def test_headroom_negative_margin_stays_negative(tmp_path):
    values = figures("headroom", headroom.headroom, case(tmp_path, {"mp2": -12.0}, {}))
    assert values["margin_mv"] == pytest.approx(-12.0)


@pytest.mark.parametrize("low_currents, high_currents", [
    ({"mpo": 55.0, "mno": 70.0}, {"mpo": 168.0, "mno": 150.0}),
    ({"mpo": 150.0, "mno": 168.0}, {"mpo": 70.0, "mno": 55.0}),
])
def test_headroom_output_current_bounds(low_currents, high_currents, tmp_path):
    values = figures("headroom", headroom.headroom, case(tmp_path, {}, {}, low_currents, high_currents))
    assert values["iq_min_ua"] == pytest.approx(55.0)
    assert values["iq_max_ua"] == pytest.approx(168.0)


def test_headroom_failed_saturation_reading_fails(tmp_path):
    folder = tmp_path / "headroom"
    folder.mkdir()
    operating_point(folder / "headroom_1.raw", {}, vdsat=0.0)
    operating_point(folder / "headroom_2.raw", {})
    fails(run_post("headroom", folder=folder), "reads a saturation voltage of 0 V")


def test_headroom_missing_end_or_vector_fails(tmp_path):
    folder = case(tmp_path, {}, {})
    (folder / "headroom_2.raw").unlink()
    fails(run_post("headroom", folder=folder), "headroom_2.raw: cannot be read")
    operating_point(folder / "headroom_2.raw", {}, drop=["vdsat_mn11"])
    fails(run_post("headroom", folder=folder), "no vector 'vdsat_mn11'")
    (folder / "headroom_2.raw").write_bytes(b"Title: cut\nPlotname: Operating Point\n")
    assert run_post("headroom", folder=folder).returncode != 0


def test_headroom_deck_matches_its_generator():
    written = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "headroom_deck.py")],
                             check=True, capture_output=True, text=True).stdout
    with open(os.path.join(ROOT, "benches", "headroom.sp")) as stream:
        assert stream.read() == written
