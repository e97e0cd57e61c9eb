# -----------------------------------------------------------------------------
# kit.py    Kit paths and ngspice in batch mode
# -----------------------------------------------------------------------------

import os
import re
import subprocess
from functools import lru_cache
from pathlib import Path

from .views.functions import FunctionError, truth_table
from .views.liberty_read import read

KIT = "ihp-sg13g2"

FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|aborted|interrupted|no convergence|timestep too small|"
                     r"singular matrix|unknown model|unable to|could not|cannot|can't|not found|no such|"
                     r"is not a valid|undefined", re.IGNORECASE)


class KitError(Exception):
    pass


# -----------------------------------------------------------------------------
# Paths
# -----------------------------------------------------------------------------

def kit_root(error=KitError):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise error(f"PDK_ROOT is not set, so the {KIT} models cannot be found")
    return Path(root) / KIT


def model_library(error=KitError):
    path = kit_root(error) / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not path.is_file():
        raise error(f"{path} does not exist")
    return path


def ngspice_init_dir(error=KitError):
    path = kit_root(error) / "libs.tech" / "ngspice"
    if not (path / ".spiceinit").is_file():
        raise error(f"{path / '.spiceinit'} does not exist")
    return path


def kit_cells_dir(error=KitError):
    path = kit_root(error) / "libs.ref" / "sg13g2_stdcell"
    if not path.is_dir():
        raise error(f"{path} does not exist")
    return path


def kit_lef(error=KitError):
    return kit_cells_dir(error) / "lef" / "sg13g2_stdcell.lef"


def kit_liberty(corner, error=KitError):
    return kit_cells_dir(error) / "lib" / f"sg13g2_stdcell_{corner}.lib"


# -----------------------------------------------------------------------------
# Kit cell functions
# -----------------------------------------------------------------------------

@lru_cache(maxsize=None)
def _library(path):
    return read(path, KitError)


def kit_pins(name, error=KitError, liberty=None):
    """Inputs in Liberty order and {output: function} of a kit cell, from the kit's typical Liberty."""
    path = Path(liberty) if liberty else kit_liberty("typ_1p20V_25C", error)
    try:
        library = _library(path)
    except KitError as reason:
        raise error(str(reason)) from None
    cell = next((group for group in library.children("cell") if group.args == (name,)), None)
    if cell is None:
        raise error(f"{path}: no cell ({name})")

    inputs, functions = [], {}
    for pin in cell.children("pin"):
        direction = pin.attribute("direction")
        if direction is None:
            raise error(f"{path}:{pin.line}: pin {pin.args[0]} of {name} has no direction")
        if direction.value.strip('"') == "input":
            inputs.append(pin.args[0])
        elif direction.value.strip('"') == "output":
            function = pin.attribute("function")
            if function is None:
                raise error(f"{path}:{pin.line}: output {pin.args[0]} of {name} has no function")
            functions[pin.args[0]] = (function.value.strip('"'), function.line)
    if not functions:
        raise error(f"{path}: {name} has no output")
    for text, line in functions.values():
        try:
            truth_table(text, inputs)
        except FunctionError as reason:
            raise error(f"{path}:{line}: function of {name}: {reason}") from None
    return tuple(inputs), {output: text for output, (text, _) in functions.items()}


# -----------------------------------------------------------------------------
# ngspice
# -----------------------------------------------------------------------------

def run_ngspice(path, ngspice="ngspice", timeout=600, error=KitError):
    """ngspice in batch mode in the deck's own folder, with the kit's start-up file and one thread."""
    path = Path(path)

    # The kit's .spiceinit finds its models through $PDK_ROOT/$PDK, and the machine's default PDK is
    # another kit. OMP_WAIT_POLICY=passive stops the idle thread of each run from spinning.
    environment = dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="passive", PDK=KIT,
                       SPICE_USERINIT_DIR=str(ngspice_init_dir(error)))
    try:
        done = subprocess.run([ngspice, "-b", path.name], cwd=path.parent, env=environment,
                              capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise error(f"{path}: ngspice cannot be started ({ngspice} not found)") from None
    except subprocess.TimeoutExpired:
        raise error(f"{path}: ngspice did not finish within {timeout} s") from None

    # Output and messages are kept apart, so a note on stderr never splits a printed value.
    (path.parent / "ngspice.log").write_text(done.stdout)
    (path.parent / "ngspice.err").write_text(done.stderr)
    if done.returncode:
        raise error(f"{path}: ngspice exit code {done.returncode}; see {path.parent / 'ngspice.err'}")
    return done.stdout, done.stderr


def failures(stdout, stderr):
    return [line.strip() for line in (stdout + "\n" + stderr).splitlines() if FAILURE.search(line)]
