# ============================================================================
# treebench.py   gate filters of the tree bench against the sizer
# ============================================================================
"""Post step of benches/tree.sp, which signoff runs in the corner's folder."""

import os
import re
import sys
from pathlib import Path

from . import design as design_file
from . import tree
from .weighting import SizerError

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "nanobias.toml"

# gate line, series device, filter capacitor
LINES = (("p", "tpr", "cp"), ("n", "tnr", "cn"))


class BenchError(Exception):
    pass


def sizer_taus(design, process, temp_c, vdd, cap, folder):
    """Each filter's time constant as the sizer reckons it, s: the series
    units times one unit's resistance at the corner, times the MIM
    capacitance at the cap corner."""
    if cap not in tree.CAP_CORNERS:
        raise BenchError(f"cap corner '{cap}' is not one of {sorted(tree.CAP_CORNERS)}")
    cell = design.cells["ibias_tree"]
    resistance = tree.series_resistance(design.units, process, temp_c, vdd, folder)
    return {kind: cell.devices[device].stack * resistance[kind] * cell.caps[capacitor].area
            * tree.MIM_DENSITY * tree.CAP_CORNERS[cap]
            for kind, device, capacitor in LINES}


def bench_taus(log):
    """tau_p_us and tau_n_us of the bench's log, s; each printed exactly once
    as a positive number."""
    taus = {}
    for kind, _, _ in LINES:
        found = re.findall(rf"^tau_{kind}_us = (.*?)\s*$", log, re.M)
        if len(found) != 1:
            raise BenchError(f"the bench printed tau_{kind}_us {len(found)} times, not once")
        try:
            value = float(found[0])
        except ValueError:
            raise BenchError(f"unreadable tau_{kind}_us '{found[0]}'") from None
        if not value > 0:
            raise BenchError(f"tau_{kind}_us of {value} is not a positive time")
        taus[kind] = value * 1e-6
    return taus


def figures(bench, sizer):
    """Lines that print each filter's two time constants and their ratio."""
    lines = []
    for kind, _, _ in LINES:
        lines.append(f"tau_{kind}_sizer_us = {sizer[kind] * 1e6:.6g}")
        lines.append(f"tau_ratio_{kind} = {bench[kind] / sizer[kind]:.6g}")
    return lines


def main(environ=os.environ, design_path=DESIGN):
    try:
        names = ("SIGNOFF_DIR", "SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_CAP")
        missing = [name for name in names if not environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set")
        folder = Path(environ["SIGNOFF_DIR"])
        try:
            log = (folder / "run.log").read_text()
            temp_c, vdd = float(environ["SIGNOFF_TEMP"]), float(environ["SIGNOFF_VDD"])
        except (OSError, ValueError) as error:
            raise BenchError(str(error)) from None
        bench = bench_taus(log)
        design = design_file.load(design_path)
        sizer = sizer_taus(design, environ["SIGNOFF_PROCESS"], temp_c, vdd, environ["SIGNOFF_CAP"],
                           folder / "sizer_tau")
    except (BenchError, SizerError, design_file.DesignError) as error:
        print(f"treebench: {error}", file=sys.stderr)
        return 1
    print("\n".join(figures(bench, sizer)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
