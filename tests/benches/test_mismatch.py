"""Runs benches/mismatch.py on behavioural stand-ins, and its judging and reading alone."""

import contextlib
import io
import math
import os
import sys
import tempfile
import unittest
from pathlib import Path

from standin import ROOT, options

sys.path.insert(0, str(ROOT / "benches"))
import mismatch  # noqa: E402

LIBERTY = ROOT / "tests" / "cases" / "mismatch" / "middle_rise_1s.lib"

# Stand-ins switch through a logistic 5 mV wide, since hard switching stalls the transient.
# The inverter pulls towards the new rail with one conductance a direction, less a sink while
# Y lies in a band with A low. Without the sink its least drive along the rising sweep is up
# times 20% of VDD, at 80% of VDD, and along the falling one down times 20% of VDD.
SMOOTH = ".func low(x, supply) {{1/(1 + exp((x - supply/2)/5m))}}\n"

INVERTER = SMOOTH + """
.subckt dls_inv_1 A VGND VNB VPB VPWR Y
bup VPWR Y I = low(v(A), v(VPWR))*({up}*v(VPWR,Y) - {sink}*(1 - low(v(Y), 2*{band_low}))*low(v(Y), 2*{band_high}))
bdown Y VGND I = (1 - low(v(A), v(VPWR)))*{down}*v(Y)
cy Y VGND 1f
.ends
"""

NAND2 = SMOOTH + """
.subckt dls_nand2_1 A B VGND VNB VPB VPWR Y
bup_a VPWR Y I = low(v(A), v(VPWR))*{up_a}*v(VPWR,Y)
bup_b VPWR Y I = low(v(B), v(VPWR))*{up_b}*v(VPWR,Y)
bdown Y VGND I = (1 - low(v(A), v(VPWR)))*(1 - low(v(B), v(VPWR)))*{down}*v(Y)
cy Y VGND 1f
.ends
"""

# two cross-coupled NAND2 halves with a conductance for each path
LATCH = SMOOTH + """
.subckt dls_srlatch_1 SET_B RESET_B VGND VNB VPB VPWR Q Q_N
bup_s VPWR Q I = low(v(SET_B), v(VPWR))*{up_s}*v(VPWR,Q)
bup_qn VPWR Q I = low(v(Q_N), v(VPWR))*{up_s}*v(VPWR,Q)
bdown_q Q VGND I = (1 - low(v(SET_B), v(VPWR)))*(1 - low(v(Q_N), v(VPWR)))*{down_q}*v(Q)
bup_r VPWR Q_N I = low(v(RESET_B), v(VPWR))*{up_r}*v(VPWR,Q_N)
bup_q VPWR Q_N I = low(v(Q), v(VPWR))*{up_r}*v(VPWR,Q_N)
bdown_qn Q_N VGND I = (1 - low(v(RESET_B), v(VPWR)))*(1 - low(v(Q), v(VPWR)))*{down_qn}*v(Q_N)
cq Q VGND 1f
cqn Q_N VGND 1f
.ends
"""

# least drive of a sweep that ends at 80% of the way to a 0.4 V rail, per siemens, in fA
PER_SIEMENS_FA = 0.2 * 0.4 * 1e15


def least_banded_drive(up, sink, band_low, band_high, vdd=0.4):
    """The stand-in's least rising drive in fA, on a 0.1 mV grid up to 80% of VDD."""
    def on(x):
        return 1 / (1 + math.exp(-x / 5e-3))
    levels = [step * 1e-4 for step in range(int(0.8 * vdd / 1e-4) + 1)]
    return min(1e15 * (up * (vdd - y) - sink * on(y - band_low) * on(band_high - y)) for y in levels)


def inverter(up=1e-14, down=3e-14, sink=0.0, band_low=0.02, band_high=0.06):
    return INVERTER.format(up=up, down=down, sink=sink, band_low=band_low, band_high=band_high)


def run(cell, netlist, load=None, liberty=LIBERTY, header=None, environment=None):
    """Exit status, printed figures and error output of one run in a scratch folder."""
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        header_path = folder / "header.spice"
        header_path.write_text(header if header is not None else f".option {options()}\n.param vdd=0.4\n")
        netlist_path = folder / "cells.spice"
        netlist_path.write_text(netlist)
        load_path = folder / "load.spice"
        load_path.write_text(load if load is not None else inverter())
        settings = {"SIGNOFF_HEADER": str(header_path), "SIGNOFF_NETLIST": str(netlist_path),
                    "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt_025C_0v40", **(environment or {})}
        saved = dict(os.environ)
        os.environ.update({name: value for name, value in settings.items() if value is not None})
        for name, value in settings.items():
            if value is None:
                os.environ.pop(name, None)
        output, errors = io.StringIO(), io.StringIO()
        try:
            with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
                status = mismatch.main([cell, "--load", str(load_path), "--liberty", str(liberty)])
        finally:
            os.environ.clear()
            os.environ.update(saved)
    figures = {}
    for line in output.getvalue().splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, errors.getvalue()


