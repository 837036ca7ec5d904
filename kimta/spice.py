# ngspice runs

import os
import re
import shutil
import subprocess
from pathlib import Path

from kimta import pdk


class SpiceError(RuntimeError):
    def __init__(self, message, log=""):
        super().__init__(message)
        self.log = log


# Lines of ngspice's output that void a run
FAILURE = re.compile(r"error|fatal|could not find a valid modelname|not positive|singular|"
                     r"timestep too small|no convergence|aborted", re.IGNORECASE)
PRINTED = re.compile(r"^\s*([^\s=]+)\s*=\s*([-+0-9.eE]+)\s*$")


def cores():
    """Cores this process may run on, which taskset or a cpuset can cut below the machine's count."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def corner_header(section, temp, passives="nom", kit="sky130"):
    """Model lines of a corner; a passive spread other than nom overrides the section's."""
    library = pdk.model_library(kit)
    lines = [f".lib {library} {section}"]
    if passives != "nom":
        folder = library.parent / "continuous"
        lines += [f".include {folder / f'parameters_res_{passives}.spice'}",
                  f".include {folder / f'parameters_cap_{passives}.spice'}"]
    return lines + [f".temp {temp:g}"]


def corner_lines(corner):
    from kimta import characterise

    item = characterise.CORNERS[corner]
    return corner_header(item.section, item.temp, item.passives)


def run(deck, folder, timeout=600):
    """Run a deck in batch mode in its own folder with one thread.

    Returns every 'name = number' line that ngspice printed. Any error line,
    a non-zero exit or a time-out raises SpiceError.
    """
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                env=environment, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice timed out after {timeout} s in {folder}") from None
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)
    failed = [line.strip() for line in output.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or failed:
        detail = failed[0] if failed else f"exit status {result.returncode}"
        raise SpiceError(f"ngspice failed in {folder}: {detail}", output)
    values = {}
    for line in result.stdout.splitlines():
        match = PRINTED.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values
