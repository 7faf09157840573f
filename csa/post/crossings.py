import argparse
import json
import math
import os
import re
import sys
from typing import NamedTuple

from csa import rows as limits
from csa.measure import MeasurementError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
FIGURE = re.compile(rf"(\w+)=({NUMBER})(?:\.\.({NUMBER}))?")

# a restricted row still holds where a crossing moves only REF or the ramp
CORNER_SETTINGS = ("vdd", "temp")


class Outcome(NamedTuple):
    figures: dict
    failure: str


class Line(NamedTuple):
    crossing: str
    corner: str
    setting: str
    bench: str
    figure: str
    value: str
    limit: str
    row: str
    verdict: str


def same_setting(printed, asked):
    """True when signoff's printed settings (temp=-40.0) are the ones asked for (temp=-40)."""
    def parse(tokens):
        pairs = {}
        for token in tokens:
            name, _, value = token.partition("=")
            try:
                pairs[name] = float(value)
            except ValueError:
                pairs[name] = value
        return pairs
    return parse(printed) == parse(f"{name}={value}" for name, value in asked.items())


def read_log(path, bench, settings=None):
    """Figures of one signoff sim run as {name: (lowest, highest, printed)}, or the reason it gave none.
    A row with its own settings (at) adds runs to the log; only the run at the crossing's settings is read."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise MeasurementError(f"cannot read log {path}: {error.strerror}") from None

    headed = [line.split(": ", 1) for line in text.splitlines() if line.startswith(bench + " ") and ": " in line]
    if len(headed) > 1 and settings is not None:
        headed = [(head, summary) for head, summary in headed if same_setting(head.split()[2:], settings)]
    summaries = [summary for _, summary in headed]
    if len(summaries) > 1:
        raise MeasurementError(f"{path}: {len(summaries)} summary lines of bench {bench}, one is expected")
    if not summaries:
        last = [line for line in text.splitlines() if line.strip()]
        return Outcome(None, "printed no figures" + (f" ({last[-1].strip()})" if last else ", empty log"))
    summary = summaries[0].replace(os.getcwd() + os.sep, "")
    if not re.match(r"\w+=", summary):
        return Outcome(None, summary)

    figures = {}
    for item in summary.split(", "):
        match = FIGURE.fullmatch(item)
        if not match:
            raise MeasurementError(f"{path}: cannot read figure '{item}'")
        name, ends = match.group(1), [float(match.group(2)), float(match.group(3) or match.group(2))]
        if name in figures:
            raise MeasurementError(f"{path}: figure {name} appears twice")
        lowest, highest = min(ends), max(ends)
        if any(math.isnan(end) for end in ends):
            lowest = highest = math.nan
        figures[name] = (lowest, highest, item.split("=", 1)[1])
    return Outcome(figures, None)


def setting_text(settings):
    return ",".join(f"{name}={value}" for name, value in settings.items()) or "-"


def judge(run, outcome, rows):
    common = (run["crossing"], run["corner"], setting_text(run["settings"]), run["bench"])
    if outcome.figures is None:
        return [Line(*common, "-", "-", "-", "-", f"RUN FAILED: {outcome.failure}")]

    restricted_here = not any(name in run["settings"] for name in CORNER_SETTINGS)
    lines = []
    for name, (lowest, highest, printed) in outcome.figures.items():
        held = [row for row in rows if row.figure == f"{run['bench']}.{name}"]
        if not held:
            lines.append(Line(*common, name, printed, "-", "-", "no row"))
        for row in held:
            if row.statistic:
                verdict = f"{row.statistic} row, not judged on one sample"
            elif row.corners and not (restricted_here and run["corner"] in row.corners):
                verdict = f"holds at {','.join(row.corners)} only"
            elif row.holds(lowest, highest):
                verdict = "met"
            else:
                verdict = "missed, stretch" if row.stretch else "MISSED"
            lines.append(Line(*common, name, printed, row.limit, row.name, verdict))
    return lines


def collect(folder, configuration, root="."):
    try:
        with open(os.path.join(folder, "runs.json")) as stream:
            runs = json.load(stream)
    except (OSError, json.JSONDecodeError) as error:
        raise MeasurementError(f"cannot read the run list {folder}/runs.json: {error}") from None
    if not runs:
        raise MeasurementError(f"{folder}/runs.json lists no run")
    rows = limits.read_rows(configuration, root)
    lines = []
    for run in runs:
        try:
            lines += judge(run, read_log(os.path.join(folder, run["log"]), run["bench"], run["settings"]), rows)
        except KeyError as error:
            raise MeasurementError(f"{folder}/runs.json: a run lacks {error}") from None
    return lines


def missed(lines):
    return [line for line in lines if line.verdict == "MISSED" or line.verdict.startswith("RUN FAILED")]


def table(lines, command, extracted):
    source = (f"{', '.join(extracted)} from their extracted layouts, every other cell from its schematic"
              if extracted else "every cell from its schematic")
    heading = Line("crossing", "corner", "setting", "bench", "figure", "value", "limit", "row", "verdict")
    widths = [max(len(line[column]) for line in [heading] + lines) for column in range(len(heading) - 1)]
    text = [f"Generated by {command} (benches/crossings.py, csa.post.crossings); do not edit.",
            f"One run of each bench at each crossing, {source}; the offset bench runs one sample without mismatch.",
            f"{len(lines)} lines, {len(missed(lines))} missed or failed.", ""]
    for line in [heading] + lines:
        text.append("  ".join(field.ljust(width) for field, width in zip(line, widths)) + "  " + line.verdict)
    return "\n".join(text) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m csa.post.crossings",
                                     description="table of the crossing runs' figures against their rows")
    parser.add_argument("--config", required=True, help="configuration whose rows judge the figures")
    parser.add_argument("--command", default="make crossings", help="command named in the table's first line")
    parser.add_argument("--root", default=".", help="folder that the configuration's paths start from")
    parser.add_argument("folder", help="folder with runs.json and the runs' logs")
    parser.add_argument("table", help="text table to write")
    options = parser.parse_args(arguments)
    try:
        lines = collect(options.folder, options.config, options.root)
        text = table(lines, options.command, limits.extracted_cells(options.config, options.root))
        with open(options.table, "w") as stream:
            stream.write(text)
    except (MeasurementError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    for line in missed(lines):
        print(f"crossings: {line.crossing} {line.bench} {line.figure} {line.value} ({line.limit}): {line.verdict}")
    return 1 if missed(lines) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
