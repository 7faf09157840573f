import math
import os

from csa import rawfile
from csa.measure import MeasurementError
from csa.post import report

# each device's total noise by instance path, as ngspice names it in the noise plot beside the parts
# (NAME_flicker and the like) that it sums; the drawn cells' devices carry the extraction's numbers,
# so the network's are told apart by their kind alone
NETWORK = "onoise_n.xsense.xnetwork."
SHUNT_GATES = ("onoise_n.xsense.xshuntp.", "onoise_n.xsense.xshuntn.")
RESISTOR = ".nr1"
MOS = (".nsg13_hv_nmos", ".nsg13_hv_pmos")
PARTS = tuple(f"{kind}_" for kind in (RESISTOR,) + MOS)
UNITS = 44
# the shunt gates' two devices each and the network's four always-on devices
GATE_DEVICES = 8

# shunt common modes of 0 V, VDD/2 and VDD, one noise plot each
LEVELS = ("low", "mid", "high")


def shares(path):
    """Input-referred noise, and the shares of the network's resistors, of every gate in the shunt path
    and of the rest."""
    plot = rawfile.read_one(path, "noise")
    output = report.constant(plot, "onoise_spectrum")
    gain = output / report.constant(plot, "inoise_spectrum")
    network = gates = 0.0
    resistors = devices = 0
    for name in plot.names:
        lower = name.lower()
        if lower.startswith(NETWORK) and lower.endswith(RESISTOR):
            network += report.constant(plot, name) ** 2
            resistors += 1
        elif lower.startswith((NETWORK,) + SHUNT_GATES) and lower.endswith(MOS):
            gates += report.constant(plot, name) ** 2
            devices += 1
        elif lower.startswith(NETWORK) and not any(part in lower for part in PARTS):
            raise MeasurementError(f"{path}: {name} is neither a resistor nor a gate of the network")
    if resistors < UNITS:
        raise MeasurementError(f"{path}: {resistors} network resistors make noise, {UNITS} are drawn")
    if devices != GATE_DEVICES:
        raise MeasurementError(f"{path}: {devices} gate devices make noise, not {GATE_DEVICES}")
    if math.sqrt(network) / gain < 10e-9:
        raise MeasurementError(f"{path}: the network resistors make almost no noise")
    amplifier = output ** 2 - network - gates
    if amplifier < 0:
        raise MeasurementError(f"{path}: the network and gates make more noise than the whole")
    parts = [(f"{part}_nv", math.sqrt(power) / gain * 1e9)
             for part, power in (("network", network), ("gates", gates), ("amplifier", amplifier))]
    return output / gain * 1e9, parts


def noise(folder):
    """Each level's input noise, the worst of them as input_nv, and the shares at the worst level."""
    levels = {level: shares(os.path.join(folder, f"noise_{level}.raw")) for level in LEVELS}
    worst = max(LEVELS, key=lambda level: levels[level][0])
    return [(f"input_{level}_nv", levels[level][0]) for level in LEVELS] + [("input_nv", levels[worst][0])] \
        + levels[worst][1]


if __name__ == "__main__":
    report.run("noise", noise)
