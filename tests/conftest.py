import pathlib
import re
import subprocess

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def pytest_sessionstart(session):
    # the cases' raw files are waveforms, so they are simulated here and never committed
    for deck in sorted(CASES.rglob("*.cir")):
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                capture_output=True, text=True, timeout=120)
        if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.MULTILINE):
            raise RuntimeError(f"ngspice failed on {deck}:\n{result.stdout}\n{result.stderr}")
