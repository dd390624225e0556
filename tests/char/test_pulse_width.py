"""Second simulation of dls_srlatch_1's min_pulse_width_low on SET_B at tt, against dlschar."""

import functools
import itertools
import math
import sys
import tempfile
import unittest
from dataclasses import dataclass
from pathlib import Path

import liberty_tables as liberty

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

from decks import MeasureError, corner_header, named_corner, read_figures, run_deck  # noqa: E402

CELL = "dls_srlatch_1"
CORNER = "tt_025C_0v40"
PIN = "SET_B"
LIBERTY = ROOT / "lib" / f"dls_{CORNER}.lib"
THRESHOLDS = ROOT / "build" / "dlschar" / CORNER / CELL / "pulse_width.csv"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
RUNS = ROOT / "build" / "hand_checks" / "pulse_width"
HEADER = "input,slew,load,threshold"

# full ramp over 20-80% slew
RAMP_PER_SLEW = 1 / 0.6

# At tt the reset state settles within 1.2 s of the start, and a pulse of 1.5 s at 31.5 fF
# leaves both outputs settled 1 s after it ends. The window is long, so that a pulse just
# over the threshold has time to leave the balance point. At the worst point a hold of 4 s
# or a window of 40 s gave the same threshold.
HOLD = 2.0
WINDOW = 20.0

# A 50th of the pulse would do as the maximum step, and we take a tenth of that. At the
# worst point a 50th put the threshold 0.3% lower, and a 5000th gave the same as a 500th.
STEPS_PER_PULSE = 500

# flipped: Q above 90% and Q_N below 10% of VDD at the end
HIGH = 0.9
LOW = 0.1

# bisection around dlschar's threshold
BRACKET = (0.5, 2.0)
TOLERANCE = 0.005
MAX_STEPS = 12

# Liberty against our threshold
LIBERTY_FACTOR = 1.2
LIBERTY_BOUND = 0.03
SHORTER = 0.7

# CSV points against the Liberty's axes, which carry three digits
AXIS_BOUND = 0.005


@dataclass(frozen=True)
class Point:
    slew: float
    load: float
    threshold: float


@functools.cache
def corner():
    return named_corner(CORNER)


@functools.cache
def model_lines():
    return corner_header(CORNER)


def read_thresholds(path, pin):
    """dlschar's lines for one input, in s, F and s."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing; dlschar writes it in make characterise")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != HEADER:
        raise MeasureError(f"{path}: the first line is not {HEADER}")
    points = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != 4:
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, not 4")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds a field that is not a number") from None
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise MeasureError(f"{path}: line {number} holds a value that is not a positive number")
        if fields[0] == pin:
            points.append(Point(*values))
    if not points:
        raise MeasureError(f"{path} has no {pin} line")
    return points


def worst(points):
    return max(points, key=lambda point: point.threshold)


def close(value, wanted):
    return abs(value / wanted - 1) <= AXIS_BOUND


def check_points(points, slews, loads):
    """The points must be the four corners of the Liberty's slew and load axes, in ns and fF."""
    wanted = [(slew * 1e-9, load * 1e-15) for slew in (slews[0], slews[-1]) for load in (loads[0], loads[-1])]
    if len(points) != len(wanted):
        raise MeasureError(f"{len(points)} {PIN} lines, not {len(wanted)}")
    for slew, load in wanted:
        if not any(close(point.slew, slew) and close(point.load, load) for point in points):
            raise MeasureError(f"no {PIN} line at slew {slew:.4g} s and load {load:.4g} F")


