import os
import shutil
import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

from csa import measure, rawfile
from csa.post import abort, bias_startup, failsafe, function, offset, openloop, report, stability, startup
from raw_writer import write_raw
from test_measure import two_pole_margin

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
ZENER_FLOOR = 2 * (np.sqrt(2) - 1)


def run_post(name, *arguments, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", f"csa.post.{name}", *map(str, arguments)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def figures(name, measured_by, folder):
    """The figures measure gives for folder, once the script has printed just those."""
    result = run_post(name, folder=folder)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    computed = measured_by(str(folder))
    assert result.stdout == "\n".join(report.format_figures(computed)) + "\n"
    return dict(computed)


def fails(result, problem):
    assert result.returncode != 0
    assert result.stdout == ""
    assert problem in result.stderr, result.stderr


def copy_case(folder, tmp_path):
    return shutil.copytree(os.path.join(CASES, folder), tmp_path / folder)


def edit(path, analysis, keep=None, **vectors):
    """Write a case's plot back from numpy with some vectors replaced, or left out when given None,
    and only the points where keep(scale) holds."""
    plot = rawfile.read_one(path, analysis)
    data = {name: plot.vector(name) for name in plot.names}
    for name, change in vectors.items():
        key = plot.names[plot.column(name)]
        if change is None:
            del data[key]
        else:
            data[key] = change(plot) if callable(change) else change
    if keep is not None:
        selected = keep(plot.data[:, 0].real)
        data = {name: np.broadcast_to(values, len(plot))[selected] for name, values in data.items()}
    write_raw(path, plot.name, data, plot.is_complex)


def cut_tail(path, count=20):
    content = open(path, "rb").read()
    open(path, "wb").write(content[:-count])


# openloop: ol_*.raw written by ngspice from cases/openloop/sweep.cir

def open_loop_gain(frequency, common_mode):
    gm = 100e-6 * (1 - 0.1 * np.exp(-((common_mode - 0.212) / 0.02) ** 2))
    first_pole = 1 / (2 * np.pi * 10e6 * 5e-12)
    return gm * 10e6 / ((1 + 1j * frequency / first_pole) * (1 + 1j * frequency / 1e9))


def planted_gbw(common_mode):
    return brentq(lambda frequency: abs(open_loop_gain(frequency, common_mode)) - 1, 1e5, 1e8, xtol=1e-3)


def test_openloop_finds_the_refined_dip():
    values = figures("openloop", openloop.open_loop, os.path.join(CASES, "openloop"))

    assert values["vcm_gbw_min"] == pytest.approx(0.21, abs=1e-9)
    assert values["gbw_min_mhz"] == pytest.approx(planted_gbw(0.21) / 1e6, rel=2e-4)
    assert values["gbw_max_mhz"] == pytest.approx(planted_gbw(0.10) / 1e6, rel=2e-4)
    assert values["gbw_ratio"] == pytest.approx(planted_gbw(0.10) / planted_gbw(0.21), rel=2e-4)
    assert values["gbw_ratio"] == pytest.approx(values["gbw_max_mhz"] / values["gbw_min_mhz"], rel=1e-6)
    assert values["gain_min_db"] == pytest.approx(20 * np.log10(abs(open_loop_gain(0, 0.21))), abs=1e-3)


def test_openloop_without_refinement_fails(tmp_path):
    folder = copy_case("openloop", tmp_path)
    os.remove(folder / "ol_fine_0.205.raw")
    fails(run_post("openloop", folder=folder), "lack their 5 mV refinement within +-50 mV: 0.205 missing")
    for path in folder.glob("ol_fine_*.raw"):
        os.remove(path)
    fails(run_post("openloop", folder=folder), "coarse points at 0.2 lack their 5 mV refinement")


def test_openloop_repeated_common_mode_must_agree(tmp_path):
    folder = copy_case("openloop", tmp_path)
    edit(folder / "ol_fine_0.200.raw", "AC", a=lambda plot: 1.2 * plot.vector("a"))
    fails(run_post("openloop", folder=folder), "two runs at vcm = 0.2 V disagree")


def test_openloop_negative_gain_fails(tmp_path):
    folder = copy_case("openloop", tmp_path)
    edit(folder / "ol_coarse_0.25.raw", "AC", a=lambda plot: -plot.vector("a"))
    fails(run_post("openloop", folder=folder), "ol_coarse_0.25.raw: the gain has 179.8 deg at 10 Hz")


def test_openloop_stale_point_fails(tmp_path):
    folder = copy_case("openloop", tmp_path)
    previous = rawfile.read_one(folder / "ol_fine_0.200.raw", "AC")
    stale = {name: (lambda plot, name=name: previous.vector(name))
             for name in ("a", "dc_ap", "dc_am", "dc_out", "dc_shunt", "dc_ref", "dc_vdd")}
    edit(folder / "ol_fine_0.205.raw", "AC", **stale)
    fails(run_post("openloop", folder=folder), "ol_fine_0.205.raw: the shunt sits at 0.1 V")


@pytest.mark.parametrize("vector, value, problem", [
    ("dc_out", 3.25, "OUT sits at 3.25 V"),
    ("dc_out", 0.05, "OUT sits at 0.05 V"),
    ("dc_am", 0.35, "v(am) is 0.35 V at vcm = 0.3 V"),
    ("dc_ap", 0.25, "v(ap) is 0.25 V at vcm = 0.3 V"),
])
def test_openloop_operating_point_off_its_label_fails(vector, value, problem, tmp_path):
    folder = copy_case("openloop", tmp_path)
    edit(folder / "ol_coarse_0.30.raw", "AC", **{vector: value})
    fails(run_post("openloop", folder=folder), problem)


def test_openloop_without_its_operating_point_fails(tmp_path):
    folder = copy_case("openloop", tmp_path)
    edit(folder / "ol_coarse_0.30.raw", "AC", dc_shunt=None)
    fails(run_post("openloop", folder=folder), "no vector 'dc_shunt'")


@pytest.mark.parametrize("damage, problem", [
    ("truncate", "file truncated"),
    ("garble", "not a whole number"),
    ("no vcm", "no vector 'vcm'"),
    ("varying vcm", "vector 'vcm' changes along the plot"),
])
def test_openloop_bad_raw_file_fails(damage, problem, tmp_path):
    folder = copy_case("openloop", tmp_path)
    path = folder / "ol_coarse_0.30.raw"
    if damage == "truncate":
        cut_tail(path)
    elif damage == "garble":
        path.write_bytes(path.read_bytes().replace(b"No. Points: 29", b"No. Points: 2g"))
    elif damage == "no vcm":
        edit(path, "AC", vcm=None)
    else:
        edit(path, "AC", vcm=np.linspace(0.3, 0.35, 29))
    fails(run_post("openloop", folder=folder), problem)


def test_openloop_empty_folder_fails(tmp_path):
    fails(run_post("openloop", folder=tmp_path), "holds 0 common-mode points")


# stability: pm_*.raw written by ngspice from cases/stability/loops.cir

def test_stability_gives_the_two_pole_margins():
    values = figures("stability", stability.stability, os.path.join(CASES, "stability"))

    for position, second_pole in (("low", 5e6), ("mid", 10e6), ("high", 20e6)):
        margin, crossing = two_pole_margin(1000, 10e3, second_pole)
        assert values[f"pm_{position}_deg"] == pytest.approx(margin, abs=0.1)
        assert values[f"ugf_{position}_mhz"] == pytest.approx(crossing / 1e6, rel=3e-3)
    assert values["pm_min_deg"] == values["pm_low_deg"]


def test_stability_smallest_margin_in_either_order(tmp_path):
    folder = copy_case("stability", tmp_path)
    low, high = folder / "pm_low.raw", folder / "pm_high.raw"
    os.rename(low, folder / "swap.raw")
    os.rename(high, low)
    os.rename(folder / "swap.raw", high)
    values = figures("stability", stability.stability, folder)

    smallest, _ = two_pole_margin(1000, 10e3, 5e6)
    assert values["pm_high_deg"] == pytest.approx(smallest, abs=0.1)
    assert values["pm_min_deg"] == values["pm_high_deg"]
    assert values["pm_min_deg"] < values["pm_mid_deg"] < values["pm_low_deg"]


def test_stability_wrong_sign_or_missing_loop_fails(tmp_path):
    folder = copy_case("stability", tmp_path)
    path = folder / "pm_mid.raw"
    edit(path, "AC", t=lambda plot: -plot.vector("t"))
    fails(run_post("stability", folder=folder), "sign or the injection is wrong")

    os.remove(path)
    fails(run_post("stability", folder=folder), "pm_mid.raw: cannot be read")


def test_stability_truncated_file_fails(tmp_path):
    folder = copy_case("stability", tmp_path)
    cut_tail(folder / "pm_high.raw")
    fails(run_post("stability", folder=folder), "file truncated")


# function: function.raw written by ngspice from cases/function/function.cir

def test_function_gain_errors():
    path = os.path.join(CASES, "function", "function.raw")
    plot = rawfile.read_one(path, "Transient")
    results = measure.difference_gains(*(plot.real_vector(name) for name in
                                         ("time", "out", "ref", "inp", "inn", "cm_src", "diff_src")))
    assert [result.common_mode for result in results] == pytest.approx([0.5, 1.5, 2.5])
    assert [result.error_pct for result in results] == pytest.approx([-0.1, 0.1, -0.7], abs=1e-4)

    values = figures("function", function.function, os.path.dirname(path))
    assert values == pytest.approx({"gain_error_pct": 0.7, "gain_error_worst_pct": -0.7, "vcm_worst": 2.5,
                                    "pair_low_mv": 195.0}, abs=1e-4)


def test_function_pair_margin_either_device_lowest(tmp_path):
    folder = edited_function(tmp_path, **{"v(vsd_mp1)": lambda plot: plot.vector("v(vsd_mp1)") - 0.02})
    assert dict(function.function(str(folder)))["pair_low_mv"] == pytest.approx(180.0, abs=1e-4)


def test_function_pair_margin_without_a_copy_fails(tmp_path):
    folder = edited_function(tmp_path, **{"v(vdsat_mp2)": None})
    fails(run_post("function", folder=folder), "no vector 'vdsat_mp2'")


def edited_function(tmp_path, keep=None, **vectors):
    folder = copy_case("function", tmp_path)
    edit(folder / "function.raw", "Transient", keep, **vectors)
    return folder


def test_function_last_plateau_cut_short_fails(tmp_path):
    folder = edited_function(tmp_path, keep=lambda time: time < 110e-6)
    fails(run_post("function", folder=folder), "less than half the longest")


def test_function_missing_shunt_voltage_fails(tmp_path):
    folder = edited_function(tmp_path, keep=lambda time: time < 104.5e-6)
    fails(run_post("function", folder=folder), "common mode 2.5 V has 1 diff_src plateaus")


def test_function_missing_vector_fails(tmp_path):
    folder = edited_function(tmp_path, diff_src=None)
    fails(run_post("function", folder=folder), "no vector 'diff_src'")


def test_function_garbled_or_absent_file_fails(tmp_path):
    folder = copy_case("function", tmp_path)
    path = folder / "function.raw"
    path.write_bytes(path.read_bytes().replace(b"Flags: real", b"Flags: rael"))
    fails(run_post("function", folder=folder), "neither real nor complex")
    os.remove(path)
    fails(run_post("function", folder=folder), "function.raw: cannot be read")


# gmsweep: gm_planted.raw written by ngspice from cases/gmsweep/zener.cir

def test_gmsweep_planted_zener_curve(tmp_path):
    table = tmp_path / "gm.txt"
    result = run_post("gmsweep", "--table", table, os.path.join(CASES, "gmsweep"))
    assert result.returncode == 0, result.stderr

    row = table.read_text().splitlines()[1].split()
    assert row[0].endswith("gm_planted.raw")
    vdd, gm_max, gm_min, ratio, vcm_min = map(float, row[1:])
    assert vdd == 2.7
    assert gm_max == pytest.approx(1.05 * 120, abs=1e-3)
    assert gm_min == pytest.approx(ZENER_FLOOR * 120, abs=1e-3)
    assert ratio == pytest.approx(1.05 / ZENER_FLOOR, abs=1e-5)
    assert vcm_min == pytest.approx(0.6, abs=1e-9)
    assert result.stdout == table.read_text()


@pytest.mark.parametrize("order", ["falling", "shuffled"])
def test_gmsweep_sweep_down_reads_as_up_and_a_shuffled_one_fails(order, tmp_path):
    folder = copy_case("gmsweep", tmp_path)
    path = folder / "gm_planted.raw"
    plot = rawfile.read_one(path, "DC")
    data = {name: np.broadcast_to(plot.vector(name), len(plot)) for name in plot.names}
    steps = np.arange(len(plot))[::-1] if order == "falling" else np.roll(np.arange(len(plot)), 7)
    write_raw(path, plot.name, {name: values[steps] for name, values in data.items()})
    table = tmp_path / "gm.txt"
    result = run_post("gmsweep", "--table", table, folder)
    if order == "shuffled":
        fails(result, "x must rise")
        return
    assert result.returncode == 0, result.stderr
    ratio, vcm_min = map(float, table.read_text().splitlines()[1].split()[4:6])
    assert ratio == pytest.approx(1.05 / ZENER_FLOOR, abs=1e-5)
    assert vcm_min == pytest.approx(0.6, abs=1e-9)


def edited_sweep(tmp_path, keep):
    folder = copy_case("gmsweep", tmp_path)
    edit(folder / "gm_planted.raw", "DC", keep, vdd=np.full(501, 2.7))
    return folder


@pytest.mark.parametrize("keep, problem", [
    (lambda vcm: np.arange(vcm.size) % 2 == 0, "lack their 5 mV refinement"),
    (lambda vcm: vcm < 2.0, "not over 0.1 .. 2.6"),
])
def test_gmsweep_coarse_or_short_sweep_fails(keep, problem, tmp_path):
    folder = edited_sweep(tmp_path, keep)
    table = tmp_path / "gm.txt"
    fails(run_post("gmsweep", "--table", table, folder), problem)
    assert not table.exists()


def test_gmsweep_bad_folder_or_file_fails(tmp_path):
    table = tmp_path / "gm.txt"
    fails(run_post("gmsweep", "--table", table, tmp_path), "holds no gm_*.raw")
    folder = copy_case("gmsweep", tmp_path)
    cut_tail(folder / "gm_planted.raw")
    fails(run_post("gmsweep", "--table", table, os.path.join(CASES, "gmsweep"), folder), "file truncated")
    assert not table.exists()


def planted_run_folder(tmp_path):
    """A run folder with the planted curve as the nominal sweep and a tilted line as one variant."""
    folder = copy_case("gmsweep", tmp_path)
    os.rename(folder / "gm_planted.raw", folder / "gm_nominal.raw")
    shutil.copy(folder / "gm_nominal.raw", folder / "gm_tail_wide.raw")
    edit(folder / "gm_tail_wide.raw", "DC", gm=lambda plot: 100e-6 * (1 + 0.3 * plot.real_vector("vcm") / 2.6))
    return folder


def test_gmsweep_figures_of_a_run_folder(tmp_path):
    folder = planted_run_folder(tmp_path)
    result = run_post("gmsweep", folder=folder)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(printed) == ["gm_ratio", "gm_min_us", "gm_max_us", "vcm_gm_min", "gm_ratio_tail_wide"]
    assert float(printed["gm_ratio"]) == pytest.approx(1.05 / ZENER_FLOOR, abs=1e-5)
    assert float(printed["gm_min_us"]) == pytest.approx(ZENER_FLOOR * 120, abs=1e-3)
    assert float(printed["gm_max_us"]) == pytest.approx(1.05 * 120, abs=1e-3)
    assert float(printed["vcm_gm_min"]) == pytest.approx(0.6, abs=1e-9)
    assert float(printed["gm_ratio_tail_wide"]) == pytest.approx(1.3 / (1 + 0.3 * 0.1 / 2.6), abs=1e-5)


def test_gmsweep_figures_need_the_nominal_sweep(tmp_path):
    folder = planted_run_folder(tmp_path)
    os.remove(folder / "gm_nominal.raw")
    fails(run_post("gmsweep", folder=folder), "holds no gm_nominal.raw")
    fails(run_post("gmsweep", folder=tmp_path / "absent"), "does not exist")


# report

def test_run_folder_must_be_given_and_exist(tmp_path):
    fails(run_post("stability"), "SIGNOFF_DIR is not set")
    fails(run_post("stability", folder=tmp_path / "absent"), "does not exist")


def test_figures_print_with_eight_digits():
    assert report.format_figures([("gbw_ratio", 1.2071067811865)]) == ["gbw_ratio = 1.2071068"]
    with pytest.raises(measure.MeasurementError, match="gbw_ratio came out as nan"):
        report.format_figures([("gbw_ratio", float("nan"))])


# startup: *.raw written by ngspice from cases/startup/settle.cir

SETTLE_US = 1 + 0.3 * np.log(100) - 2.7 / 3.3
FAST_US = 1 + 0.1 * np.log(100) - 2.7 / 3.3


def startup_case(name, tmp_path):
    folder = tmp_path / "startup"
    folder.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, "startup", f"{name}.raw"), folder / "startup.raw")
    return folder