class Drive(unittest.TestCase):
    def test_an_inverter_with_no_band_drives_by_its_weaker_direction_in_either_order(self):
        for up, down in ((1e-14, 3e-14), (3e-14, 1e-14)):
            status, figures, errors = run("dls_inv_1", inverter(up=up, down=down))
            self.assertEqual(status, 0, errors)
            self.assertAlmostEqual(figures["a_drive_fa"], 1e-14 * PER_SIEMENS_FA, delta=0.02)
            self.assertEqual(figures["a_fails"], 0)

    def test_an_inverter_with_a_stuck_band_fails(self):
        # the sink's 8 fA outweighs about 3.6 fA of pull-up inside the band
        status, figures, errors = run("dls_inv_1", inverter(sink=8e-15))
        self.assertEqual(status, 0, errors)
        self.assertAlmostEqual(figures["a_drive_fa"], least_banded_drive(1e-14, 8e-15, 0.02, 0.06), delta=0.05)
        self.assertEqual(figures["a_fails"], 1)

    def test_each_nand2_input_is_its_own_case(self):
        status, figures, errors = run("dls_nand2_1", NAND2.format(up_a=1e-14, up_b=0.0, down=3e-14))
        self.assertEqual(status, 0, errors)
        self.assertAlmostEqual(figures["a_drive_fa"], 1e-14 * PER_SIEMENS_FA, delta=0.02)
        self.assertEqual(figures["a_fails"], 0)
        self.assertEqual(figures["b_fails"], 1)

    def test_latch_inputs_drive_by_their_weaker_path_in_either_order(self):
        cases = (({"up_s": 1e-14, "down_qn": 3e-14}, 1e-14), ({"up_s": 3e-14, "down_qn": 2e-14}, 2e-14))
        for paths, weaker in cases:
            values = {"up_r": 5e-14, "down_q": 5e-14, **paths}
            status, figures, errors = run("dls_srlatch_1", LATCH.format(**values))
            self.assertEqual(status, 0, errors)
            self.assertAlmostEqual(figures["set_b_drive_fa"], weaker * PER_SIEMENS_FA, delta=0.02)
            self.assertAlmostEqual(figures["reset_b_drive_fa"], 5e-14 * PER_SIEMENS_FA, delta=0.05)
            self.assertEqual(figures["set_b_fails"], 0)
            self.assertEqual(figures["reset_b_fails"], 0)

    def test_a_latch_that_cannot_set_fails_set_b_alone(self):
        status, figures, errors = run("dls_srlatch_1", LATCH.format(up_s=0.0, down_qn=3e-14, up_r=3e-14,
                                                                     down_q=3e-14))
        self.assertEqual(status, 0, errors)
        self.assertEqual(figures["set_b_fails"], 1)
        self.assertEqual(figures["reset_b_fails"], 0)


class Judge(unittest.TestCase):
    GATE = {"volts": 0.4, "rise_fa": 1.0, "fall_fa": 2.0, "high": 0.39, "low": 0.01}

    def test_drive_just_either_side_of_zero(self):
        self.assertEqual(mismatch.judge_gate({**self.GATE, "rise_fa": 1e-6}), (1e-6, 0))
        self.assertEqual(mismatch.judge_gate({**self.GATE, "rise_fa": -1e-6}), (-1e-6, 1))
        self.assertEqual(mismatch.judge_gate({**self.GATE, "fall_fa": -1e-6}), (-1e-6, 1))

    def test_gate_drive_is_the_weaker_direction_in_either_order(self):
        self.assertEqual(mismatch.judge_gate({**self.GATE, "rise_fa": 1.0, "fall_fa": 2.0})[0], 1.0)
        self.assertEqual(mismatch.judge_gate({**self.GATE, "rise_fa": 2.0, "fall_fa": 1.0})[0], 1.0)

    def test_levels_just_either_side_of_half(self):
        self.assertEqual(mismatch.judge_gate({**self.GATE, "high": 0.2001})[1], 0)
        self.assertEqual(mismatch.judge_gate({**self.GATE, "high": 0.1999})[1], 1)
        self.assertEqual(mismatch.judge_gate({**self.GATE, "low": 0.1999})[1], 0)
        self.assertEqual(mismatch.judge_gate({**self.GATE, "low": 0.2001})[1], 1)

    LATCH = {"volts": 0.4, "set_b_rise_fa": 1.0, "set_b_fall_fa": 2.0, "reset_b_rise_fa": 3.0,
             "reset_b_fall_fa": 4.0, "set_q": 0.39, "set_q_n": 0.01, "reset_q": 0.01, "reset_q_n": 0.39}

    def test_latch_drive_is_each_input_weaker_direction_in_either_order(self):
        judged = mismatch.judge_latch({**self.LATCH, "set_b_rise_fa": 2.0, "set_b_fall_fa": 1.0,
                                       "reset_b_rise_fa": 3.0, "reset_b_fall_fa": 4.0})
        self.assertEqual(judged, {"set_b": (1.0, 0), "reset_b": (3.0, 0)})
        judged = mismatch.judge_latch({**self.LATCH, "set_b_rise_fa": 1.0, "set_b_fall_fa": 2.0,
                                       "reset_b_rise_fa": 4.0, "reset_b_fall_fa": 3.0})
        self.assertEqual(judged, {"set_b": (1.0, 0), "reset_b": (3.0, 0)})

    def test_each_latch_level_just_past_half_fails_its_input(self):
        for name, level, failed in (("set_q", 0.1999, "set_b"), ("set_q_n", 0.2001, "set_b"),
                                    ("reset_q", 0.2001, "reset_b"), ("reset_q_n", 0.1999, "reset_b")):
            judged = mismatch.judge_latch({**self.LATCH, name: level})
            self.assertEqual(judged[failed][1], 1, name)
            other = "reset_b" if failed == "set_b" else "set_b"
            self.assertEqual(judged[other][1], 0, name)