def liberty_figures(path):
    """SET_B's min_pulse_width_low in s, and the slew and load axes of its arc to Q in ns and fF."""
    library = liberty.load(path)
    if library.attributes.get("time_unit") != "1ns":
        raise liberty.LibertyError(f"{path}: time_unit is {library.attributes.get('time_unit')}, not 1ns")
    unit = library.attributes.get("capacitive_load_unit", [])
    if len(unit) != 2 or liberty.number(unit[0], "capacitive_load_unit") != 1.0 or unit[1].lower() != "ff":
        raise liberty.LibertyError(f"{path}: capacitive_load_unit is {unit}, not 1 ff")
    cell = liberty.cell(library, CELL)
    width = liberty.attribute(liberty.child(cell, "pin", PIN), "min_pulse_width_low")
    arc = liberty.child(liberty.child(cell, "pin", "Q"), "timing", related_pin=PIN)
    table = liberty.table(arc, "cell_rise")
    return width * 1e-9, table.index_1, table.index_2


def pulse_points(start, width, ramp, vdd):
    """Corners of a low pulse whose fall begins at start, with its 50% points width apart."""
    if width > ramp:
        return [(0.0, vdd), (start, vdd), (start + ramp, 0.0), (start + width, 0.0), (start + width + ramp, vdd)]

    # the two ramps meet above 0 V
    bottom = (start + (width + ramp) / 2, vdd * (ramp - width) / (2 * ramp))
    return [(0.0, vdd), (start, vdd), bottom, (start + width + ramp, vdd)]


def flipped(q, q_n, vdd):
    return q > HIGH * vdd and q_n < LOW * vdd


def read_ends(text, where):
    try:
        figures = read_figures(text)
    except ValueError:
        raise MeasureError(f"{where}: ngspice printed a figure that is not a number") from None
    ends = []
    for name in ("q_end", "q_n_end"):
        if name not in figures:
            raise MeasureError(f"{where}: ngspice printed no {name}")
        if not math.isfinite(figures[name]):
            raise MeasureError(f"{where}: {name} is {figures[name]}")
        ends.append(figures[name])
    return tuple(ends)


def simulate(name, slew, load, width):
    """Q and Q_N at the end of one run, in its own folder."""
    if not NETLIST.is_file():
        raise MeasureError(f"{NETLIST} is missing; run make extract first")
    vdd = corner()["vdd"]
    ramp = RAMP_PER_SLEW * slew
    points = pulse_points(ramp + HOLD, width, ramp, vdd)
    end = points[-1][0] + WINDOW
    source = " ".join(f"{time:.12g} {level:.12g}" for time, level in points)
    lines = [model_lines(), f".include {NETLIST.resolve()}",
             f".param ramp={ramp:.12g} load={load:.12g} t_end={end:.12g} max_step={width / STEPS_PER_PULSE:.12g}",
             f"vset_b set_b 0 pwl({source})"]
    folder = RUNS / name
    return read_ends(run_deck("pulse_srlatch_1.sp", lines, folder), folder / "run.log")


def flips(name, slew, load, width):
    return flipped(*simulate(name, slew, load, width), corner()["vdd"])


def bisect(flip, low, high, tolerance=TOLERANCE, steps=MAX_STEPS):
    """The least width that flips, by halving [low, high] until it spans tolerance of low."""
    if not 0 < low < high:
        raise MeasureError(f"{low:.4g} to {high:.4g} s is not a bracket")
    if flip(low):
        raise MeasureError(f"a pulse of {low:.4g} s, the low end, already flips the latch")
    if not flip(high):
        raise MeasureError(f"a pulse of {high:.4g} s, the high end, does not flip the latch")

    for _ in range(steps):
        if high - low <= tolerance * low:
            break
        middle = (low + high) / 2
        if flip(middle):
            high = middle
        else:
            low = middle
    if high - low > tolerance * low:
        raise MeasureError(f"{steps} halvings left {low:.6g} to {high:.6g} s")
    return high


def point_flips(prefix, slew, load):
    """flips at one point, each run in a numbered folder"""
    runs = itertools.count(1)
    return lambda width: flips(f"{prefix}_{next(runs):02d}", slew, load, width)


