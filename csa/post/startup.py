import os

from csa import measure, rawfile
from csa.post import report

RAMP_END_V = 2.7

# a slow ramp is also judged from where VDD reaches its final value, since the bias follows VDD until then
RAMP_TOP = 0.99
FINAL_WINDOW = 2e-6
BAND = 0.01
FLATNESS = 1e-3

# each bias line, and below which final value it has not started: the core resistor's drop,
# the p lines' drive from VDD, the n lines, and the output stage's quiescent current
SIGNALS = {"core": ("v(core)", 5e-3), "vbp": ("vbp", 5e-3), "vbn": ("vbn", 5e-3), "vcp": ("vcp", 5e-3),
           "vcn": ("vcn", 5e-3), "output": ("i(output)", 1e-7)}


def startup(folder):
    return settling(os.path.join(folder, "startup.raw"), SIGNALS)


def settling(path, signals):
    """Settling of each line in signals and the injector's leak, from a start-up run."""
    plot = rawfile.read_one(path, "Transient")
    time = plot.real_vector("time")
    supply, injector, branch = (report.along(plot, name) for name in ("v(vdd)", "i(injector)", "i(branch)"))
    lines = {name: report.along(plot, vector) for name, (vector, _) in signals.items()}

    try:
        ramp_end = measure.rising_crossing(time, supply, RAMP_END_V)
        if time[-1] - 2 * FINAL_WINDOW <= ramp_end:
            raise measure.MeasurementError(f"a run to {time[-1]:.4g} s leaves no room for two {FINAL_WINDOW:.4g} s "
                                           f"windows after the ramp at {ramp_end:.4g} s")
        supply_final = measure.window_mean(time, supply, time[-1] - FINAL_WINDOW, time[-1])
        ramp_top = measure.rising_crossing(time, supply, RAMP_TOP * supply_final)
        settles, after_ramp = {}, {}
        for name, (_, running) in signals.items():
            values = lines[name]
            final = measure.window_mean(time, values, time[-1] - FINAL_WINDOW, time[-1])
            before = measure.window_mean(time, values, time[-1] - 2 * FINAL_WINDOW, time[-1] - FINAL_WINDOW)
            if abs(final) < running or abs(before / final - 1) > FLATNESS:
                settles[name] = time[-1] - ramp_end
                after_ramp[name] = time[-1] - ramp_top
            else:
                settles[name] = measure.settling(time, values, ramp_end, final, BAND)
                after_ramp[name] = measure.settling(time, values, ramp_top, final, BAND)
        leak = (measure.window_mean(time, injector, time[-1] - FINAL_WINDOW, time[-1])
                / measure.window_mean(time, branch, time[-1] - FINAL_WINDOW, time[-1]))
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"{path}: {error}") from None

    figures = [("settle_us", max(settles.values()) * 1e6), ("leak_pct", 100 * abs(leak)),
               ("settle_after_ramp_us", max(after_ramp.values()) * 1e6)]
    figures += [(f"settle_{name}_us", settle * 1e6) for name, settle in settles.items()]
    return figures


if __name__ == "__main__":
    report.run("startup", startup)
