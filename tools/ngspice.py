# ==============================================================================
# ngspice.py  Batch ngspice runs with their logs searched
# ==============================================================================
import re
import subprocess
from pathlib import Path

MINUTES = 10
TROUBLE = re.compile(r"(?i)^\s*error\b|\berror:|is not available|no such vector|"
                     r"singular matrix|convergence problem|timestep too small|"
                     r"could not find|failed")
STEPPING_FAILED = re.compile(r"(?i)\b(dynamic gmin|gmin|source) stepping failed")
STEPPING_DONE   = re.compile(r"(?i)\b(gmin|source) stepping completed")


class NgspiceError(Exception):
    pass


def troubles(text):
    """Lines of an ngspice log that void its run.

    ngspice falls back from dynamic gmin stepping to true gmin stepping and
    then to source stepping, so a failed stepping is trouble only when no
    later stepping of the same operating point completes.
    """
    found, waiting = [], []
    for line in text.splitlines():
        if STEPPING_FAILED.search(line):
            waiting.append(line.strip())
        elif STEPPING_DONE.search(line):
            waiting = []
        elif TROUBLE.search(line):
            found.append(line.strip())
    return found + waiting


def run(folder, deck, log, minutes=MINUTES):
    """Runs DECK in FOLDER, writes its output to LOG there and returns LOG's path.

    ngspice -b exits 0 after a failed let, print or meas, so the log is
    searched for errors as well.
    """
    folder = Path(folder)
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=minutes * 60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise NgspiceError(f"ngspice did not run: {error}") from error
    path = folder / log
    path.write_text(done.stdout)
    trouble = troubles(done.stdout)
    if done.returncode or trouble:
        detail = trouble[0] if trouble else f"exit {done.returncode}"
        raise NgspiceError(f"ngspice failed: {detail} (see {path})")
    return path