class PulseWidth(unittest.TestCase):
    def test_set_b_against_the_liberty(self):
        width, slews, loads = liberty_figures(LIBERTY)
        points = read_thresholds(THRESHOLDS, PIN)
        check_points(points, slews, loads)
        point = worst(points)

        low, high = (factor * point.threshold for factor in BRACKET)
        threshold = bisect(point_flips("set_b", point.slew, point.load), low, high)
        ratio = width / (LIBERTY_FACTOR * threshold)
        print(f"\n{PIN} at slew {point.slew:.4g} s, load {point.load:.4g} F: threshold {threshold:.6g} s "
              f"(dlschar {point.threshold:.6g} s), min_pulse_width_low {width:.6g} s, "
              f"ratio to {LIBERTY_FACTOR} T {ratio:.4f}")

        with self.subTest("Liberty against our threshold"):
            self.assertLessEqual(abs(ratio - 1), LIBERTY_BOUND,
                                 f"min_pulse_width_low {width:.6g} s is {ratio:.4f} times {LIBERTY_FACTOR} T")
        with self.subTest("a pulse of the Liberty width"):
            self.assertTrue(flips("set_b_liberty", point.slew, point.load, width),
                            f"a pulse of {width:.6g} s does not flip the latch")
        with self.subTest(f"a pulse of {SHORTER} times it"):
            self.assertFalse(flips("set_b_shorter", point.slew, point.load, SHORTER * width),
                             f"a pulse of {SHORTER * width:.6g} s flips the latch")


SMALL = """library (small) {
	time_unit : 1ns;
	capacitive_load_unit (1.0, ff);
	cell (dls_srlatch_1) {
		pin (SET_B) {
			direction : input;
%s
		}
		pin (Q) {
			timing () {
				related_pin : SET_B;
				timing_type : preset;
				cell_rise (dls_delay) {
					index_1 ("2540000.0, 681000000.0");
					index_2 ("1.45, 31.5");
					values ("1.0, 2.0", \\
						"3.0, 4.0");
				}
			}
		}
	}
}
"""

CSV = """input,slew,load,threshold
SET_B,0.00254,1.45e-15,0.3
SET_B,0.00254,3.15e-14,1.2
SET_B,0.681,1.45e-15,1.1
SET_B,0.681,3.15e-14,1.7
RESET_B,0.00254,1.45e-15,0.3
"""


