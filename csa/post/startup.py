import os

from csa import measure, rawfile
from csa.post import report

RAMP_END_V = 2.7
FINAL_WINDOW = 2e-6
BAND = 0.01
FLATNESS = 1e-3

# below this drop across the core resistor the core has not started
CORE_RUNNING_V = 5e-3


def startup(folder):
    path = os.path.join(folder, "startup.raw")
    plot = rawfile.read_one(path, "Transient")
    time = plot.real_vector("time")
    supply, core, injector, branch = (report.along(plot, name) for name in ("v(vdd)", "v(core)", "i(injector)", "i(branch)"))

    try:
        ramp_end = measure.rising_crossing(time, supply, RAMP_END_V)
        if time[-1] - 2 * FINAL_WINDOW <= ramp_end:
            raise measure.MeasurementError(f"a run to {time[-1]:.4g} s leaves no room for two {FINAL_WINDOW:.4g} s "
                                           f"windows after the ramp at {ramp_end:.4g} s")
        final = measure.window_mean(time, core, time[-1] - FINAL_WINDOW, time[-1])
        before = measure.window_mean(time, core, time[-1] - 2 * FINAL_WINDOW, time[-1] - FINAL_WINDOW)

        # a core that never started or still drifts at the end has not settled within the run
        if abs(final) < CORE_RUNNING_V or abs(before / final - 1) > FLATNESS:
            settle = time[-1] - ramp_end
        else:
            settle = measure.settling(time, core, ramp_end, final, BAND)
        leak = (measure.window_mean(time, injector, time[-1] - FINAL_WINDOW, time[-1])
                / measure.window_mean(time, branch, time[-1] - FINAL_WINDOW, time[-1]))
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"{path}: {error}") from None

    return [("settle_us", settle * 1e6), ("leak_pct", 100 * abs(leak))]


if __name__ == "__main__":
    report.run("startup", startup)
