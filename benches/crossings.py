import argparse
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"

# the shortest bench of each block
BENCHES = ("openloop", "ends", "stability", "headroom", "startup", "supply", "function", "tgate", "offset", "failsafe", "abort",
           "noise")


def reads(bench, parameter):
    """True when the bench's deck, or a file that it includes from the project, uses the parameter."""
    use = re.compile(r"\{[^}]*\b" + parameter + r"\b")
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    texts = [deck] + [(ROOT / path).read_text() for path in re.findall(r"^\.include \$ROOT/(\S+)", deck, re.MULTILINE)]
    return any(use.search(text) for text in texts)


# signoff refuses a parameter that a deck never reads, and stability and tgate have no REF pin
REFERENCE_BENCHES = tuple(bench for bench in BENCHES if reads(bench, "ref"))


class Crossing(NamedTuple):
    name: str
    corner: str
    settings: dict
    benches: tuple = BENCHES


CROSSINGS = [
    Crossing("ss_3v6_cold", "ss_cold", {"vdd": "3.6"}),
    Crossing("ff_2v7_hot", "ff_hot", {"vdd": "2.7"}),
    Crossing("ff_3v6_cold", "ff_hot", {"temp": "-40"}),
    Crossing("tt_2v7", "tt", {"vdd": "2.7"}),
    Crossing("tt_3v6", "tt", {"vdd": "3.6"}),
    Crossing("ss_cold_bcs", "ss_cold_bcs", {}),
    Crossing("ss_hot_bcs", "ss_hot_bcs", {}),
    Crossing("ff_hot_wcs", "ff_hot_wcs", {}),
    Crossing("tt_ref_1v1", "tt", {"ref": "1.1"}, REFERENCE_BENCHES),
    Crossing("tt_ref_1v3", "tt", {"ref": "1.3"}, REFERENCE_BENCHES),
    Crossing("ss_cold_ref_1v1", "ss_cold", {"ref": "1.1"}, REFERENCE_BENCHES),
    Crossing("ss_cold_ref_1v3", "ss_cold", {"ref": "1.3"}, REFERENCE_BENCHES),
    Crossing("ff_hot_ref_1v1", "ff_hot", {"ref": "1.1"}, REFERENCE_BENCHES),
    Crossing("ff_hot_ref_1v3", "ff_hot", {"ref": "1.3"}, REFERENCE_BENCHES),
    Crossing("tt_ramp_100u", "tt", {"ramp": "100u"}, ("startup",)),
    Crossing("ss_cold_ramp_100u", "ss_cold", {"ramp": "100u"}, ("startup",)),
    Crossing("ss_hot_ramp_100u", "ss_hot", {"ramp": "100u"}, ("startup",)),
    Crossing("ff_hot_ramp_100u", "ff_hot", {"ramp": "100u"}, ("startup",)),
]


def plan():
    runs = []
    for crossing in CROSSINGS:
        for bench in crossing.benches:
            runs.append({"crossing": crossing.name, "corner": crossing.corner, "settings": crossing.settings,
                         "bench": bench, "log": f"{crossing.name}/{bench}.log"})
    return runs


def simulate(run, folder):
    # --samples 0 keeps the offset bench at one sample without mismatch
    command = ["signoff", "sim", CONFIG, run["bench"], "--corner", run["corner"], "-j", "1", "--samples", "0",
               "--out", str(folder / run["crossing"] / run["bench"])]
    for name, value in run["settings"].items():
        command += ["--at", f"{name}={value}"]
    log = folder / run["log"]
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT).returncode
    print(f"crossings: {run['crossing']} {run['bench']} exited with {status}", flush=True)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 benches/crossings.py",
                                     description="shortest benches at the crossings of the specification's ranges")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("folder", type=Path)
    options = parser.parse_args(arguments)

    folder = options.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runs = plan()
    (folder / "runs.json").write_text(json.dumps(runs, indent=1) + "\n")
    for stale in folder.glob("*/*.log"):
        stale.unlink()
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        list(pool.map(lambda run: simulate(run, folder), runs))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
