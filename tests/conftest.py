# ============================================================================
# conftest.py   shared helpers of the truebias tests
# ============================================================================

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"



def bench_ratios(bench):
    """K2/K1 that a bench deck assumes for each cell."""
    text = (ROOT / "benches" / bench).read_text()
    return {cell: float(value) for cell, value in re.findall(r"^let ratio_(\w) = (\S+)$", text, re.M)}


# nominal stand-in figures, near the sized cells, with the benches' K2/K1
RATIOS = bench_ratios("bmult_temp.sp")
NOMINAL = {
    "a_i0": 30e-9, "a_tc": 2e-3, "a_line": 0.0, "a_n": 1.4, "a_n_tc": 0.0, "a_ratio": RATIOS["a"],
    "a_g5": 1.0, "a_g5_tc": 0.0,
    "b_i0": 20e-9, "b_tc": 4e-3, "b_line": 0.0, "b_n": 1.4, "b_n_tc": 0.0, "b_ratio": RATIOS["b"],
    "b_g5": 1.0, "b_g5_tc": 0.0,
}


@dataclass
class BenchRun:
    figures: dict
    log: str
    status: int

    @property
    def clean(self):
        """ngspice exited with 0 and reported no error and no failed measure."""
        return self.status == 0 and not re.search(r"error|failed", self.log, re.I)

    def passed(self, measure):
        """The run ended normally, and the named measure printed its value."""
        return self.status == 0 and re.search(rf"^{measure}\s+=\s+\S+\s*$", self.log, re.M)

    def refused(self, measure):
        """The run ended normally, and the named measure failed."""
        return self.status == 0 and re.search(rf"^\s*meas dc {measure} .* failed!$", self.log, re.M)


def printed(run, name):
    """Every value a run printed under name, in order, None where the line is empty."""
    found = re.findall(rf"^{name} = (.*?)\s*$", run.log, re.M)
    return [float(value) if value else None for value in found]


def run_bench(tmp_path, bench, vdd=3.3, cells=("standin_bmult_a", "standin_bmult_b"), deck_text=None,
              **overrides):
    """Run a bench deck of benches/, or the text given, on the stand-in cells."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    params = dict(NOMINAL, **overrides)
    text = (deck_text or (ROOT / "benches" / bench).read_text()).splitlines()
    lines = [text[0], f".param vdd={vdd}"]
    lines += [f".param {name}={value!r}" for name, value in params.items()]
    lines += [f".include {CASES / cell}.spice" for cell in cells]
    lines += text[1:]
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(lines) + "\n")
    env = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(tmp_path))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=env,
                            capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)\s*$", log, re.M)}
    return BenchRun(figures, log, result.returncode)
