"""Tests of the Liberty reader that the hand checks use."""

import tempfile
import unittest
from pathlib import Path

import liberty_tables as liberty

SMALL = """/* a cut-down library */
library (small) {
	nom_voltage : 0.4;
	capacitive_load_unit (1.0, ff);
	cell (dls_inv_1) {
		leakage_power () {
			when : "!A";
			value : 0.00103858;
		}
		leakage_power () {
			when : "A";
			value : 0.000992176;
		}
		pin (A) {
			capacitance : 1.46786;
			direction : input;
		}
		pin (Y) {
			timing () {
				related_pin : A;
				cell_rise (dls_delay) {
					index_1 ("1.0, 2.0, 3.0");
					index_2 ("1.41, 31.0");
					values ("10.0, 20.0", \\
						"11.0, 21.0", \\
						"12.0, 22.0");
				}
			}
		}
	}
}
"""


def timing(text):
    library = liberty.parse(text)
    pin = liberty.child(liberty.cell(library, "dls_inv_1"), "pin", "Y")
    return liberty.child(pin, "timing", related_pin="A")


class Reading(unittest.TestCase):
    def test_a_whole_library_reads(self):
        library = liberty.parse(SMALL)
        self.assertEqual(liberty.attribute(library, "nom_voltage"), 0.4)
        cell = liberty.cell(library, "dls_inv_1")
        self.assertEqual(liberty.leakage_states(cell), {"!A": 0.00103858, "A": 0.000992176})
        self.assertEqual(liberty.attribute(liberty.child(cell, "pin", "A"), "capacitance"), 1.46786)
        table = liberty.table(timing(SMALL), "cell_rise")
        self.assertEqual(table.index_1, [1.0, 2.0, 3.0])
        self.assertEqual(table.index_2, [1.41, 31.0])
        self.assertEqual(table.values[2], [12.0, 22.0])

    def test_a_missing_file_raises(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(liberty.LibertyError, "missing"):
                liberty.load(Path(folder) / "none.lib")

    def test_a_missing_cell_raises(self):
        with self.assertRaisesRegex(liberty.LibertyError, "0 cell"):
            liberty.cell(liberty.parse(SMALL), "dls_nand2_1")

    def test_a_missing_table_raises(self):
        with self.assertRaisesRegex(liberty.LibertyError, "0 cell_fall"):
            liberty.table(timing(SMALL), "cell_fall")

    def test_a_missing_row_raises(self):
        text = SMALL.replace(', \\\n\t\t\t\t\t\t"12.0, 22.0"', "")
        self.assertNotEqual(text, SMALL)
        with self.assertRaisesRegex(liberty.LibertyError, "2 rows"):
            liberty.table(timing(text), "cell_rise")

    def test_a_short_row_raises(self):
        text = SMALL.replace('"11.0, 21.0"', '"11.0"')
        with self.assertRaisesRegex(liberty.LibertyError, "not 3 of 2"):
            liberty.table(timing(text), "cell_rise")

    def test_a_garbled_value_raises(self):
        text = SMALL.replace('"11.0, 21.0"', '"11.0, 2l.0"')
        with self.assertRaisesRegex(liberty.LibertyError, "'2l.0' is not a number"):
            liberty.table(timing(text), "cell_rise")

    def test_a_garbled_attribute_raises(self):
        text = SMALL.replace("capacitance : 1.46786", "capacitance : 1.4.6786")
        pin = liberty.child(liberty.cell(liberty.parse(text), "dls_inv_1"), "pin", "A")
        with self.assertRaisesRegex(liberty.LibertyError, "not a number"):
            liberty.attribute(pin, "capacitance")

    def test_an_unclosed_group_raises(self):
        with self.assertRaisesRegex(liberty.LibertyError, "not closed"):
            liberty.parse(SMALL.rstrip().removesuffix("}"))


if __name__ == "__main__":
    unittest.main()
