import os
import re
import subprocess
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
# Every deck ends its operating-point search in a transient that ramps the supplies over 10 us,
# after gmin and source stepping (failure note "Operating point lost to NaN in the HBT self-heating")
OPTRAN = "optran 0 1 1 100n 10u 10u"

# Lines of the ngspice log that void a run, since ngspice -b often exits with 0 after them.
# A singular-matrix warning inside gmin stepping that then completes is not among them; an
# operating point that falls back to a transient is.
FAILURE = re.compile(
    r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|iteration limit reached|"
    r"is not available or has zero length|no such vector|unable to open|undefined parameter|"
    r"too (few|many) parameters|transient op",
    re.IGNORECASE | re.MULTILINE,
)

# ngspice tries dynamic gmin, true gmin and source stepping in turn. A failed stepping voids
# the run unless a later stepping of the same operating point completes.
STEPPING = re.compile(r"^.*(starting dynamic gmin stepping|stepping failed|stepping completed).*$",
                      re.IGNORECASE | re.MULTILINE)

# ngspice -b closes with this note whenever the last analysis of a .control section failed, as
# well as when no circuit was loaded. A lost operating point therefore reads as an empty netlist,
# so the note is named only where no other line says what went wrong.
CLOSING_NOTE = re.compile(r"incomplete or empty netlist", re.IGNORECASE)


def failure(log):
    """The first line of an ngspice log that voids the run, or None."""
    faults = [log[log.rfind("\n", 0, match.start()) + 1:].split("\n")[0].strip() for match in FAILURE.finditer(log)]
    causes = [line for line in faults if not CLOSING_NOTE.search(line)]
    if causes:
        return causes[0]
    return failed_stepping(log) or (faults[0] if faults else None)


def failed_stepping(log):
    """The first stepping failure that no later stepping of the same operating point made good, or None."""
    failed = None
    for match in STEPPING.finditer(log):
        event = match[1].lower()
        if event == "stepping failed":
            failed = failed or match[0].strip()
        elif event == "stepping completed":
            failed = None
        elif failed:
            return failed
    return failed


class SpiceError(RuntimeError):
    pass


def kit_folder():
    """The kit's ngspice folder, found from PDK_ROOT alone.

    PDK names another kit on this machine, so it is never read.
    """
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the ihp-sg13g2 models can't be found")
    folder = Path(root) / KIT / "libs.tech" / "ngspice"
    if not (folder / "models").is_dir():
        raise SpiceError(f"no ngspice models under {folder}")
    return folder


def model_lines(process="tt", res="typ", cap="typ", hbt="typ", temp_c=27.0):
    models = kit_folder() / "models"
    return [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".temp {temp_c:g}",
    ]


def run_deck(folder, name, text, environment=None):
    """Run one deck in folder and return what ngspice printed, or raise SpiceError naming the first fault.

    The log file holds stdout and stderr. Only stdout is returned, because stderr's notes can
    land in the middle of a printed line.
    """
    folder = Path(folder)
    deck, log = folder / f"{name}.cir", folder / f"{name}.log"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    everything = result.stdout + "\n" + result.stderr
    log.write_text(everything)
    line = failure(everything)
    if result.returncode != 0:
        cause = f" after '{line}'" if line else ""
        raise SpiceError(f"ngspice exited with {result.returncode} on {deck}{cause}, see {log}")
    if line:
        raise SpiceError(f"ngspice reported '{line}' on {deck}, see {log}")
    return result.stdout


class RunFolder:
    """One folder for one worker's ngspice runs.

    Outside signoff the folder gets its own .spiceinit with the kit's OSDI models. Under
    signoff, own_init=False keeps the init that signoff points SPICE_USERINIT_DIR at.
    """

    def __init__(self, path, own_init=True):
        self.path = Path(path).resolve()
        self.path.mkdir(parents=True, exist_ok=True)
        self.environment = None
        if own_init:
            osdi = kit_folder() / "osdi"
            lines = ["set num_threads=1"]
            lines += [f"osdi '{osdi / name}'" for name in OSDI_MODELS]
            (self.path / ".spiceinit").write_text("\n".join(lines) + "\n")
            # ngspice reads .spiceinit from SPICE_USERINIT_DIR, not from the deck's folder
            self.environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.path))
        elif not os.environ.get("SPICE_USERINIT_DIR"):
            raise SpiceError("SPICE_USERINIT_DIR is not set, so ngspice would load no OSDI models")

    def run(self, name, lines, outputs=()):
        for output in outputs:
            (self.path / output).unlink(missing_ok=True)
        log = run_deck(self.path, name, "\n".join(lines) + "\n", self.environment)
        for output in outputs:
            if not (self.path / output).is_file():
                raise SpiceError(f"ngspice wrote no {output} for {name}, see {self.path / name}.log")
        return log

    def table(self, name):
        return read_wrdata(self.path / name)


def read_wrdata(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale.

    A complex vector takes two columns under the same name, real then imaginary.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path} not found")
    text = path.read_text().split("\n")
    names = text[0].split()
    values = np.loadtxt(text[1:], ndmin=2)
    if values.shape[1] != len(names):
        raise SpiceError(f"{path} has {values.shape[1]} columns under {len(names)} names")

    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = values[:, index] + 1j * values[:, index + 1]
            index += 2
        else:
            columns[name] = values[:, index]
            index += 1
    return columns
