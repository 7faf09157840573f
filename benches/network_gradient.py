import argparse
import os
import sys
from pathlib import Path

import ngspice_run

# python3 benches/network_gradient.py puts benches/ on the path, not the project's root
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from csa import network  # noqa: E402
from csa.measure import MeasurementError  # noqa: E402

# Sheet-resistance gradients of 0.5 % per 100 um. A plastic package's in-plane stress changes by the order
# of 100 MPa within a millimetre of the die's edge, a strain of about 6e-4 in silicon, and p+ poly with a
# gauge factor of 20 to 30 turns that into 1 to 2 % per mm, so at most about 0.2 % per 100 um. Heat moves
# rppd far less, by the kit's tc1 of 170 ppm/K. The bench takes two and a half times the stress estimate.
# The radial one changes by 0.5 % at 100 um from the array's centroid and grows with the square of the distance.
GRADIENTS = [
    network.Gradient("x", "x", 0.005),
    network.Gradient("y", "y", 0.005),
    network.Gradient("radial", "radial", 0.005),
]

RAIL_MARGIN = 0.1
DIFFERENTIAL_GAIN = 10 / 11
GAIN_TOLERANCE = 0.01

# the shunt gates' 100 ohm and REF's and OUT's 10 ohm, as in the network deck
COPY = """\
vsp_{name} sp_source_{name} 0 dc 0 ac 1
vsn_{name} sn_source_{name} 0 dc 0 ac 1
rsp_{name} sp_source_{name} sp_{name} 100
rsn_{name} sn_source_{name} sn_{name} 100
vref_{name} ref_source_{name} 0 {ref}
rref_{name} ref_source_{name} ref_{name} 10
vout_{name} out_source_{name} 0 {ref}
rout_{name} out_source_{name} out_{name} 10
x{name} sp_{name} sn_{name} ref_{name} out_{name} ap_{name} am_{name} vdd 0 csa_network_{name}
cap_{name} ap_{name} 0 1p
cam_{name} am_{name} 0 1p
"""

DECK = """\
network_gradient: csa_network under sheet-resistance gradients, {corner}
.include {header}
{subcircuits}
vdd vdd 0 {vdd}
{copies}
.control
* AP - AM for 1 V of common mode and for 2 V of differential input, at 1 Hz, where the 1 pF loads carry
* under a millionth of the current
foreach level {levels}
{move}
{common}
  ac lin 1 1 1
{print_common}
{differential}
  ac lin 1 1 1
{print_differential}
end
.endc
.end
"""


def environment(name):
    return ngspice_run.environment("network_gradient", name)


def levels(vdd):
    return [f"{level:.6g}" for level in (RAIL_MARGIN, vdd / 2, vdd - RAIL_MARGIN)]


def each(line, names):
    return "\n".join("  " + line.format(name=name) for name in names)


def deck_text(corner, header, netlist_text, vdd, ref, factors):
    names = [gradient.name for gradient in GRADIENTS]
    subcircuits = "".join(network.scaled(netlist_text, "csa_network", factors[name], f"csa_network_{name}")
                          for name in names)
    return DECK.format(
        corner=corner, header=header, subcircuits=subcircuits, vdd=f"{vdd:g}",
        copies="".join(COPY.format(name=name, ref=f"{ref:g}") for name in names),
        levels=" ".join(levels(vdd)),
        move=each("alter vsp_{name} dc = $level", names) + "\n" + each("alter vsn_{name} dc = $level", names),
        common=each("alter @vsn_{name}[acphase] = 0", names),
        differential=each("alter @vsn_{name}[acphase] = 180", names),
        print_common=each("let response = abs(v(ap_{name}) - v(am_{name}))\n"
                          "  echo \"result {name} common $level $&response\"", names),
        print_differential=each("let response = abs(v(ap_{name}) - v(am_{name}))/2\n"
                                "  echo \"result {name} differential $level $&response\"", names))


def main(arguments):
    parser = argparse.ArgumentParser(
        prog="python3 benches/network_gradient.py",
        description="DC common-mode rejection of the extracted csa_network with each unit's body scaled by "
                    "sheet-resistance gradients at its drawn place")
    parser.add_argument("--layout", default="build/gds/csa_network.gds")
    parser.add_argument("--schematic", default="build/netlist/csa_network.spice")
    options = parser.parse_args(arguments)

    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    corner = environment("SIGNOFF_CORNER")
    vdd = float(environment("SIGNOFF_VDD"))
    ref = float(os.environ.get("SIGNOFF_REF", "1.2"))

    try:
        text = netlist.read_text()
        schematic = Path(options.schematic)
        if not schematic.is_file():
            raise MeasurementError(f"{schematic} is missing; run make netlist")
        placements = network.place(network.read_units(text), network.drawn_units(options.layout),
                                   network.read_units(schematic.read_text()))
        centre = network.centroid(placements)
        factors = {gradient.name: {name: gradient.factor(placement.drawn, centre)
                                   for name, placement in placements.items()} for gradient in GRADIENTS}

        table = [f"centroid {centre[0]:.3f} {centre[1]:.3f} um",
                 "unit schematic x_um y_um " + " ".join(f"{gradient.name}_factor" for gradient in GRADIENTS)]
        for name, placement in sorted(placements.items(), key=lambda item: item[1].schematic):
            table.append(f"{name} {placement.schematic} {placement.drawn.x:.3f} {placement.drawn.y:.3f} "
                         + " ".join(f"{factors[gradient.name][name]:.6f}" for gradient in GRADIENTS))
        (folder / "placement.txt").write_text("\n".join(table) + "\n")

        deck = folder / "network_gradient.sp"
        deck.write_text(deck_text(corner, header, text, vdd, ref, factors))
        output, problems = ngspice_run.run(deck)
        if problems:
            raise MeasurementError(f"ngspice failed on {deck.name}: " + "; ".join(problems[:3]))
        worst = network.worst_rejections(network.results(output), [gradient.name for gradient in GRADIENTS],
                                         levels(vdd), DIFFERENTIAL_GAIN, GAIN_TOLERANCE)
    except (MeasurementError, OSError) as error:
        print(f"network_gradient: {error}", file=sys.stderr)
        return 1

    print(f"network_gradient: {len(placements)} units placed about ({centre[0]:.2f}, {centre[1]:.2f}) um")
    for gradient in GRADIENTS:
        print(f"cmrr_{gradient.name}_db = {worst[gradient.name]:.2f}")
    print(f"cmrr_db = {min(worst.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
