import argparse
import csv
import json
import math
import sys
from typing import NamedTuple

from csa.measure import MeasurementError
from csa.rows import read_rows

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")

# units as the configuration spells them, and as the datasheet prints them; a lone % is escaped, since
# reStructuredText takes a line of one punctuation mark for a transition
UNITS = {"uA": "µA", "us": "µs", "nV/rtHz": "nV/√Hz", "deg": "°", "%": "\\%"}


class Line(NamedTuple):
    row: str
    parameter: str
    conditions: str
    source: str


# datasheet lines in order, each from one row of the sign-off configuration
LINES = (
    Line("supply_current", "Supply current", "TM low, largest over the shunt at 0 V, VDD/2 and VDD", "extracted amplifier"),
    Line("dc_gain", "Open-loop gain", "OUT at REF, lowest over common mode 0.1 V to VDD − 0.1 V", "extracted amplifier"),
    Line("dc_gain_out_low", "Open-loop gain", "OUT at 0.1 V, lowest over common mode 0.1 V, VDD/2 and VDD − 0.1 V", "extracted amplifier"),
    Line("dc_gain_out_high", "Open-loop gain", "OUT at VDD − 0.1 V, lowest over common mode 0.1 V, VDD/2 and VDD − 0.1 V", "extracted amplifier"),
    Line("gbw", "Unity-gain bandwidth", "OUT at REF, lowest over common mode, 10 pF", "extracted amplifier"),
    Line("gbw_out_low", "Unity-gain bandwidth", "OUT at 0.1 V, lowest over common mode 0.1 V, VDD/2 and VDD − 0.1 V, 10 pF", "extracted amplifier"),
    Line("gbw_out_high", "Unity-gain bandwidth", "OUT at VDD − 0.1 V, lowest over common mode 0.1 V, VDD/2 and VDD − 0.1 V, 10 pF", "extracted amplifier"),
    Line("gbw_ratio", "GBW ratio", "highest over lowest GBW across common mode", "extracted amplifier"),
    Line("pm_low", "Phase margin", "follower, common mode 0.1 V, 10 pF", "extracted amplifier"),
    Line("pm_mid", "Phase margin", "follower, common mode VDD/2, 10 pF", "extracted amplifier"),
    Line("pm_high", "Phase margin", "follower, common mode VDD − 0.1 V, 10 pF", "extracted amplifier"),
    Line("function_typical", "Gain error", "shunt common mode 0 V to VDD, sense −50 mV and +100 mV, and both ends of the sense range", "extracted amplifier"),
    Line("function", "Gain error", "shunt common mode 0 V to VDD, sense −50 mV and +100 mV, and both ends of the sense range", "extracted amplifier"),
    Line("offset_tap1", "Offset, sigma", "test tap near ground, 30 samples", "extracted amplifier"),
    Line("offset_tap2", "Offset, sigma", "one-third tap, 30 samples", "extracted amplifier"),
    Line("offset_tap3", "Offset, sigma", "two-thirds tap, 30 samples", "extracted amplifier"),
    Line("offset_tap4", "Offset, sigma", "tap near VDD, 30 samples", "extracted amplifier"),
    Line("noise_stretch", "Input-referred noise", "10 kHz, gain 10, largest over the shunt at 0 V, VDD/2 and VDD",
         "extracted amplifier"),
    Line("startup", "Start-up time", "bias within 1 %, VDD from 0 V in 1 µs, from VDD at 2.7 V", "extracted amplifier"),
    Line("startup_slow_ramp", "Start-up time", "VDD from 0 V in 100 µs, after the ramp", "extracted amplifier"),
    Line("output_iq_low", "Output stage current", "smaller device, inputs 0.1 V from either rail", "extracted amplifier"),
    Line("output_iq_high", "Output stage current", "larger device, inputs 0.1 V from either rail", "extracted amplifier"),
    Line("shunt_gate_ron", "Shunt gate resistance", "10 µA, 0 V to VDD", "schematic"),
    Line("ladder_off", "Ladder current", "normal mode", "extracted amplifier"),
    Line("failsafe_gain", "Gain error, VDDD absent", "VDDD off, stepped and lost during a test", "extracted amplifier"),
    Line("abort_overlap", "Shunt and tie gates on together", "TM falls during a strobe", "extracted amplifier"),
    Line("test_sequence", "Strobes in one test", "sequencer through d_cosim", "extracted amplifier and RTL"),
    Line("sequence_reading", "Strobe reading against the tap's DC reading", "sequencer through d_cosim, 40 µs hold", "extracted amplifier and RTL"),
    Line("sequence_flatness", "Strobe reading against its window's end", "sequencer through d_cosim", "extracted amplifier and RTL"),
    Line("logic_bench", "Logic bench failures", "self-checking bench and reset test", "RTL"),
    Line("setup_slack", "Setup slack", "20 ns clock, slow and fast, 5 % derate", "routed sequencer"),
    Line("hold_slack", "Hold slack", "slow and fast, 5 % derate", "routed sequencer"),
    Line("route_violations", "Route and DRC violations", "routed sequencer, density left to the chip", "routed sequencer"),
    Line("model_gbw", "Model GBW error", "largest over common mode", "model against extracted amplifier"),
)


