"""Runs a bench deck on a behavioural stand-in for its cell and reads the printed figures."""

import os
import re
import subprocess
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# what a DC bench prints only when both thresholds were measured
THRESHOLD_FIGURES = ("vdls_h_mv", "vdls_l_mv", "window_mv", "vdls_h_margin_mv", "nm_low_mv", "nm_high_mv")


def config():
    return tomllib.loads((ROOT / "signoff" / "dls.toml").read_text())


def options():
    return config()["spice"]["options"]


def bound(row, key):
    """A spec row's limit in signoff/dls.toml."""
    return next(spec[key] for spec in config()["spec"] if spec["name"] == row)


def run(deck, stand_in, vdd=0.4):
    """Figures that the deck prints, with the stand-in in place of the cell and no models."""
    body = (ROOT / "benches" / deck).read_text().split("\n", 1)[1]
    text = "\n".join([f"{deck} on a stand-in", f".param vdd={vdd}", f".option {options()}", stand_in, body])
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "run.sp"
        path.write_text(text)
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                                timeout=600, env={**os.environ, "OMP_NUM_THREADS": "1"})
    figures = {}
    for line in result.stdout.splitlines():
        found = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line.strip())
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures


class WorstThresholds:
    """A test mixin: figures of a two-input stand-in with one wide and one narrow input."""

    def check_thresholds(self, figures):
        # highest vdls_h, lowest vdls_l, narrowest window of one input, not of the pair
        self.assertAlmostEqual(figures["vdls_h_mv"], 280.0, delta=2.0)
        self.assertAlmostEqual(figures["vdls_l_mv"], 80.0, delta=2.0)
        self.assertAlmostEqual(figures["window_mv"], 80.0, delta=4.0)
        self.assertAlmostEqual(figures["vdls_h_margin_mv"], 120.0, delta=2.0)
        self.assertAlmostEqual(figures["nm_low_mv"], 80.0, delta=3.0)
        self.assertAlmostEqual(figures["nm_high_mv"], 120.0, delta=3.0)
