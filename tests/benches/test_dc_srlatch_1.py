"""Runs benches/dc_srlatch_1.sp on a behavioural stand-in for the latch."""

import tomllib
import unittest

from standin import ROOT, THRESHOLD_FIGURES, WorstThresholds, run as run_deck

# Two cross-coupled NAND2 halves. Each input switches at its own high threshold while its
# output is high and at its own low threshold while it is low, the feedback inputs too.
# The halves' feedback thresholds differ by 20 mV, because with equal ones both outputs
# rise together from zero and chatter, and the half that switches first decides the
# power-up state. Pull-ups drive towards a share of VPWR and pull-downs towards a share of
# it too, so that the output levels can be set. Conductances are per path and the supply
# current per state (held_high and held_low with both inputs high).
STAND_IN = """
.param half = {vdd/2}
.func on_set(x, y) {x > (y > half ? %(s_high)s : %(s_low)s)}
.func on_reset(x, y) {x > (y > half ? %(r_high)s : %(r_low)s)}
.func on_qn_at_q(x, y) {x > (y > half ? %(fb_q_high)s : %(fb_q_low)s)}
.func on_q_at_qn(x, y) {x > (y > half ? %(fb_qn_high)s : %(fb_qn_low)s)}
.subckt dls_srlatch_1 SET_B RESET_B VGND VNB VPB VPWR Q Q_N
bup_s VPWR Q I = on_set(v(SET_B), v(Q)) ? 0 : %(up_s)s*(%(high)s*v(VPWR) - v(Q))
bup_qn VPWR Q I = on_qn_at_q(v(Q_N), v(Q)) ? 0 : %(up_qn)s*(%(high)s*v(VPWR) - v(Q))
bdown_q Q VGND I = on_set(v(SET_B), v(Q)) && on_qn_at_q(v(Q_N), v(Q)) ? %(down_q)s*(v(Q) - %(low)s*v(VPWR)) : 0
bup_r VPWR Q_N I = on_reset(v(RESET_B), v(Q_N)) ? 0 : %(up_r)s*(%(high)s*v(VPWR) - v(Q_N))
bup_q VPWR Q_N I = on_q_at_qn(v(Q), v(Q_N)) ? 0 : %(up_q)s*(%(high)s*v(VPWR) - v(Q_N))
bdown_qn Q_N VGND I = on_reset(v(RESET_B), v(Q_N)) && on_q_at_qn(v(Q), v(Q_N)) ? %(down_qn)s*(v(Q_N) - %(low)s*v(VPWR)) : 0
bleak VPWR VGND I = on_set(v(SET_B), v(Q)) ? (on_reset(v(RESET_B), v(Q_N)) ? (v(Q) > v(Q_N) ? %(held_high)s : %(held_low)s) : %(reset)s) : (on_reset(v(RESET_B), v(Q_N)) ? %(set)s : %(both_low)s)
cq Q VGND 1f
cqn Q_N VGND 1f
.ends
"""

# thresholds in volts at VDD = 0.4 V: a 200 mV window and an 80 mV one
WIDE = {"high": 0.28, "low": 0.08}
NARROW = {"high": 0.24, "low": 0.16}
PATHS = ("up_s", "up_qn", "down_q", "up_r", "up_q", "down_qn")
STATES = ("set", "reset", "both_low", "held_high", "held_low")

# the Q half switches first, so the latch powers up reset, as the cell does
EARLY = {"high": 0.22, "low": 0.14}
LATE = {"high": 0.24, "low": 0.16}
DEFAULTS = {**{path: 1e-14 for path in PATHS}, **{state: 1e-15 for state in STATES}, "high": 1.0, "low": 0.0}


def run(set_b=WIDE, reset_b=NARROW, feedback_q=EARLY, feedback_qn=LATE, **values):
    settings = {**DEFAULTS, "s_high": set_b["high"], "s_low": set_b["low"],
                "r_high": reset_b["high"], "r_low": reset_b["low"],
                "fb_q_high": feedback_q["high"], "fb_q_low": feedback_q["low"],
                "fb_qn_high": feedback_qn["high"], "fb_qn_low": feedback_qn["low"], **values}
    return run_deck("dc_srlatch_1.sp", STAND_IN % settings)


def limit(row):
    limits = tomllib.loads((ROOT / "signoff" / "dls.limits.toml").read_text())
    spec = next(spec for spec in limits["spec"] if spec["name"] == row)
    return spec.get("min", spec.get("max"))


class WorstInput(WorstThresholds, unittest.TestCase):
    def test_thresholds_in_either_order(self):
        self.check_thresholds(run(set_b=WIDE, reset_b=NARROW))
        self.check_thresholds(run(set_b=NARROW, reset_b=WIDE))

    def test_ion_is_the_weakest_path_wherever_it_lies(self):
        # 1e-14 S across VDD/2 = 0.2 V is 2 fA, every other path three times that
        for path in PATHS:
            with self.subTest(path=path):
                figures = run(**{**{other: 3e-14 for other in PATHS}, path: 1e-14})
                self.assertAlmostEqual(figures["ion_fa"], 2.0, places=2)

    def test_ioff_is_the_largest_state_wherever_it_lies(self):
        for state in STATES:
            with self.subTest(state=state):
                self.assertAlmostEqual(run(**{state: 7e-15})["ioff_fa"], 7.0, places=2)