@pytest.mark.parametrize("name, slowest", [("startup", "vcn"), ("core", "core"), ("output", "output"), ("above", "vbn")])
def test_startup_reads_the_slowest_line(name, slowest, tmp_path):
    values = figures("startup", startup.startup, startup_case(name, tmp_path))
    assert values["settle_us"] == pytest.approx(SETTLE_US, rel=1e-3)
    assert values[f"settle_{slowest}_us"] == pytest.approx(SETTLE_US, rel=1e-3)
    others = [values[f"settle_{line}_us"] for line in startup.SIGNALS if line != slowest]
    assert others == pytest.approx([FAST_US] * len(others), rel=1e-3)
    assert values["leak_pct"] == pytest.approx(1e-3, rel=1e-3)
    assert values["settle_after_ramp_us"] == pytest.approx(SETTLE_US + 2.7 / 3.3 - 0.99, rel=1e-3)


@pytest.mark.parametrize("name", ["dead", "drift"])
def test_startup_line_that_never_settles_reads_the_whole_run(name, tmp_path):
    values = figures("startup", startup.startup, startup_case(name, tmp_path))
    assert values["settle_us"] == pytest.approx(24 - 2.7 / 3.3 * 1, rel=1e-4)
    assert values["settle_after_ramp_us"] == pytest.approx(24 - 0.99, rel=1e-4)


