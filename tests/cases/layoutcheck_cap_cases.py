# ============================================================================
# layoutcheck_cap_cases.py   GDS cases with a capacitor block
# ============================================================================

import importlib.util
from pathlib import Path

_spec = importlib.util.spec_from_file_location("layoutcheck_cases",
                                               Path(__file__).with_name("layoutcheck_cases.py"))
base = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(base)

OUTLINE = (10.0, -10.0, 30.0, 10.0)   # the block beside the 10 um ring at 0, 0


class CapCase(base.Case):
    """A case whose report also lists capacitor blocks."""

    def __init__(self):
        super().__init__()
        self.caps = {}

    def cap(self, name, x1, y1, x2, y2):
        """A Metal5 plate 1 um inside the block's outline."""
        self.box("Metal5", x1 + 1.0, y1 + 1.0, x2 - 1.0, y2 - 1.0)
        self.caps[name] = {"type": "cap", "device": "cap_cmim", "outline_um": [x1, y1, x2, y2]}

    def report(self):
        return dict(super().report(), caps=self.caps)


def beside(kind="nmos", ring=True, unit_in_block=False):
    """A ringed array at 0, 0 and a capacitor block to its right; the ring
    can be left out and a unit put into the block."""
    case = CapCase()
    case.device(kind, 0.0, 0.0)
    if ring:
        case.ring("p+", 0.0, 0.0, base.SIZE, base.SIZE)
    case.array("core", kind, 0.0, 0.0)
    case.cap("filter", *OUTLINE)
    if unit_in_block:
        case.device("nmos", 20.0, 0.0)
    return case
