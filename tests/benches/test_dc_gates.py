"""Runs benches/dc_nand2_1.sp and dc_nor2_1.sp on behavioural stand-ins with unequal inputs."""

import unittest

from standin import THRESHOLD_FIGURES, WorstThresholds, run as run_deck

# Each input switches at its own high threshold while Y is high and its own low threshold
# while Y is low, so every input has a window. Conductances and supply currents are per
# device and per state.
THRESHOLDS = """
.param half = {vdd/2}
.func on_a(a, y) {a > (y > half ? %(a_high)s : %(a_low)s)}
.func on_b(b, y) {b > (y > half ? %(b_high)s : %(b_low)s)}
"""

NAND2 = THRESHOLDS + """
.subckt dls_nand2_1 A B VGND VNB VPB VPWR Y
bup_a VPWR Y I = on_a(v(A), v(Y)) ? 0 : %(up_a)s*v(VPWR,Y)
bup_b VPWR Y I = on_b(v(B), v(Y)) ? 0 : %(up_b)s*v(VPWR,Y)
bdown Y VGND I = on_a(v(A), v(Y)) && on_b(v(B), v(Y)) ? %(down)s*v(Y,VGND) : 0
bleak VPWR VGND I = on_a(v(A), v(Y)) ? (on_b(v(B), v(Y)) ? %(i11)s : %(i10)s) : (on_b(v(B), v(Y)) ? %(i01)s : %(i00)s)
cy Y VGND 1f
.ends
"""

NOR2 = THRESHOLDS + """
.subckt dls_nor2_1 A B VGND VNB VPB VPWR Y
bup VPWR Y I = on_a(v(A), v(Y)) || on_b(v(B), v(Y)) ? 0 : %(up)s*v(VPWR,Y)
bdown_a Y VGND I = on_a(v(A), v(Y)) ? %(down_a)s*v(Y,VGND) : 0
bdown_b Y VGND I = on_b(v(B), v(Y)) ? %(down_b)s*v(Y,VGND) : 0
bleak VPWR VGND I = on_a(v(A), v(Y)) ? (on_b(v(B), v(Y)) ? %(i11)s : %(i10)s) : (on_b(v(B), v(Y)) ? %(i01)s : %(i00)s)
cy Y VGND 1f
.ends
"""

# thresholds in volts at VDD = 0.4 V: A has a 200 mV window, B an 80 mV one
WIDE = {"high": 0.28, "low": 0.08}
NARROW = {"high": 0.24, "low": 0.16}
LEAK = {"i00": 1e-15, "i01": 1e-15, "i10": 1e-15, "i11": 1e-15}


def stand_in(template, a, b, **values):
    thresholds = {"a_high": a["high"], "a_low": a["low"], "b_high": b["high"], "b_low": b["low"]}
    return template % {**LEAK, **thresholds, **values}


def nand2(a=WIDE, b=NARROW, up_a=1e-14, up_b=1e-14, down=1e-14, **leak):
    return run_deck("dc_nand2_1.sp", stand_in(NAND2, a, b, up_a=up_a, up_b=up_b, down=down, **leak))


def nor2(a=WIDE, b=NARROW, up=1e-14, down_a=1e-14, down_b=1e-14, **leak):
    return run_deck("dc_nor2_1.sp", stand_in(NOR2, a, b, up=up, down_a=down_a, down_b=down_b, **leak))


class WorstInput(WorstThresholds, unittest.TestCase):
    def test_nand2_thresholds_in_either_order(self):
        self.check_thresholds(nand2(a=WIDE, b=NARROW))
        self.check_thresholds(nand2(a=NARROW, b=WIDE))

    def test_nor2_thresholds_in_either_order(self):
        self.check_thresholds(nor2(a=WIDE, b=NARROW))
        self.check_thresholds(nor2(a=NARROW, b=WIDE))

    def test_nand2_ion_is_the_weakest_path(self):
        # 1e-14 S across VDD/2 = 0.2 V is 2 fA
        self.assertAlmostEqual(nand2(up_a=1e-14, up_b=3e-14, down=5e-14)["ion_fa"], 2.0, places=2)
        self.assertAlmostEqual(nand2(up_a=3e-14, up_b=1e-14, down=5e-14)["ion_fa"], 2.0, places=2)
        self.assertAlmostEqual(nand2(up_a=3e-14, up_b=5e-14, down=1e-14)["ion_fa"], 2.0, places=2)

    def test_nor2_ion_is_the_weakest_path(self):
        self.assertAlmostEqual(nor2(up=5e-14, down_a=1e-14, down_b=3e-14)["ion_fa"], 2.0, places=2)
        self.assertAlmostEqual(nor2(up=5e-14, down_a=3e-14, down_b=1e-14)["ion_fa"], 2.0, places=2)
        self.assertAlmostEqual(nor2(up=1e-14, down_a=3e-14, down_b=5e-14)["ion_fa"], 2.0, places=2)

    def test_ioff_is_the_largest_state_wherever_it_lies(self):
        for state in LEAK:
            leak = {**LEAK, state: 7e-15}
            self.assertAlmostEqual(nand2(**leak)["ioff_fa"], 7.0, places=2, msg=f"nand2 {state}")
            self.assertAlmostEqual(nor2(**leak)["ioff_fa"], 7.0, places=2, msg=f"nor2 {state}")


class FailedMeasures(unittest.TestCase):
    def test_an_input_that_never_switches_prints_no_threshold(self):
        # B's high threshold above VDD, so Y never falls on the B sweep
        figures = nand2(b={"high": 0.5, "low": 0.16})
        for name in THRESHOLD_FIGURES:
            self.assertNotIn(name, figures)
        self.assertAlmostEqual(figures["vol_pct"], 100.0, delta=0.5)

    def test_a_missing_pull_up_prints_no_threshold(self):
        figures = nor2(up=0)
        for name in THRESHOLD_FIGURES:
            self.assertNotIn(name, figures)
        self.assertAlmostEqual(figures["voh_pct"], 0.0, delta=0.5)
        self.assertAlmostEqual(figures["ion_fa"], 0.0, places=3)

if __name__ == "__main__":
    unittest.main()