# bias_startup: the same cases, read without the output stage's current

def bias_startup_case(name, tmp_path):
    folder = tmp_path / "bias_startup"
    folder.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, "startup", f"{name}.raw"), folder / "bias_startup.raw")
    return folder


@pytest.mark.parametrize("name, slowest", [("startup", "vcn"), ("core", "core"), ("above", "vbn")])
def test_bias_startup_reads_the_slowest_bias_line(name, slowest, tmp_path):
    values = figures("bias_startup", bias_startup.bias_startup, bias_startup_case(name, tmp_path))
    assert values["settle_us"] == pytest.approx(SETTLE_US, rel=1e-3)
    assert values[f"settle_{slowest}_us"] == pytest.approx(SETTLE_US, rel=1e-3)
    assert "settle_output_us" not in values
    assert values["leak_pct"] == pytest.approx(1e-3, rel=1e-3)


def test_bias_startup_leaves_the_output_stage_out(tmp_path):
    values = figures("bias_startup", bias_startup.bias_startup, bias_startup_case("output", tmp_path))
    assert values["settle_us"] == pytest.approx(FAST_US, rel=1e-3)


@pytest.mark.parametrize("vector, asked", [("vcn", "vcn"), ("i(branch)", "i(branch)")])
def test_bias_startup_bad_raw_file_fails(vector, asked, tmp_path):
    folder = bias_startup_case("startup", tmp_path)
    cut_tail(folder / "bias_startup.raw")
    fails(run_post("bias_startup", folder=folder), "file truncated")
    folder = bias_startup_case("startup", tmp_path / "second")
    edit(folder / "bias_startup.raw", "Transient", **{vector: None})
    fails(run_post("bias_startup", folder=folder), f"no vector '{asked}'")


