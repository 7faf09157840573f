import os

from csa import measure
from csa.measure import MeasurementError
from csa.post import report

POSITIONS = ("low", "mid", "high")


def loop_margin(path):
    plot = report.read_ac(path)
    try:
        return measure.phase_margin(plot.real_vector("frequency"), plot.vector("t"))
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


def stability(folder):
    margins = {position: loop_margin(os.path.join(folder, f"pm_{position}.raw")) for position in POSITIONS}
    figures = [(f"pm_{position}_deg", margins[position][0]) for position in POSITIONS]
    figures += [(f"ugf_{position}_mhz", margins[position][1] / 1e6) for position in POSITIONS]
    figures.append(("pm_min_deg", min(margin for margin, _ in margins.values())))
    return figures


if __name__ == "__main__":
    report.run("stability", stability)
