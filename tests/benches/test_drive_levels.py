"""Runs benches/drive_levels.sp on behavioural stand-ins for the four cells."""

import unittest

from standin import bound, run as run_deck

# Each stand-in pulls Y to a share of VPWR chosen by its input state. An input counts as
# high above its rise threshold while Y is high and above its fall threshold while Y is
# low, so every input has a window. The latch's halves pull Q and Q_N to the share of
# their own value, and their feedback thresholds differ, so that the two outputs never
# rise from zero in step and chatter.
STAND_INS = """
.func above(x, y, supply, rise, fall) {x > supply*(y > supply/2 ? rise : fall)}

.subckt dls_inv_1 A VGND VNB VPB VPWR Y
bout Y VGND I = 1e-14*(v(Y,VGND) - v(VPWR,VGND)*(above(v(A,VGND), v(Y,VGND), v(VPWR,VGND), %(inv_rise)s, %(inv_fall)s) ? %(inv_1)s : %(inv_0)s))
cy Y VGND 1f
.ends

.subckt dls_nand2_1 A B VGND VNB VPB VPWR Y
bout Y VGND I = 1e-14*(v(Y,VGND) - v(VPWR,VGND)*(above(v(A,VGND), v(Y,VGND), v(VPWR,VGND), %(nand2_a_rise)s, %(nand2_a_fall)s) ? (above(v(B,VGND), v(Y,VGND), v(VPWR,VGND), %(nand2_b_rise)s, %(nand2_b_fall)s) ? %(nand2_11)s : %(nand2_10)s) : (above(v(B,VGND), v(Y,VGND), v(VPWR,VGND), %(nand2_b_rise)s, %(nand2_b_fall)s) ? %(nand2_01)s : %(nand2_00)s)))
cy Y VGND 1f
.ends

.subckt dls_nor2_1 A B VGND VNB VPB VPWR Y
bout Y VGND I = 1e-14*(v(Y,VGND) - v(VPWR,VGND)*(above(v(A,VGND), v(Y,VGND), v(VPWR,VGND), %(nor2_a_rise)s, %(nor2_a_fall)s) ? (above(v(B,VGND), v(Y,VGND), v(VPWR,VGND), %(nor2_b_rise)s, %(nor2_b_fall)s) ? %(nor2_11)s : %(nor2_10)s) : (above(v(B,VGND), v(Y,VGND), v(VPWR,VGND), %(nor2_b_rise)s, %(nor2_b_fall)s) ? %(nor2_01)s : %(nor2_00)s)))
cy Y VGND 1f
.ends

.subckt dls_srlatch_1 SET_B RESET_B VGND VNB VPB VPWR Q Q_N
bq Q VGND I = 1e-14*(v(Q,VGND) - v(VPWR,VGND)*(above(v(SET_B,VGND), v(Q,VGND), v(VPWR,VGND), %(srlatch_s_rise)s, %(srlatch_s_fall)s) && above(v(Q_N,VGND), v(Q,VGND), v(VPWR,VGND), 0.55, 0.35) ? %(srlatch_q_0)s : %(srlatch_q_1)s))
bqn Q_N VGND I = 1e-14*(v(Q_N,VGND) - v(VPWR,VGND)*(above(v(RESET_B,VGND), v(Q_N,VGND), v(VPWR,VGND), %(srlatch_r_rise)s, %(srlatch_r_fall)s) && above(v(Q,VGND), v(Q_N,VGND), v(VPWR,VGND), 0.65, 0.45) ? %(srlatch_qn_0)s : %(srlatch_qn_1)s))
cq Q VGND 1f
cqn Q_N VGND 1f
.ends
"""

VDD = 0.4

# output level of each cell and input state, as a share of VDD
# (the latch's by output and value)
LOWS = ("inv_1", "nand2_11", "nor2_01", "nor2_10", "nor2_11", "srlatch_q_0", "srlatch_qn_0")
HIGHS = ("inv_0", "nand2_00", "nand2_01", "nand2_10", "nor2_00", "srlatch_q_1", "srlatch_qn_1")
INPUTS = ("inv", "nand2_a", "nand2_b", "nor2_a", "nor2_b", "srlatch_s", "srlatch_r")

# the states that the switched and held instances settle in
SWITCHED_LOWS = ("inv_1", "nand2_11", "nor2_10", "nor2_01", "srlatch_q_0", "srlatch_qn_0")
SWITCHED_HIGHS = ("inv_0", "nand2_01", "nand2_10", "nor2_00", "srlatch_q_1", "srlatch_qn_1")


def run(**values):
    settings = {**{state: 0.01 for state in LOWS}, **{state: 0.99 for state in HIGHS}}
    for name in INPUTS:
        settings[f"{name}_rise"] = 0.6
        settings[f"{name}_fall"] = 0.4
    settings.update(values)
    return run_deck("drive_levels.sp", STAND_INS % settings, VDD)


def cell(state):
    return state.rsplit("_", 1)[0]