# abort: gate waveforms of known crossings, in ns, edges of 1 V/ns on a 3.3 V supply; each gate's copies
# carry 1 uA exactly where a half's gate is 0.5 V into its on side, and ten times more every 46 mV

def ramp(start, rising):
    return [(start, 0.0 if rising else 3.3), (start + 3.3, 3.3 if rising else 0.0)]


def copy_current(drive):
    return 1e-6 * np.exp((drive - 0.5) / 0.02)


def gate_record(path, shunt_edges, tie_edges, shunt_bar_edges=None, tie_bar_edges=None):
    """Each gate pair starts in its given state and toggles at each edge time; the p half's edges
    default to the n half's."""
    time = np.union1d(np.arange(0.0, 40001.0, 10.0), np.arange(9990.0, 10020.0, 0.1))
    time = np.union1d(time, np.arange(29985.0, 30010.0, 0.1))
    time = np.union1d(time, np.arange(33995.0, 34020.0, 0.1))
    supply = np.minimum(time / 1000.0, 1.0) * 3.3

    def level(start_on, edges):
        points = [(0.0, 3.3 if start_on else 0.0)]
        on = start_on
        for edge in edges:
            points += ramp(edge, rising=not on)
            on = not on
        points.append((40001.0, points[-1][1]))
        times, values = zip(*points)
        return np.minimum(np.interp(time, times, values), supply)

    vectors = {"time": time * 1e-9, "v(vdd)": supply}
    for name, start_on, edges, bar_edges in (("shunt", True, shunt_edges, shunt_bar_edges),
                                              ("tie", False, tie_edges, tie_bar_edges)):
        n_drive = level(start_on, edges)
        p_drive = level(start_on, bar_edges if bar_edges is not None else edges)
        vectors[f"i_{name}"] = copy_current(n_drive) + copy_current(p_drive)
    write_raw(path, "Transient Analysis", vectors)


