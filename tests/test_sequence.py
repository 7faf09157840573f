import os
import re
import subprocess

import numpy as np
import pytest

from csa.post import offset, sequence
from raw_writer import write_raw
from test_post import ROOT, cut_tail, edit, fails, figures, loaded_tap, run_post

# the sequencer's own schedule at 1 MHz with the bench's 40 us hold: open at 7.5 us, tap i from
# 11.5 + 61 i us for 60 us, its strobe from 16 us into the tap to its end, close at 255.5 us and
# normal mode from 256.5 us
OPEN = 7.5
FIRST_TAP = 11.5
HOLD = 40.0
TAP_PERIOD = 21.0 + HOLD
CLOSE = FIRST_TAP + 4 * TAP_PERIOD - 1
DONE = CLOSE + 1
RAIL = 3.299
EXTRA = 270.0

# a strobe's edges interpolate half a step outside its samples, and the post trims 50 ns off each, so its
# reading window runs from 16.025 us to 19.925 us into the tap, with its middle 17.975 us in
WINDOW_MIDDLE = 17.975


def sequence_record(path, offsets_mv, node_errors_mv, slopes=(0, 0, 0, 0), shifts=(0, 0, 0, 0),
                    strobed=(0, 1, 2, 3), extra=None, hold=HOLD):
    """Write a run of the sequence in which each strobe reads its offset with OUT drifting by slope mV/us
    through its reading window, then stepping to shift mV below its offset for the rest of the hold, and the test node lies
    node_error mV off its tap's loaded value; extra is (strobe start, taps) of one more strobe."""
    time = np.round(np.arange(0, 6601) * 0.05, 6)
    supply = np.minimum(time, 1.0) * 3.3
    reference = np.full(time.size, 1.2)
    output = np.full(time.size, RAIL)
    test = np.full(time.size, 1.0)
    strobe = np.zeros(time.size)
    selects = [np.zeros(time.size) for _ in range(4)]
    for index in range(4):
        start = FIRST_TAP + TAP_PERIOD * index
        end = start + 20 + hold
        during = (time >= start) & (time < end)
        selects[index][during] = 3.3
        drift = offsets_mv[index] + slopes[index] * (start + WINDOW_MIDDLE - time[during])
        held = time[during] >= start + 20
        output[during] = 1.2 + 11e-3 * np.where(held, offsets_mv[index] - shifts[index], drift)
        test[during] = loaded_tap(3.3, 1.2, offset.TAP_UNITS[index]) + node_errors_mv[index] * 1e-3
        if index in strobed:
            strobe[(time >= start + 16) & (time < end)] = 1.2
    testing = (time >= OPEN) & (time < DONE)
    tied = (time >= FIRST_TAP) & (time < CLOSE)
    if extra is not None:
        start, taps = extra
        during = (time >= start) & (time < start + 4 + hold)
        strobe[during] = 1.2
        testing |= during
        tied |= during
        for index in taps:
            selects[index][during] = 3.3
    vectors = {"time": time * 1e-6, "v(vdd)": supply, "v(vddd)": np.full(time.size, 1.2), "v(out)": output,
               "v(ref)": reference, "v(strobe)": strobe, "v(xdut.test)": test,
               "v(xdut.sh_on)": np.where(testing, 0.0, supply), "v(xdut.tie_on)": np.where(tied, 3.3, 0.0)}
    vectors.update({f"v(xdut.sel{index})": select for index, select in enumerate(selects)})
    write_raw(path, "Transient Analysis", vectors)


def sequence_case(tmp_path, offsets_mv=(1.5, -2.5, 0.7, 3.1), node_errors_mv=(4.0, -1.0, 2.0, -0.5), **changes):
    folder = tmp_path / "sequence"
    folder.mkdir(parents=True)
    sequence_record(folder / "sequence.raw", offsets_mv, node_errors_mv, **changes)
    return folder


def flatness(slope):
    """The middle of the window lies 1.45 us before the middle of its last microsecond."""
    return slope * 1.45


