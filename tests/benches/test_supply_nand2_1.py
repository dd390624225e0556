"""Runs benches/supply_nand2_1.sp on behavioural stand-ins for dls_inv_1 and dls_nand2_1."""

import unittest

from standin import bound, run as run_deck

VDD = 1.0

# The inverter settles to 1% or 99% of VPWR within a second. The NAND2 pulls Y towards its
# level for the input state; with stuck set, Y stays low after B falls with A high, as a
# gate whose rising edge has no drive does. The drive copy reads the current into Y, so
# `pull` may replace the NAND2's current with any expression of v(Y) and v(VPWR) where A is
# at VPWR and B at VGND, which only that copy's ideal inputs reach: the drivers stop at 1%
# and 99%.
INVERTER = """
.subckt dls_inv_1 A VGND VNB VPB VPWR Y
bout Y VGND I = 1e-14*(v(Y,VGND) - v(VPWR,VGND)*(v(A,VGND) > v(VPWR,VGND)/2 ? 0.01 : 0.99))
cy Y VGND 1f
.ends
"""

NAND2 = """
.func target(a, b, y, supply) {a > supply/2 && b > supply/2 ? %(low)s : (%(stuck)s && a > supply/2 && y < supply/2 ? %(low)s : %(high)s)}
.subckt dls_nand2_1 A B VGND VNB VPB VPWR Y
bout Y VGND I = v(A,VGND) > 0.995*v(VPWR,VGND) && v(B,VGND) < 0.005*v(VPWR,VGND) ? %(pull)s : %(usual)s
cy Y VGND 1f
.ends
"""

PULL = "1e-14*(v(Y,VGND) - v(VPWR,VGND)*target(v(A,VGND), v(B,VGND), v(Y,VGND), v(VPWR,VGND)))"

# Y is high in ten of the thirteen states of each copy, and low in three
HIGH_STATES = 10
LOW_STATES = 3


def run(low=0.01, high=0.99, stuck=0, pull=PULL, cells=None):
    nand2 = NAND2 % {"low": low, "high": high, "stuck": stuck, "pull": pull, "usual": PULL}
    return run_deck("supply_nand2_1.sp", cells if cells is not None else INVERTER + nand2, VDD)


class States(unittest.TestCase):
    def test_a_gate_that_follows_its_inputs(self):
        figures = run()
        self.assertEqual(figures["wrong_states"], 0)
        self.assertAlmostEqual(figures["b_fall_fast_pct"], 99.0, delta=0.1)
        self.assertAlmostEqual(figures["b_fall_slow_pct"], 99.0, delta=0.1)

    def test_y_held_low_after_b_falls_with_a_high(self):
        # the eleventh state is the only one entered from 11 with A high; from 00 and 01 Y is
        # already high
        figures = run(stuck=1)
        self.assertEqual(figures["fast_wrong"], 1)
        self.assertEqual(figures["slow_wrong"], 1)
        self.assertEqual(figures["wrong_states"], 2)
        self.assertAlmostEqual(figures["b_fall_fast_pct"], 1.0, delta=0.1)

    def test_a_high_level_just_past_its_bound(self):
        self.assertEqual(run(high=0.895)["wrong_states"], 2*HIGH_STATES)
        self.assertEqual(run(high=0.905)["wrong_states"], 0)

    def test_a_low_level_just_past_its_bound(self):
        self.assertEqual(run(low=0.105)["wrong_states"], 2*LOW_STATES)
        self.assertEqual(run(low=0.095)["wrong_states"], 0)

    def test_no_nand2_in_the_netlist_prints_no_figure(self):
        figures = run(cells=INVERTER)
        self.assertNotIn("wrong_states", figures)
        self.assertNotIn("drive_fa", figures)


class Drive(unittest.TestCase):
    # current into Y of 0.5 fA at 0 V, changing by 1 fA over the ramp's 20% of VDD
    def test_least_drive_where_it_falls_as_y_rises(self):
        figures = run(pull="-(0.5e-15 - 5e-15*v(Y,VGND)/v(VPWR,VGND))")
        self.assertAlmostEqual(figures["drive_fa"], -0.5, delta=0.01)

    def test_least_drive_where_it_rises_with_y(self):
        figures = run(pull="-(0.5e-15 + 5e-15*v(Y,VGND)/v(VPWR,VGND))")
        self.assertAlmostEqual(figures["drive_fa"], 0.5, delta=0.01)

    def test_a_drive_just_past_its_bound(self):
        limit = bound("nand2_1_supply_drive", "min")
        below = run(pull=f"-{(limit - 0.002)*1e-15}")["drive_fa"]
        self.assertAlmostEqual(below, limit - 0.002, delta=0.0005)
        self.assertLess(below, limit)
        self.assertGreaterEqual(run(pull=f"-{(limit + 0.002)*1e-15}")["drive_fa"], limit)

    def test_drive_of_a_gate_that_pulls_y_down(self):
        # a current out of Y reads as a negative drive
        self.assertAlmostEqual(run(pull="1e-15")["drive_fa"], -1.0, delta=0.01)


if __name__ == "__main__":
    unittest.main()