SHUNT_EDGES = [10000.0, 30000.0, 34000.0]
TIE_EDGES = [10005.0, 29990.0, 34010.0]


def abort_case(tmp_path, **changes):
    folder = tmp_path / "abort"
    folder.mkdir(parents=True)
    arguments = dict(shunt_edges=SHUNT_EDGES, tie_edges=TIE_EDGES)
    arguments.update(changes)
    gate_record(folder / "abort.raw", **arguments)
    return folder


# where both halves of a gate switch together, their copies' current reaches 1 uA this much earlier in drive,
# at 1 V/ns as much earlier in time on a rising edge and later on a falling one
BOTH_HALVES = 0.02 * np.log(2)


@pytest.mark.parametrize("tie_edges, gap", [
    (TIE_EDGES, 10005.5 - 10002.8 - 2 * BOTH_HALVES),
    ([10005.0, 29997.0, 34010.0], 30000.5 - 29999.8 - 2 * BOTH_HALVES),
])
def test_abort_break_before_make_has_no_overlap(tie_edges, gap, tmp_path):
    values = figures("abort", abort.abort, abort_case(tmp_path, tie_edges=tie_edges))
    assert values["overlap_ns"] == 0
    assert values["gap_ns"] == pytest.approx(gap, abs=1e-6)


