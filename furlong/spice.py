"""ngspice runs of the fits"""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .sizing import Device

GMIN = 1e-14
STARTUP = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|^Undefined parameter|can't find|could not find", re.I)
FATAL_TEXT = re.compile(r"(?m)^Fatal error: detected during")


class FitError(Exception):
    pass


@dataclass(frozen=True)
class Size:
    device: str
    w: float
    l: float

    @property
    def sign(self):
        return -1 if self.device.startswith("pfet") else 1

    def junctions(self):
        return Device("M", self.device, self.w, self.l, 1, "conventional", 1, "fit").junctions()

    def instance(self, index, drain, gate, source, body):
        """The kit device as one finger with the xschem symbol's junction areas."""
        areas = " ".join(f"{key}={value:.6g}" for key, value in self.junctions().items())
        return (f"x{index} {drain} {gate} {source} {body} sky130_fd_pr__{self.device} "
                f"W={self.w:g} L={self.l:g} nf=1 {areas}")

    def __str__(self):
        return f"{self.device} W = {self.w:g} um, L = {self.l:g} um"


def run_ngspice(folder, deck, library, check=False):
    """Run a deck in a folder of its own, with signoff's start-up file, and return what ngspice printed."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    startup = [line for line in STARTUP if not (check and line == "set ng_nomodcheck")]
    (folder / ".spiceinit").write_text("\n".join(startup) + "\n")
    (folder / "kit").symlink_to(Path(library).resolve().parent)
    (folder / "deck.sp").write_text(deck)
    for tool in ("ngspice", "stdbuf"):
        if shutil.which(tool) is None:
            raise FitError(f"{tool} is not on PATH")
    # Line buffering keeps ngspice's messages in order with what it prints
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve())))
    text = done.stdout
    (folder / "ngspice.log").write_text(text)
    if done.returncode != 0 and not (check and FATAL_TEXT.search(text)):
        raise FitError(f"ngspice failed in {folder} with exit code {done.returncode}: {_tail(text)}")
    return text


def run_deck(folder, name, deck, error=FitError):
    """Run a deck in a folder of its own with signoff's start-up file and one thread, and return what ngspice printed.

    The folder is kept, so that a bench's earlier runs stay beside this one. A failed run or a printed error raises
    the caller's own error class."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    (folder / ".spiceinit").write_text("\n".join(STARTUP) + "\n")
    try:
        with open(folder / "ngspice.out", "w") as log:
            status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                    env={**os.environ, "SPICE_USERINIT_DIR": str(folder.resolve())}).returncode
    except FileNotFoundError:
        raise error("ngspice is not on PATH") from None
    text = (folder / "ngspice.out").read_text()
    if status != 0:
        raise error(f"ngspice stopped with status {status} in {folder}, see {folder / 'ngspice.out'}")
    found = errors(text)
    if found:
        raise error(f"ngspice reported errors in {folder}: {found[:2]}")
    return text


def _tail(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return " / ".join(lines[-3:]) or "no output"


def errors(text):
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]
