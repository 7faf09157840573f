import os
import re
import subprocess
import sys


def environment(bench, name):
    """A variable that signoff sets for a command bench; without it the bench stops."""
    value = os.environ.get(name)
    if not value:
        sys.exit(f"{bench}: {name} is not set; run this bench through signoff")
    return value


def run(deck):
    """ngspice in batch on deck, logged beside it; returns the log and its problems: error lines, a time step
    too small, an aborted analysis, a bad exit."""
    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text()
    problems = [line.strip() for line in text.splitlines()
                if re.match(r"\s*(error|fatal)\b", line, re.I) or "too small" in line or "aborted" in line]
    if done.returncode != 0:
        problems.append(f"exit code {done.returncode}")
    return text, problems