def read_values(path):
    """Values of a sign-off run's values.csv, by row and place."""
    values = {}
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
                raise MeasurementError(f"{path}: the header lacks row, where, value or unit")
            for number, record in enumerate(reader, start=2):
                if not record["value"]:
                    continue
                try:
                    value = float(record["value"])
                except ValueError:
                    raise MeasurementError(f"{path}: line {number} holds '{record['value']}', not a number") from None
                values.setdefault(record["row"], {})[record["where"]] = (value, record["unit"])
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    return values


def spread(row, places):
    """Least, typical and greatest value of a row: over the four corners, or its one figure."""
    at_corners = {}
    for place, (value, _) in places.items():
        corner, *settings = place.split()
        if corner in CORNERS and all("=" in setting for setting in settings):
            at_corners[corner] = value
    if len(at_corners) == len(CORNERS):
        return min(at_corners.values()), at_corners["tt"], max(at_corners.values())
    if len(places) == 1:
        value = next(iter(places.values()))[0]
        return None, value, None
    raise MeasurementError(f"row {row} has values at {', '.join(sorted(places))}, "
                           f"the four corners or one figure are expected")


def number(value):
    if value is None:
        return ""
    if math.isnan(value):
        raise MeasurementError("a value is not a number")
    if value == 0:
        return "0"
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def table(values, rows, run):
    bounds = {row.name: row for row in rows}
    lines = [f".. Generated by python3 -m csa.characteristics from {run}; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 22 34 8 8 8 8 12 16", "",
             "   * - Parameter", "     - Conditions", "     - Min", "     - Typ", "     - Max", "     - Unit",
             "     - Limit", "     - From"]
    for line in LINES:
        if line.row not in values:
            raise MeasurementError(f"the run holds no value of row {line.row}")
        if line.row not in bounds:
            raise MeasurementError(f"the configuration holds no row {line.row}")
        least, typical, greatest = spread(line.row, values[line.row])
        unit = next(iter(values[line.row].values()))[1]
        limit = bounds[line.row].limit.replace(">=", "≥").replace("<=", "≤")
        if unit:
            limit = limit.removesuffix(f" {unit}")
        unit = UNITS.get(unit, unit)
        lines += [f"   * - {line.parameter}", f"     - {line.conditions}", f"     - {number(least)}",
                  f"     - {number(typical)}", f"     - {number(greatest)}", f"     - {unit}",
                  f"     - {limit}", f"     - {line.source}"]
    return "\n".join(line.rstrip() for line in lines) + "\n"


def core_table(path, run):
    """Area, wiring capacitance, DRC and LVS of each drawn cell from a sign-off report of the core."""
    try:
        with open(path) as stream:
            report = json.load(stream)
        figures = report["figures"]
        checks = {name: {item["name"]: item["text"] for item in report["checks"][name]["items"]}
                  for name in ("drc", "lvs")}
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: not a sign-off report with figures, drc and lvs ({error})") from None
    cells = sorted(name.split(".")[0] for name in figures if name.endswith(".area_um2"))
    if not cells:
        raise MeasurementError(f"{path}: no cell area")
    lines = [f".. Generated by python3 -m csa.characteristics from {run}; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 20 16 20 22 22", "",
             "   * - Cell", "     - Area (µm²)", "     - Wiring capacitance (fF)", "     - DRC", "     - LVS"]
    for cell in cells:
        try:
            area, wiring = figures[f"{cell}.area_um2"], figures[f"{cell}.wiring_fF"]
            drc, lvs = checks["drc"][cell], checks["lvs"][cell]
        except KeyError as error:
            raise MeasurementError(f"{path}: no {error.args[0]} for {cell}") from None
        lines += [f"   * - {cell}", f"     - {area:.0f}", f"     - {wiring:.0f}", f"     - {drc}", f"     - {lvs}"]
    return "\n".join(lines) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m csa.characteristics",
                                     description="the datasheet's electrical characteristics from a sign-off run")
    parser.add_argument("--config", required=True)
    parser.add_argument("--run", required=True, help="what made the values, as the table names it")
    parser.add_argument("--core", nargs=2, metavar=("REPORT", "OUTPUT"),
                        help="also the drawn cells' table from the core's report.json")
    parser.add_argument("values")
    parser.add_argument("output")
    options = parser.parse_args(arguments)
    try:
        texts = [(options.output, table(read_values(options.values), read_rows(options.config), options.run))]
        if options.core:
            texts.append((options.core[1], core_table(options.core[0], options.run)))
    except MeasurementError as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    for path, text in texts:
        with open(path, "w") as stream:
            stream.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
