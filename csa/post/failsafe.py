import os

import numpy as np

from csa import measure, rawfile
from csa.post import report

NOMINAL_GAIN = 10.0
WINDOW = 0.5e-6
SHORTEST_PLATEAU = 1e-6

# the shunt gate counts as not fully on once either gate line is this far from its on rail
GATE_DRIVE_V = 0.5

# a tie, tap or ladder switch conducts above this current with the whole supply across it
CONDUCTING_A = 1e-6

# normal-mode phases: VDDD absent at power-up, on, off again, back at its low end; then lost during a tap
PHASES = 5

SWITCHES = {
    "tie_closed": "i_tie",
    "ladder_on": "i_ladder",
    "tap1_closed": "i_tap1",
    "tap2_closed": "i_tap2",
    "tap3_closed": "i_tap3",
    "tap4_closed": "i_tap4",
}
SELECTED = ("shunt_open", "tie_closed", "ladder_on", "tap4_closed")


def line_states(plot):
    """Each control line in its test state: a tie, tap or ladder switch conducting, or a shunt gate not fully on."""
    supply = report.along(plot, "vdd")
    on, on_bar = report.along(plot, "xdut.sh_on"), report.along(plot, "xdut.sh_onb")
    states = {"shunt_open": (on < supply - GATE_DRIVE_V) | (on_bar > GATE_DRIVE_V)}
    for line, current in SWITCHES.items():
        states[line] = report.along(plot, current) > CONDUCTING_A
    return states


def lines_in_test(time, states, windows):
    inside = np.zeros(time.size, dtype=bool)
    for start, end in windows:
        inside |= (time >= start) & (time <= end)
    return sum(bool(np.any(state[inside])) for state in states.values())


def failsafe(folder):
    path = os.path.join(folder, "failsafe.raw")
    plot = rawfile.read_one(path, "Transient")
    time = plot.real_vector("time")
    output = report.along(plot, "out")
    sense = report.along(plot, "inp") - report.along(plot, "inn")
    states = line_states(plot)

    try:
        found = measure.plateaus(time, [report.along(plot, "diff_src")], shortest=SHORTEST_PLATEAU)
        if len(found) != 2 * PHASES:
            raise measure.MeasurementError(f"diff_src holds {len(found)} plateaus, {2 * PHASES} are expected")
        errors = []
        counts = []
        for phase in range(PHASES):
            plus, minus = found[2 * phase], found[2 * phase + 1]
            if not plus.levels[0] > 0 > minus.levels[0]:
                raise measure.MeasurementError(f"phase {phase + 1} does not step diff_src from positive to negative")
            windows = [(plateau.end - WINDOW, plateau.end) for plateau in (plus, minus)]
            output_step, sense_step = (measure.window_mean(time, signal, *windows[0])
                                       - measure.window_mean(time, signal, *windows[1]) for signal in (output, sense))
            errors.append(100 * abs(output_step / (NOMINAL_GAIN * sense_step) - 1))
            counts.append(lines_in_test(time, states, windows))

        # the tap must really have been selected before VDDD was lost
        lost = found[2 * PHASES - 2]
        during = (time >= lost.start) & (time <= lost.end)
        selected = np.logical_and.reduce([states[line] for line in SELECTED])
        others = states["tap1_closed"] | states["tap2_closed"] | states["tap3_closed"]
        if not np.any(selected[during]) or np.any(others[during]):
            raise measure.MeasurementError("tap 4 alone was never selected before VDDD was lost")
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"{path}: {error}") from None

    return [
        ("gain_error_pct", max(errors)),
        ("lost_gain_error_pct", errors[-1]),
        ("gates_on", sum(counts[:-1])),
        ("lines_stuck", counts[-1]),
    ]


if __name__ == "__main__":
    report.run("failsafe", failsafe)
