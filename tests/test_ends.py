import os
import shutil

import numpy as np
import pytest
from scipy.optimize import brentq

from csa import rawfile
from csa.post import ends
from test_post import CASES, copy_case, cut_tail, edit, fails, figures, run_post

# ends_*.raw written by ngspice from cases/ends/points.cir: gm and r of each point, 5 pF, second pole at 1 GHz
PLANTED = {("low", "low"): (80e-6, 10e6), ("low", "high"): (90e-6, 5e6), ("mid", "low"): (100e-6, 20e6),
           ("mid", "high"): (110e-6, 20e6), ("high", "low"): (95e-6, 3e6), ("high", "high"): (70e-6, 15e6)}


def planted_gain(frequency, gm, load):
    return gm * load / ((1 + 2j * np.pi * frequency * load * 5e-12) * (1 + 1j * frequency / 1e9))


def planted_gbw(gm, load):
    return brentq(lambda frequency: abs(planted_gain(frequency, gm, load)) - 1, 1e5, 1e8, xtol=1e-3)


def test_ends_give_each_point_and_the_lowest_at_each_output_level():
    values = figures("ends", ends.output_ends, os.path.join(CASES, "ends"))

    for (cm, out), (gm, load) in PLANTED.items():
        assert values[f"gbw_cm_{cm}_out_{out}_mhz"] == pytest.approx(planted_gbw(gm, load) / 1e6, rel=2e-3)
        assert values[f"gain_cm_{cm}_out_{out}_db"] == pytest.approx(20 * np.log10(gm * load), abs=1e-3)
    assert values["gbw_out_low_mhz"] == pytest.approx(planted_gbw(80e-6, 10e6) / 1e6, rel=2e-3)
    assert values["gbw_out_high_mhz"] == pytest.approx(planted_gbw(70e-6, 15e6) / 1e6, rel=2e-3)
    assert values["gain_out_low_db"] == pytest.approx(20 * np.log10(95e-6 * 3e6), abs=1e-3)
    assert values["gain_out_high_db"] == pytest.approx(20 * np.log10(90e-6 * 5e6), abs=1e-3)


@pytest.mark.parametrize("raised, figure, lowest", [
    ("ends_3.2_3.2.raw", "gbw_out_high_mhz", "gbw_cm_low_out_high_mhz"),
    ("ends_0.1_3.2.raw", "gbw_out_high_mhz", "gbw_cm_high_out_high_mhz"),
    ("ends_3.2_0.1.raw", "gain_out_low_db", "gain_cm_low_out_low_db"),
    ("ends_0.1_0.1.raw", "gain_out_low_db", "gain_cm_high_out_low_db"),
])
def test_ends_lowest_in_either_order(raised, figure, lowest, tmp_path):
    folder = copy_case("ends", tmp_path)
    edit(folder / raised, "AC", a=lambda plot: 10 * plot.vector("a"))
    values = figures("ends", ends.output_ends, folder)
    out = figure.split("_")[2]
    assert values[figure] == values[lowest]
    assert values[figure] == min(value for name, value in values.items()
                                 if name.startswith(f"{figure.split('_')[0]}_cm_") and f"_out_{out}_" in name)


def test_ends_missing_or_repeated_point_fails(tmp_path):
    folder = copy_case("ends", tmp_path)
    shutil.copy(folder / "ends_1.65_3.2.raw", folder / "ends_again.raw")
    fails(run_post("ends", folder=folder), "ends_again.raw: a second point at vcm mid and OUT high")

    os.remove(folder / "ends_again.raw")
    os.remove(folder / "ends_1.65_3.2.raw")
    fails(run_post("ends", folder=folder), "lacks the points at vcm mid with OUT high")


def test_ends_stale_point_fails(tmp_path):
    folder = copy_case("ends", tmp_path)
    previous = rawfile.read_one(folder / "ends_1.65_0.1.raw", "AC")
    stale = {name: (lambda plot, name=name: previous.vector(name))
             for name in ("a", "dc_ap", "dc_am", "dc_out", "dc_inp", "dc_inn", "dc_ref", "dc_vdd")}
    edit(folder / "ends_1.65_3.2.raw", "AC", **stale)
    fails(run_post("ends", folder=folder), "ends_1.65_3.2.raw: INN sits at 1.805 V")


@pytest.mark.parametrize("vector, value, problem", [
    ("dc_out", 3.15, "OUT sits at 3.15 V, 3.2 V was asked for"),
    ("dc_out", 1.2, "OUT sits at 1.2 V"),
    ("dc_ap", 3.0, "v(ap) is 3 V at vcm = 3.2 V"),
    ("dc_am", 3.3, "v(am) is 3.3 V at vcm = 3.2 V"),
    ("dc_inp", 3.2, "INP - INN is 0 V, where OUT at 3.2 V asks for 0.2 V"),
    ("vcm", 3.0, "vcm 3 V is none of 0.1 V, VDD/2 and VDD - 0.1 V"),
])
def test_ends_operating_point_off_its_label_fails(vector, value, problem, tmp_path):
    folder = copy_case("ends", tmp_path)
    changes = {vector: value}
    if vector == "vcm":
        changes.update(dc_ap=value, dc_am=value, dc_inn=(11 * value - 3.2) / 10, dc_inp=(11 * value - 1.2) / 10)
    edit(folder / "ends_3.2_3.2.raw", "AC", **changes)
    fails(run_post("ends", folder=folder), problem)


def test_ends_output_at_mid_range_fails(tmp_path):
    folder = copy_case("ends", tmp_path)
    edit(folder / "ends_0.1_3.2.raw", "AC", vout=1.65, dc_out=1.65, dc_inn=(1.1 - 1.65) / 10, dc_inp=(1.1 - 1.2) / 10)
    fails(run_post("ends", folder=folder), "OUT at 1.65 V lies at mid-range")


def test_ends_negative_gain_fails(tmp_path):
    folder = copy_case("ends", tmp_path)
    edit(folder / "ends_0.1_0.1.raw", "AC", a=lambda plot: -plot.vector("a"))
    fails(run_post("ends", folder=folder), "ends_0.1_0.1.raw: the gain has")


@pytest.mark.parametrize("damage, problem", [
    ("truncate", "file truncated"),
    ("garble", "not a whole number"),
    ("no vout", "no vector 'vout'"),
    ("no operating point", "no vector 'dc_inn'"),
])
def test_ends_bad_raw_file_fails(damage, problem, tmp_path):
    folder = copy_case("ends", tmp_path)
    path = folder / "ends_1.65_0.1.raw"
    if damage == "truncate":
        cut_tail(path)
    elif damage == "garble":
        path.write_bytes(path.read_bytes().replace(b"No. Points: ", b"No. Points: g"))
    elif damage == "no vout":
        edit(path, "AC", vout=None)
    else:
        edit(path, "AC", dc_inn=None)
    fails(run_post("ends", folder=folder), problem)


def test_ends_empty_folder_fails(tmp_path):
    fails(run_post("ends", folder=tmp_path), "lacks the points at vcm low with OUT low")
