import os
import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*(\S+)\s*=\s*({NUMBER})\s*(?:,\s*({NUMBER}))?\s*$")
# ngspice drops a line it cannot read with only a warning, so every warning fails the run
FAILED = re.compile(r"error|warning|simulation interrupted|no simulations run|timestep too small|singular matrix",
                    re.IGNORECASE)
# but one: the kit's rhigh and rppd (r3_cmc) leave vmax at its default of 9.9e9 V, and the model warns
# on any evaluation that puts more than that across a body junction. Only a Newton iterate can, since a
# solution with 1e10 V on a node would print as such, so the warning says nothing about the solution.
ITERATE = re.compile(r"^OSDI\(debug\) \S+: WARNING: V\(i[12],c\) voltage is greater than specified by vmax$")


class SimulationError(RuntimeError):
    pass


def environment():
    """The run's header and netlist, which signoff hands to a command bench."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
               if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set; the model runs as a signoff command bench")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
    }


def parse_printed(text):
    """Every `name = value` line that ngspice printed; a complex value prints as `re,im`."""
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            name, real, imaginary = match.groups()
            values[name.lower()] = complex(float(real), float(imaginary)) if imaginary else float(real)
    return values


def failed_lines(log):
    """The lines of a log that void its run."""
    return [line for line in log.splitlines() if FAILED.search(line) and not ITERATE.match(line.strip())]


def run(folder, name, deck, expect=(), timeout=600):
    """Run one deck in batch mode; fail on any error line or on a missing printed value."""
    folder = Path(folder)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck_path}: no result after {timeout} s") from None
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{deck_path}: ngspice exited {done.returncode}, see {name}.log")
    bad = failed_lines(log)
    if bad:
        raise SimulationError(f"{deck_path}: {bad[0].strip()}")
    values = parse_printed(log)
    missing = [key for key in expect if key.lower() not in values]
    if missing:
        raise SimulationError(f"{deck_path}: ngspice printed no {', '.join(missing)}")
    return values
