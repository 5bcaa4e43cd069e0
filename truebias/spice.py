# ============================================================================
# spice.py   one batch ngspice run in its own folder
# ============================================================================
# The device sweeps, the noise decks and the one-point decks of bench-char
# all run here. Each caller passes the exception class it raises, so that a
# failure names the caller's stage.

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import design as design_file


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def copy_spiceinit(folder, error):
    """Copy the kit's .spiceinit beside a deck, or raise error."""
    source = pdk_root() / design_file.KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise error(f"no ngspice set-up file at {source}")
    shutil.copyfile(source, Path(folder) / ".spiceinit")


def run(deck_name, folder, deck_file, timeout_s, error):
    """Run one deck in batch with one thread, write DECK.log beside it.

    Returns the finished process and its log (stdout, then stderr). A missing
    ngspice or a run past timeout_s raises error naming the deck.
    """
    if shutil.which("ngspice") is None:
        raise error(f"{deck_name}: ngspice is not on PATH")
    env = dict(os.environ, PDK_ROOT=str(pdk_root()), PDK=design_file.KIT,
               OMP_NUM_THREADS="1", HOME=str(folder))
    try:
        result = subprocess.run(["ngspice", "-b", deck_file], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise error(f"{deck_name}: ngspice did not finish within {timeout_s} s") from None
    log = result.stdout + result.stderr
    (Path(folder) / f"{Path(deck_file).stem}.log").write_text(log)
    return result, log


def read_table(path, grid, columns, error):
    """A wrdata table of finite numbers whose first column runs exactly over
    grid, or error naming the table."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError):
        raise error(f"{path}: no sweep table") from None
    if data.shape != (len(grid), columns) or not np.allclose(data[:, 0], grid):
        raise error(f"{path}: expected {len(grid)} rows of {columns} numbers on the sweep")

    # Refuse nan and inf here. The sizer would otherwise drop such a
    # candidate as out of its working state, and the failed run would go unseen.
    broken = np.flatnonzero(~np.isfinite(data).all(axis=1))
    if broken.size:
        raise error(f"{path}: row {broken[0] + 1} of the sweep holds nan or inf")
    return data