class WorstLevels(unittest.TestCase):
    def test_worst_levels_come_from_whichever_cell_has_them(self):
        # every low state against every high state of another cell, so each pair of cells
        # is tried in both orders
        for low_state in LOWS:
            for high_state in HIGHS:
                if cell(low_state) == cell(high_state):
                    continue
                with self.subTest(low=low_state, high=high_state):
                    figures = run(**{low_state: 0.05, high_state: 0.95})
                    self.assertAlmostEqual(figures["worst_vol_pct"], 5.0, delta=0.05)
                    self.assertAlmostEqual(figures["worst_voh_pct"], 95.0, delta=0.05)
                    low = 5.0 if low_state in SWITCHED_LOWS else 1.0
                    high = 95.0 if high_state in SWITCHED_HIGHS else 99.0
                    self.assertAlmostEqual(figures["low_pct"], low, delta=0.05)
                    self.assertAlmostEqual(figures["high_pct"], high, delta=0.05)

    def test_swing_is_that_of_the_narrowest_cell_and_input(self):
        # nand2 swings 97 - 3 = 94% on input A alone, while the worst levels lie in other cells
        figures = run(nand2_11=0.03, nand2_01=0.97, inv_1=0.04, nor2_00=0.96)
        self.assertAlmostEqual(figures["worst_swing_pct"], 94.0, delta=0.05)
        self.assertAlmostEqual(figures["low_pct"], 4.0, delta=0.05)
        self.assertAlmostEqual(figures["high_pct"], 96.0, delta=0.05)


class Switching(unittest.TestCase):
    def test_a_static_input_that_misses_the_worst_high_shows_the_failure(self):
        # nand2's B needs 96% of VDD while the inverter's high sits at 95%, so neither
        # nand2 instance falls, although B would switch from a rail
        figures = run(inv_0=0.95, nand2_b_rise=0.96)
        self.assertGreater(figures["low_nand2_a"], 0.9*VDD, "B static, A switched")
        self.assertGreater(figures["low_pct"], 90.0)
        self.assertLess(figures["worst_swing_pct"], 10.0)

    def test_a_static_input_that_misses_the_worst_low_shows_the_failure(self):
        # nor2's B lets go only below 3% of VDD while nand2's low sits at 5%, so once A has
        # pulled Y low, B at the worst low holds it there
        figures = run(nand2_11=0.05, nor2_b_fall=0.03)
        self.assertLess(figures["after_nor2_a"], 0.1*VDD, "B static, A switched")
        self.assertLess(figures["high_pct"], 10.0)
        self.assertLess(figures["worst_swing_pct"], 10.0)

    def test_an_output_that_is_low_before_the_first_edge_has_not_fallen(self):
        # the inverter comes up low and rises only once its input has risen
        figures = run(inv_0="(time < t_rise + 1 ? 0.01 : 0.99)")
        self.assertAlmostEqual(figures["after_inv"], 0.99*VDD, delta=0.001)
        self.assertAlmostEqual(figures["high_pct"], 1.0, delta=0.05)
        self.assertLess(figures["worst_swing_pct"], 10.0)

    def test_a_latch_input_that_misses_the_worst_high_shows_the_failure(self):
        # RESET_B needs 96% of VDD while the inverter's high sits at 95%: Q_N never falls
        # on its own sweep, and a set latch is reset while both inputs sit at the worst high
        figures = run(inv_0=0.95, srlatch_r_rise=0.96)
        self.assertGreater(figures["low_srlatch_r"], 0.9*VDD, "RESET_B switched, SET_B at the worst low")
        self.assertLess(figures["high_set_held"], 0.1*VDD, "set, then both inputs at the worst high")
        self.assertGreater(figures["low_pct"], 90.0)
        self.assertLess(figures["high_pct"], 10.0)


class Bounds(unittest.TestCase):
    def test_a_low_just_past_its_bound(self):
        limit = bound("drive_levels_low", "max")
        figures = run(nand2_11=(limit + 0.5)/100)
        self.assertAlmostEqual(figures["low_pct"], limit + 0.5, delta=0.05)
        self.assertGreater(figures["low_pct"], limit)
        self.assertLessEqual(run(nand2_11=(limit - 0.5)/100)["low_pct"], limit)

    def test_a_latch_low_just_past_its_bound(self):
        limit = bound("drive_levels_low", "max")
        figures = run(srlatch_qn_0=(limit + 0.5)/100)
        self.assertAlmostEqual(figures["low_pct"], limit + 0.5, delta=0.05)
        self.assertLessEqual(run(srlatch_qn_0=(limit - 0.5)/100)["low_pct"], limit)

    def test_a_latch_high_just_past_its_bound(self):
        limit = bound("drive_levels_high", "min")
        figures = run(srlatch_q_1=(limit - 0.5)/100)
        self.assertAlmostEqual(figures["high_pct"], limit - 0.5, delta=0.05)
        self.assertGreaterEqual(run(srlatch_q_1=(limit + 0.5)/100)["high_pct"], limit)

    def test_a_high_just_past_its_bound(self):
        limit = bound("drive_levels_high", "min")
        figures = run(nor2_00=(limit - 0.5)/100)
        self.assertAlmostEqual(figures["high_pct"], limit - 0.5, delta=0.05)
        self.assertLess(figures["high_pct"], limit)
        self.assertGreaterEqual(run(nor2_00=(limit + 0.5)/100)["high_pct"], limit)


if __name__ == "__main__":
    unittest.main()
