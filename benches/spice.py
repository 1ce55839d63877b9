import os
import re
import subprocess
import sys
from pathlib import Path

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")
FATAL = re.compile(r"(?i)(error|timestep too small|simulation interrupted|aborted|"
                   r"cannot recover|no such vector|could not find)")


class SimulationError(RuntimeError):
    pass


def workdir():
    path = Path(os.environ.get("SIGNOFF_DIR", "build/sim"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def header():
    return Path(os.environ["SIGNOFF_HEADER"]).read_text()


def netlist():
    return Path(os.environ["SIGNOFF_NETLIST"]).read_text()


def write_spiceinit(folder):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {kit / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, name, folder=None, timeout=3600):
    """Run one deck in batch mode and return its printed figures.

    Any ngspice error, a time-out or a missing figure line raises, so a
    failed simulation never reads as a result.
    """
    folder = Path(folder) if folder else workdir()
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{name}: ngspice timed out after {timeout} s") from exc
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {done.returncode}, see {log}")
    for line in text.splitlines():
        if FATAL.search(line) and "warning" not in line.lower():
            raise SimulationError(f"{name}: {line.strip()} (see {log})")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1).lower(), []).append(float(match.group(2)))
    return figures


def one(figures, key):
    values = figures.get(key.lower())
    if not values:
        raise SimulationError(f"figure {key} missing from the simulation output")
    return values[-1]


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def command(main, name):
    """Run a command bench's main and exit non-zero on any failed simulation."""
    try:
        sys.exit(main())
    except (SimulationError, KeyError, ValueError, OSError) as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        sys.exit(1)