class Inputs(unittest.TestCase):
    def test_time_unit_is_the_middle_rise_entry(self):
        self.assertAlmostEqual(mismatch.time_unit(LIBERTY.read_text()), 1.0)

    def test_a_garbled_or_incomplete_liberty_is_refused(self):
        text = LIBERTY.read_text()
        broken = {
            "another time unit": text.replace("time_unit : 1ns;", "time_unit : 1ps;"),
            "no cell": text.replace("cell (dls_inv_1)", "cell (dls_buf_1)"),
            "no rise table": text.replace("cell_rise", "cell_fall_again"),
            "a row short": text.replace('"910000000.0, 920000000.0, 1000000000.0, 940000000.0, 950000000.0"',
                                        '"910000000.0, 920000000.0, 1000000000.0, 940000000.0"'),
            "a word": text.replace("1000000000.0", "one second"),
            "a negative delay": text.replace("1000000000.0", "-1000000000.0"),
            "truncated": text[: text.index("index_2")],
        }
        for what, garbled in broken.items():
            with self.assertRaises(mismatch.BenchError, msg=what):
                mismatch.time_unit(garbled)

    def test_printed_figures_must_all_be_numbers(self):
        self.assertEqual(mismatch.read_printed("rise_fa = 1.5\nfall_fa = -2e-1\n", ["rise_fa", "fall_fa"]),
                         {"rise_fa": 1.5, "fall_fa": -0.2})
        for text in ("rise_fa = 1.5\n", "rise_fa = 1.5\nfall_fa = nan\n", "rise_fa = 1.5\nfall_fa = x\n"):
            with self.assertRaises(mismatch.BenchError, msg=text):
                mismatch.read_printed(text, ["rise_fa", "fall_fa"])

    def test_a_missing_setting_or_file_fails_the_run(self):
        cases = {
            "no header setting": {"environment": {"SIGNOFF_HEADER": None}},
            "no header file": {"environment": {"SIGNOFF_HEADER": "/nonexistent/header.spice"}},
            "no netlist file": {"environment": {"SIGNOFF_NETLIST": "/nonexistent/cells.spice"}},
            "no Liberty": {"liberty": Path("/nonexistent/dls.lib")},
        }
        for what, arguments in cases.items():
            status, figures, errors = run("dls_inv_1", inverter(), **arguments)
            self.assertEqual(status, 1, what)
            self.assertEqual(figures, {}, what)
            self.assertIn("mismatch:", errors, what)

    def test_a_netlist_without_the_cell_or_an_unknown_cell_fails(self):
        self.assertEqual(run("dls_nand2_1", inverter())[0], 1)
        self.assertEqual(run("dls_xor2_1", inverter())[0], 1)

    def test_a_simulation_error_fails_the_run(self):
        status, figures, errors = run("dls_inv_1", inverter() + "xbroken a b nosuchcell\n")
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})

    def test_a_missing_simulator_fails_the_run(self):
        status, figures, errors = run("dls_inv_1", inverter(), environment={"PATH": "/nonexistent"})
        self.assertEqual(status, 1)
        self.assertIn("ngspice", errors)


if __name__ == "__main__":
    unittest.main()