@pytest.mark.parametrize("changes, overlap", [
    ({"tie_bar_edges": [9999.5, 29990.0, 34010.0]}, 10002.8 + BOTH_HALVES - 10000.0),
    ({"shunt_bar_edges": [10000.0, 29990.0, 34000.0]}, 29992.8 + BOTH_HALVES - 29990.5),
])
def test_abort_overlap_through_either_p_half(changes, overlap, tmp_path):
    values = figures("abort", abort.abort, abort_case(tmp_path, **changes))
    assert values["overlap_ns"] == pytest.approx(overlap, abs=1e-6)
    assert values["gap_ns"] == 0


def test_abort_gates_that_never_switch_fail(tmp_path):
    fails(run_post("abort", folder=abort_case(tmp_path, tie_edges=[])), "the tie gates conduct in 0 intervals")


# failsafe: five phases of a known gain error each, control lines as given

PHASE_ENDS = [(10, 15), (20, 25), (30, 35), (40, 45), (60, 65)]


ON_CURRENT = 5e-3
OFF_CURRENT = 1e-10
SWITCH_CURRENTS = {"tie": "i_tie", "ladder": "i_ladder", "sel0": "i_tap1", "sel1": "i_tap2", "sel2": "i_tap3",
                   "sel3": "i_tap4"}