class Parts(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def written(self, name, text):
        path = self.folder / name
        path.write_text(text)
        return path

    def test_the_worst_line_in_either_order(self):
        short, long = Point(0.00254, 1.45e-15, 0.3), Point(0.681, 3.15e-14, 1.7)
        self.assertEqual(worst([short, long]), long)
        self.assertEqual(worst([long, short]), long)

    def test_flip_just_past_each_limit(self):
        vdd, step = 0.4, 1e-6
        high, low = HIGH * vdd, LOW * vdd
        self.assertTrue(flipped(high + step, low - step, vdd))
        self.assertFalse(flipped(high - step, low - step, vdd))
        self.assertFalse(flipped(high + step, low + step, vdd))

    def test_lines_of_one_input_are_read(self):
        points = read_thresholds(self.written("pulse_width.csv", CSV), PIN)
        self.assertEqual(len(points), 4)
        self.assertEqual(worst(points), Point(0.681, 3.15e-14, 1.7))

    def test_a_missing_csv_fails(self):
        with self.assertRaises(MeasureError):
            read_thresholds(self.folder / "pulse_width.csv", PIN)

    def test_a_garbled_csv_fails(self):
        garbled = {
            "a word for a number": CSV.replace("3.15e-14,1.7", "3.15e-14,fast"),
            "three fields": CSV.replace("0.681,3.15e-14,1.7", "0.681,1.7"),
            "a negative threshold": CSV.replace("1.7", "-1.7"),
            "no header": CSV.split("\n", 1)[1],
            "no SET_B line": "\n".join(line for line in CSV.splitlines() if not line.startswith("SET_B")),
        }
        for case, text in garbled.items():
            with self.subTest(case), self.assertRaises(MeasureError):
                read_thresholds(self.written("pulse_width.csv", text), PIN)

    def test_points_must_be_the_axis_corners(self):
        slews, loads = [2540000.0, 681000000.0], [1.45, 31.5]
        check_points(read_thresholds(self.written("pulse_width.csv", CSV), PIN), slews, loads)
        moved = CSV.replace("SET_B,0.681,1.45e-15", "SET_B,0.223,1.45e-15")
        with self.assertRaises(MeasureError):
            check_points(read_thresholds(self.written("pulse_width.csv", moved), PIN), slews, loads)
        with self.assertRaises(MeasureError):
            check_points(read_thresholds(self.written("pulse_width.csv", CSV), PIN)[:3], slews, loads)

    def test_the_liberty_value_and_axes_are_read(self):
        width, slews, loads = liberty_figures(self.written("small.lib", SMALL % "\t\t\tmin_pulse_width_low : 2040.5;"))
        self.assertAlmostEqual(width, 2.0405e-6)
        self.assertEqual((slews, loads), ([2540000.0, 681000000.0], [1.45, 31.5]))

    def test_a_liberty_without_min_pulse_width_low_fails(self):
        with self.assertRaises(liberty.LibertyError):
            liberty_figures(self.written("small.lib", SMALL % ""))

    def test_a_liberty_in_other_units_fails(self):
        text = (SMALL % "\t\t\tmin_pulse_width_low : 2040.5;").replace("1ns", "1ps")
        with self.assertRaises(liberty.LibertyError):
            liberty_figures(self.written("small.lib", text))

    def test_a_missing_or_garbled_output_fails(self):
        outputs = {
            "nothing": "",
            "no q_n_end": "q_end = 3.97e-01\n",
            "a garbled figure": "q_end = 3.97e-01\nq_n_end = 2.7e-04.1\n",
            "an infinite figure": "q_end = 3.97e-01\nq_n_end = 1e999\n",
        }
        for case, text in outputs.items():
            with self.subTest(case), self.assertRaises(MeasureError):
                read_ends(text, "run.log")
        self.assertEqual(read_ends("q_end = 3.97e-01\nq_n_end = 2.7e-04\n", "run.log"), (0.397, 2.7e-4))

    def test_a_bracket_that_does_not_bracket_fails(self):
        def flip(width):
            return width >= 1.0

        for low, high, reason in ((1.5, 3.0, "low end"), (0.2, 0.8, "high end"), (0.0, 2.0, "not a bracket")):
            with self.subTest(low=low, high=high), self.assertRaisesRegex(MeasureError, reason):
                bisect(flip, low, high)

    def test_bisection_to_tolerance_within_its_count(self):
        def flip(width):
            return width >= 1.234

        found = bisect(flip, 0.617, 2.468)
        self.assertGreaterEqual(found, 1.234)
        self.assertLessEqual(found, 1.234 * (1 + TOLERANCE))
        with self.assertRaises(MeasureError):
            bisect(flip, 0.617, 2.468, steps=3)

    def test_pulse_edges_cross_half_width_apart(self):
        vdd = 0.4

        def crossings(points):
            found = []
            for (time, level), (next_time, next_level) in zip(points, points[1:]):
                if (level - vdd / 2) * (next_level - vdd / 2) < 0:
                    found.append(time + (vdd / 2 - level) * (next_time - time) / (next_level - level))
            return found

        for width, ramp in ((1.7, 0.004), (0.3, 1.135), (1.135, 1.135)):
            with self.subTest(width=width, ramp=ramp):
                points = pulse_points(3.0, width, ramp, vdd)
                fall, rise = crossings(points)
                self.assertAlmostEqual(rise - fall, width)
                self.assertAlmostEqual(min(level for _, level in points), max(0.0, vdd * (ramp - width) / (2 * ramp)))
                times = [time for time, _ in points]
                self.assertEqual(times, sorted(set(times)))


if __name__ == "__main__":
    unittest.main()
