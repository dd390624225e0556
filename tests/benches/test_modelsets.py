"""Tests of benches/decks.py and benches/modelsets.py: model files, renaming, misses and pending rows."""

import os
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import decks  # noqa: E402
import modelsets  # noqa: E402
from standin import options  # noqa: E402
from test_dc_gates import NAND2, NARROW, WIDE, stand_in  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CORNER = {"name": "ss_025C_0v36", "process": "ss", "vdd": 0.36, "temp": 25}
ROW = {"name": "inv_1_ion_ss", "bench": "dc_inv_1", "figure": "ion_fa", "min": 1, "max": None,
       "corners": ["ss_025C_0v36"]}


class ModelFiles(unittest.TestCase):
    def test_a_missing_pdk_is_refused_on_either_set(self):
        for model_set in decks.MODEL_SETS:
            with self.assertRaisesRegex(decks.MeasureError, "missing"):
                decks.header(CORNER, "gmin=1e-18", Path(tempfile.mkdtemp()), model_set)

    def test_a_process_the_kit_lacks_is_refused(self):
        corner = {**CORNER, "process": "nokit"}
        with self.assertRaises(decks.MeasureError):
            decks.header(corner, "gmin=1e-18", PDK, decks.CONTINUOUS)
        with self.assertRaisesRegex(decks.MeasureError, "no section nokit"):
            decks.header(corner, "gmin=1e-18", PDK, decks.MICRO_BINNED)

    def test_a_device_the_kit_lacks_is_refused(self):
        with self.assertRaisesRegex(decks.MeasureError, "missing"):
            decks.micro_binned_device("nfet_nokit", "ss", PDK)

    def test_a_swapped_device_is_wholly_renamed(self):
        text = decks.micro_binned_device("nfet_01v8_lvt", "ss", PDK)
        self.assertIn(".subckt  mb_sky130_fd_pr__nfet_01v8_lvt ", text)
        self.assertNotRegex(text, r"(?<!mb_)sky130_fd_pr__")

    def test_only_the_named_kind_is_swapped(self):
        netlist = ("X0 a b c d sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                   "X1 a b c d sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15\n")
        swapped = decks.swap_devices(netlist, "nfet_01v8")
        self.assertIn("X0 a b c d mb_sky130_fd_pr__nfet_01v8 w", swapped)
        self.assertIn("X1 a b c d sky130_fd_pr__nfet_01v8_lvt w", swapped)
        with self.assertRaisesRegex(decks.MeasureError, "no sky130_fd_pr__pfet_01v8"):
            decks.swap_devices(netlist, "pfet_01v8")


class Runs(unittest.TestCase):
    def run_nand2(self, a, b):
        lines = [".param vdd=0.4", f".option {options()}", stand_in(NAND2, a, b, up_a=1e-14, up_b=1e-14, down=1e-14)]
        return decks.read_figures(decks.run_deck("dc_nand2_1.sp", lines, Path(tempfile.mkdtemp()) / "run"))

    def test_the_worse_input_in_either_order(self):
        for a, b in ((WIDE, NARROW), (NARROW, WIDE)):
            figures = self.run_nand2(a, b)
            self.assertAlmostEqual(figures["vdls_h_mv"], 280.0, delta=2.0)
            self.assertAlmostEqual(figures["vdls_l_mv"], 80.0, delta=2.0)
            self.assertAlmostEqual(figures["window_mv"], 80.0, delta=4.0)

    def test_a_failed_ngspice_run_is_refused(self):
        with self.assertRaisesRegex(decks.MeasureError, "exited"):
            decks.run_deck("dc_nand2_1.sp", [".include /nonexistent/nokit.spice"], Path(tempfile.mkdtemp()) / "run")

    def test_garbled_output_gives_no_figure(self):
        self.assertEqual(decks.read_figures("vdls_h_mv = 27x0\nwindow_mv =\nion_fa 3.1\n"), {})


class Misses(unittest.TestCase):
    def results(self, value):
        figures = {} if value is None else {"ion_fa": value}
        return {("dls_inv_1", "ss_025C_0v36", decks.MICRO_BINNED): (figures, None)}

    def misses(self, value):
        return modelsets.misses(["dls_inv_1"], [CORNER], [ROW], self.results(value), decks.MICRO_BINNED)

    def test_a_value_just_past_the_bound_misses(self):
        self.assertEqual(len(self.misses(0.999)), 1)
        self.assertEqual(self.misses(1.0), [])

    def test_a_figure_that_was_not_printed_misses(self):
        self.assertEqual(self.misses(None), [("inv_1_ion_ss", "dls_inv_1", "ss_025C_0v36", None)])

    def test_a_row_of_another_corner_is_not_judged(self):
        row = {**ROW, "corners": ["tt_025C_0v40"]}
        found = modelsets.misses(["dls_inv_1"], [CORNER], [row], self.results(0.1), decks.MICRO_BINNED)
        self.assertEqual(found, [])

    def test_pending_must_list_each_miss_and_nothing_else(self):
        found = [("inv_1_ion_ss", "dls_inv_1", "ss_025C_0v36", 0.15)]
        key = modelsets.PENDING_PREFIX + "inv_1_ion_ss"
        self.assertEqual(modelsets.pending_problems(found, {key}), [])
        self.assertEqual(len(modelsets.pending_problems(found, set())), 1)
        stale = modelsets.PENDING_PREFIX + "inv_1_window"
        self.assertEqual(len(modelsets.pending_problems(found, {key, stale})), 1)

    def test_only_cells_pending_as_library_rows_are_unfinished(self):
        pending = Path(tempfile.mkdtemp()) / "pending"
        pending.write_text("library:dls_srlatch_1   not drawn yet\n"
                           "library:model_sets:inv_1_ion_ss   a miss\n"
                           "dls:spec:nand2_1_window   a figure\n")
        self.assertIn("dls_srlatch_1", modelsets.unfinished_cells(pending))
        self.assertNotIn("dls_nand2_1", modelsets.unfinished_cells(pending))


if __name__ == "__main__":
    unittest.main()