def failsafe_record(path, gain_errors, test_lines=(), selected=("sh", "tie", "ladder", "sel3"), leaking=None):
    """test_lines: (gate, phase) pairs whose line sits in its test state through that phase;
    selected: gates in test state from 49 us to 53 us, the tap selected before VDDD is lost;
    leaking: (gate, phase, current), a switch carrying that current through that phase."""
    time = np.arange(0.0, 65.0001, 0.02)
    points = [(0.0, 0.1)]
    for plus_end, minus_end in PHASE_ENDS:
        points += [(plus_end, 0.1), (plus_end + 0.1, -0.1), (minus_end, -0.1), (minus_end + 0.1, 0.1)]
    diff_source = np.interp(time, *zip(*points[:-1]))
    phase = np.searchsorted([minus_end + 0.05 for _, minus_end in PHASE_ENDS], time).clip(0, 4)
    sense = diff_source * 0.1
    output = 1.2 + 10 * sense * (1 + np.asarray(gain_errors)[phase] / 100)

    supply = np.full(time.size, 3.3)
    vectors = {"time": time * 1e-6, "v(vdd)": supply, "v(out)": output, "v(inp)": 1.65 + sense,
               "v(inn)": np.full(time.size, 1.65), "v(diff_src)": diff_source}
    for gate in ("sh", "tie", "ladder", "sel0", "sel1", "sel2", "sel3"):
        test = np.zeros(time.size, dtype=bool)
        if gate in selected:
            test |= (time >= 49) & (time <= 53)
        for line, line_phase in test_lines:
            if line == gate:
                test |= phase == line_phase
        if gate == "sh":
            vectors["v(xdut.sh_on)"] = np.where(test, 0.0, 3.3)
            vectors["v(xdut.sh_onb)"] = np.where(test, 3.3, 0.0)
            continue
        current = np.where(test, ON_CURRENT, OFF_CURRENT)
        if leaking is not None and leaking[0] == gate:
            current = np.where(phase == leaking[1], leaking[2], current)
        vectors[SWITCH_CURRENTS[gate]] = current
    write_raw(path, "Transient Analysis", vectors)


def failsafe_case(tmp_path, gain_errors=(0.1, 0.2, 0.3, 0.4, 0.5), **changes):
    folder = tmp_path / "failsafe"
    folder.mkdir(parents=True)
    failsafe_record(folder / "failsafe.raw", gain_errors, **changes)
    return folder


@pytest.mark.parametrize("gain_errors, worst", [((0.1, 0.9, 0.3, 0.4, 0.5), 0.9), ((0.1, 0.2, 0.3, 0.4, -1.2), 1.2)])
def test_failsafe_worst_gain_error_in_any_phase(gain_errors, worst, tmp_path):
    values = figures("failsafe", failsafe.failsafe, failsafe_case(tmp_path, gain_errors))
    assert values["gain_error_pct"] == pytest.approx(worst, rel=1e-6)
    assert values["lost_gain_error_pct"] == pytest.approx(abs(gain_errors[-1]), rel=1e-6)
    assert values["gates_on"] == 0
    assert values["lines_stuck"] == 0


def test_failsafe_counts_lines_left_in_test(tmp_path):
    case = failsafe_case(tmp_path, test_lines=[("tie", 0), ("sel1", 2), ("ladder", 4), ("sh", 4)])
    values = figures("failsafe", failsafe.failsafe, case)
    assert values["gates_on"] == 2
    assert values["lines_stuck"] == 2


@pytest.mark.parametrize("current, counted", [(20e-6, 1), (0.5e-6, 0)])
def test_failsafe_switch_counted_on_by_its_current(current, counted, tmp_path):
    values = figures("failsafe", failsafe.failsafe, failsafe_case(tmp_path, leaking=("sel2", 1, current)))
    assert values["gates_on"] == counted
    assert values["lines_stuck"] == 0


@pytest.mark.parametrize("selected", [("sh", "tie", "ladder"), ("sh", "tie", "ladder", "sel3", "sel1")])
def test_failsafe_tap_not_selected_alone_fails(selected, tmp_path):
    fails(run_post("failsafe", folder=failsafe_case(tmp_path, selected=selected)), "tap 4 alone was never selected")


# offset: four taps of known offset, the test node off its loaded value by a known amount

def loaded_tap(supply, reference, units):
    """Nodal solution of the ladder with its switches, one tap gate and the network's load."""
    conductances = {("vdd", "top"): 1 / offset.TOP_SWITCH, ("top", "tap"): 1 / ((32 - units) * offset.UNIT),
                    ("tap", "bottom"): 1 / (units * offset.UNIT), ("bottom", "gnd"): 1 / offset.BOTTOM_SWITCH,
                    ("tap", "test"): 1 / offset.TAP_GATE, ("test", "ref"): 1 / offset.LOAD}
    nodes = ["top", "tap", "bottom", "test"]
    fixed = {"vdd": supply, "gnd": 0.0, "ref": reference}
    matrix = np.zeros((4, 4))
    currents = np.zeros(4)
    for (a, b), g in conductances.items():
        for here, there in ((a, b), (b, a)):
            if here in nodes:
                i = nodes.index(here)
                matrix[i, i] += g
                if there in nodes:
                    matrix[i, nodes.index(there)] -= g
                else:
                    currents[i] += g * fixed[there]
    return np.linalg.solve(matrix, currents)[3]