@pytest.mark.parametrize("node_errors_mv, slopes, shifts, node_worst, slope_worst, shift_worst", [
    ((4.0, -1.0, 2.0, -0.5), (0.2, -0.05, 0.1, 0.02), (0.3, -0.1, 0.05, 0.0), 4.0, 0.2, 0.3),
    ((0.5, -1.0, 2.0, -7.5), (0.02, 0.1, -0.05, -0.3), (0.0, 0.05, 0.1, -0.6), 7.5, -0.3, -0.6),
])
def test_sequence_reads_each_strobe(node_errors_mv, slopes, shifts, node_worst, slope_worst, shift_worst, tmp_path):
    case = sequence_case(tmp_path, node_errors_mv=node_errors_mv, slopes=slopes, shifts=shifts)
    values = figures("sequence", sequence.sequence, case)
    assert values["strobes"] == 4
    assert values["taps"] == 4
    for number, expected in enumerate((1.5, -2.5, 0.7, 3.1), start=1):
        assert values[f"reading{number}_mv"] == pytest.approx(expected, abs=1e-6)
        assert values[f"settled{number}_mv"] == pytest.approx(expected - shifts[number - 1], abs=1e-6)
    assert values["node_error_mv"] == pytest.approx(node_worst, abs=1e-6)
    assert values["reading_error_mv"] == pytest.approx(abs(shift_worst), abs=1e-6)
    assert values["flatness_mv"] == pytest.approx(abs(flatness(slope_worst)), abs=1e-6)
    assert values["rail_mv"] == pytest.approx(1e3 * (3.3 - RAIL), abs=1e-6)


def test_sequence_slow_tail_fails_the_reading_but_not_the_flatness(tmp_path):
    values = figures("sequence", sequence.sequence, sequence_case(tmp_path, shifts=(0.5, 0, 0, 0)))
    assert values["reading_error_mv"] == pytest.approx(0.5, abs=1e-6)
    assert values["flatness_mv"] == pytest.approx(0.0, abs=1e-6)


def test_sequence_without_a_hold_fails(tmp_path):
    fails(run_post("sequence", folder=sequence_case(tmp_path, hold=10.0)), "strobe 1 lasts 14 us, which leaves no hold")


def test_sequence_counts_a_missing_strobe(tmp_path):
    values = figures("sequence", sequence.sequence, sequence_case(tmp_path, strobed=(0, 1, 3)))
    assert values["strobes"] == 3
    assert values["taps"] == 3
    assert values["reading3_mv"] == pytest.approx(3.1, abs=1e-6)


def test_sequence_counts_a_fifth_strobe(tmp_path):
    values = figures("sequence", sequence.sequence, sequence_case(tmp_path, extra=(EXTRA, (0,))))
    assert values["strobes"] == 5
    assert values["taps"] == 4


@pytest.mark.parametrize("taps", [(), (0, 2)])
def test_sequence_strobe_without_one_tap_fails(taps, tmp_path):
    fails(run_post("sequence", folder=sequence_case(tmp_path, extra=(EXTRA, taps))),
          "strobe 5 does not come with one tap selected alone")


def test_sequence_without_strobes_fails(tmp_path):
    fails(run_post("sequence", folder=sequence_case(tmp_path, strobed=())), "STROBE never rises")


@pytest.mark.parametrize("vector, asked", [("v(strobe)", "strobe"), ("v(vddd)", "vddd"),
                                           ("v(xdut.sel2)", "xdut.sel2")])
def test_sequence_missing_vector_fails(vector, asked, tmp_path):
    folder = sequence_case(tmp_path)
    edit(folder / "sequence.raw", "Transient", **{vector: None})
    fails(run_post("sequence", folder=folder), f"no vector '{asked}'")


def test_sequence_bad_raw_file_fails(tmp_path):
    folder = sequence_case(tmp_path)
    cut_tail(folder / "sequence.raw")
    fails(run_post("sequence", folder=folder), "file truncated")
    empty = tmp_path / "empty"
    empty.mkdir()
    fails(run_post("sequence", folder=empty), "cannot be read")


@pytest.mark.parametrize("source, status", [("module csa_sequencer (\n", 1), (None, 0)])
def test_sequence_deck_stops_when_the_sequencer_does_not_compile(source, status, tmp_path):
    deck = open(os.path.join(ROOT, "benches", "sequence.sp")).read()
    compile_step = re.search(r"^shell iverilog.*?^end$", deck, re.MULTILINE | re.DOTALL)
    assert compile_step is not None
    (tmp_path / "rtl").mkdir()
    rtl = os.path.join(ROOT, "rtl", "csa_sequencer.sv")
    (tmp_path / "rtl" / "csa_sequencer.sv").write_text(open(rtl).read() if source is None else source)
    trial = "\n".join(["sequence compile step", "r1 a 0 1k", "v1 a 0 1", ".control",
                       compile_step.group(0).replace("$ROOT", str(tmp_path)), "echo went on", "op", ".endc", ".end", ""])
    (tmp_path / "trial.sp").write_text(trial)
    result = subprocess.run(["ngspice", "-b", "trial.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == status
    assert ("Error: iverilog failed on the sequencer" in result.stdout) == bool(status)
    assert ("went on" in result.stdout) != bool(status)
    assert (tmp_path / "csa_sequencer.vvp").exists() != bool(status)