class PowerUp(unittest.TestCase):
    def test_the_half_that_switches_first_decides_the_state_in_either_order(self):
        reset = run(feedback_q=EARLY, feedback_qn=LATE)
        self.assertAlmostEqual(reset["powerup_split_pct"], 100.0, delta=0.5)
        self.assertAlmostEqual(reset["powerup_q_pct"], 0.0, delta=0.5)
        set_state = run(feedback_q=LATE, feedback_qn=EARLY)
        self.assertAlmostEqual(set_state["powerup_split_pct"], 100.0, delta=0.5)
        self.assertAlmostEqual(set_state["powerup_q_pct"], 100.0, delta=0.5)


class Limits(unittest.TestCase):
    def test_thresholds_just_past_their_limits(self):
        # vdls_l 2 mV under its limit, the window 2 mV narrower than its own
        low = limit("srlatch_1_vdls_l")/1e3 - 0.002
        figures = run(set_b={"high": low + limit("srlatch_1_window")/1e3 - 0.002, "low": low})
        self.assertLess(figures["vdls_l_mv"], limit("srlatch_1_vdls_l"))
        self.assertLess(figures["window_mv"], limit("srlatch_1_window"))
        # the high threshold 2 mV too close to VDD
        high = 0.4 - limit("srlatch_1_vdls_h_margin")/1e3 + 0.002
        figures = run(reset_b={"high": high, "low": 0.16})
        self.assertLess(figures["vdls_h_margin_mv"], limit("srlatch_1_vdls_h_margin"))
        self.assertGreater(run()["vdls_h_margin_mv"], limit("srlatch_1_vdls_h_margin"))

    def test_noise_margins_just_past_their_limits(self):
        # VOL 2 mV short of the margin under the 80 mV low threshold, VOH likewise over 280 mV
        figures = run(low=(0.08 - limit("srlatch_1_nm_low")/1e3 + 0.002)/0.4,
                      high=(0.28 + limit("srlatch_1_nm_high")/1e3 - 0.002)/0.4)
        self.assertLess(figures["nm_low_mv"], limit("srlatch_1_nm_low"))
        self.assertLess(figures["nm_high_mv"], limit("srlatch_1_nm_high"))
        figures = run(low=(0.08 - limit("srlatch_1_nm_low")/1e3 - 0.002)/0.4,
                      high=(0.28 + limit("srlatch_1_nm_high")/1e3 + 0.002)/0.4)
        self.assertGreater(figures["nm_low_mv"], limit("srlatch_1_nm_low"))
        self.assertGreater(figures["nm_high_mv"], limit("srlatch_1_nm_high"))

    def test_currents_just_past_their_limits(self):
        # every path but one ten times the ON limit, and that one 0.5 fA under it
        strong = {path: 10*limit("srlatch_1_ion_tt")*1e-15/0.2 for path in PATHS}
        figures = run(**{**strong, "down_qn": (limit("srlatch_1_ion_tt") - 0.5)*1e-15/0.2},
                      held_low=(limit("srlatch_1_ioff") + 0.5)*1e-15)
        self.assertGreater(figures["ioff_fa"], limit("srlatch_1_ioff"))
        self.assertLess(figures["ion_fa"], limit("srlatch_1_ion_tt"))

    def test_a_power_up_split_just_under_its_limit(self):
        # Q_N powers up high to the pull-ups' share while Q goes to the rail
        figures = run(high=limit("srlatch_1_powerup")/100 - 0.005)
        self.assertLess(figures["powerup_split_pct"], limit("srlatch_1_powerup"))
        self.assertAlmostEqual(figures["powerup_q_pct"], 0.0, delta=0.5)


class FailedMeasures(unittest.TestCase):
    def test_an_output_that_never_falls_prints_no_threshold(self):
        figures = run(down_q=0)
        for name in THRESHOLD_FIGURES:
            self.assertNotIn(name, figures)
        self.assertAlmostEqual(figures["vol_pct"], 100.0, delta=0.5)
        self.assertAlmostEqual(figures["ion_fa"], 0.0, places=3)

    def test_an_input_that_never_switches_prints_no_threshold(self):
        # RESET_B's high threshold above VDD, so Q_N never falls on its sweep
        figures = run(reset_b={"high": 0.5, "low": 0.16})
        for name in THRESHOLD_FIGURES:
            self.assertNotIn(name, figures)

    def test_a_latch_that_never_resolves_fails_the_power_up_row(self):
        # no pull-down on either side: both outputs power up high
        figures = run(down_q=0, down_qn=0)
        self.assertLess(figures["powerup_split_pct"], limit("srlatch_1_powerup"))


if __name__ == "__main__":
    unittest.main()