def offset_record(path, offsets_mv, node_errors_mv, selected=(0, 1, 2, 3), extra=None):
    time = np.arange(0.0, 98.0001, 0.05)
    supply = np.minimum(time, 1.0) * 3.3
    reference = np.full(time.size, 1.2)
    output = reference.copy()
    test = reference.copy()
    selects = [np.zeros(time.size) for _ in range(4)]
    for index in range(4):
        start = 14 + 21 * index
        during = (time >= start) & (time <= start + 20)
        if index in selected:
            selects[index][during] = 3.3
        if extra is not None and extra[0] == index:
            selects[extra[1]][during] = 3.3
        output[during] += 11 * offsets_mv[index] * 1e-3
        units = offset.TAP_UNITS[index]
        test[during] = loaded_tap(3.3, 1.2, units) + node_errors_mv[index] * 1e-3
    vectors = {"time": time * 1e-6, "v(vdd)": supply, "v(out)": output, "v(ref)": reference, "v(xdut.test)": test,
               "v(xdut.sh_on)": np.where(time < 10, supply, 0.0), "v(xdut.tie_on)": np.where(time > 14, 3.3, 0.0)}
    vectors.update({f"v(xdut.sel{index})": select for index, select in enumerate(selects)})
    write_raw(path, "Transient Analysis", vectors)


def offset_case(tmp_path, offsets_mv=(1.5, -2.5, 0.7, 3.1), node_errors_mv=(4.0, -1.0, 2.0, -0.5), **changes):
    folder = tmp_path / "offset"
    folder.mkdir(parents=True)
    offset_record(folder / "offset.raw", offsets_mv, node_errors_mv, **changes)
    return folder


@pytest.mark.parametrize("node_errors_mv, worst", [((4.0, -1.0, 2.0, -0.5), 4.0), ((0.5, -1.0, 2.0, -7.5), 7.5)])
def test_offset_reads_each_tap_and_its_test_node(node_errors_mv, worst, tmp_path):
    values = figures("offset", offset.offset, offset_case(tmp_path, node_errors_mv=node_errors_mv))
    for tap, expected in enumerate((1.5, -2.5, 0.7, 3.1), start=1):
        assert values[f"tap{tap}_mv"] == pytest.approx(expected, abs=1e-6)
        assert values[f"node{tap}_mv"] == pytest.approx(node_errors_mv[tap - 1], abs=1e-6)
    assert values["node_error_mv"] == pytest.approx(worst, abs=1e-6)


def test_offset_floating_test_node_is_far_from_every_tap(tmp_path):
    # with the ladder off the test node settles at about (REF + OUT)/2, 1.2 V here
    errors = [1e3 * (1.2 - loaded_tap(3.3, 1.2, units)) for units in offset.TAP_UNITS]
    values = figures("offset", offset.offset, offset_case(tmp_path, node_errors_mv=errors))
    assert values["node_error_mv"] > 20
    assert min(abs(error) for error in errors) > 20


@pytest.mark.parametrize("changes, problem", [
    ({"selected": (0, 1, 3)}, "tap 3 is selected 0 times"),
    ({"extra": (1, 3)}, "tap 2 is not selected alone"),
])
def test_offset_wrong_selection_fails(changes, problem, tmp_path):
    fails(run_post("offset", folder=offset_case(tmp_path, **changes)), problem)


# transient posts: a truncated file or a missing vector fails

@pytest.mark.parametrize("name, make_case, vector, asked", [
    ("startup", lambda path: startup_case("startup", path), "i(injector)", "i(injector)"),
    ("abort", abort_case, "i_tie", "i_tie"),
    ("failsafe", failsafe_case, "i_tap3", "i_tap3"),
    ("offset", offset_case, "v(xdut.test)", "xdut.test"),
])
def test_transient_post_bad_raw_file_fails(name, make_case, vector, asked, tmp_path):
    folder = make_case(tmp_path)
    cut_tail(folder / f"{name}.raw")
    fails(run_post(name, folder=folder), "file truncated")
    folder = make_case(tmp_path / "second")
    edit(folder / f"{name}.raw", "Transient", **{vector: None})
    fails(run_post(name, folder=folder), f"no vector '{asked}'")
