import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import block_report as report  # noqa: E402

ROUTE = """[INFO DRT-0194] Start detail routing.
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 10 violations.
[INFO DRT-0199]   Number of violations = 10.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
"""

FLOORPLAN = """[INFO ORD-0030] Using 2 thread(s).
[INFO IFP-0001] Added 12 rows of 76 site unithd.
[INFO IFP-0100] Die BBox:  (  0.000  0.000 ) ( 39.665 39.665 ) um
[INFO IFP-0101] Core BBox: (  2.300  2.720 ) ( 37.260 35.360 ) um
"""

DEF = """COMPONENTS 4 ;
    - u1 dls_inv_1 + PLACED ( 0 0 ) N ;
    - u2 dls_inv_1 + PLACED ( 2760 0 ) N ;
    - TAP_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + PLACED ( 5520 0 ) N ;
    - {load} + PLACED ( 6000 0 ) N ;
END COMPONENTS
NETS 3 ;
    - IN ( PIN IN ) ( u1 A ) + USE SIGNAL ;
    - mid ( u1 Y ) ( u2 A ) ( x1 A ) + USE SIGNAL
      + ROUTED met1 ( 100 200 ) ( * 400 ) ;
    - OUT ( PIN OUT ) ( u2 Y ) + USE SIGNAL ;
END NETS
"""

NETLIST = """module top (A, Y);
  input A;
  output Y;
  wire n;
  // a comment with dls_nand2_1 x (.A(a));
  dls_inv_1 u1 (.A(A), .Y(n));
  dls_inv_1 u2 (.A(n),
    .Y(Y));
endmodule
"""

OUTPUTS = {("dls_inv_1", "Y"), ("dls_srlatch_1", "Q"), ("dls_srlatch_1", "Q_N")}

LEF = """MACRO dls_srlatch_1
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
  END SET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Q_N
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
  END VPWR
END dls_srlatch_1
"""


class Logs(unittest.TestCase):
    def test_elapsed_reads_minutes_and_hours(self):
        line = "Elapsed time: {}[h:]min:sec. CPU time: user 0.9 sys 0.1 (63%)."
        self.assertAlmostEqual(report.elapsed(line.format("0:01.78"), "step"), 1.78)
        self.assertAlmostEqual(report.elapsed(line.format("1:02:03.50"), "step"), 3723.5)

    def test_a_log_without_its_time_fails(self):
        with self.assertRaises(report.Garbled):
            report.elapsed("[INFO] Elapsed time unknown\n", "step")

    def test_a_missing_stage_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(report.Garbled):
                report.stage_times(folder)

    def test_route_iterations_in_order(self):
        self.assertEqual(report.route_iterations(ROUTE), [(0, 10), (1, 0)])

    def test_a_guides_tiles_iteration_counts(self):
        text = ROUTE + "[INFO DRT-0195] Start 2nd guides tiles iteration.\n[INFO DRT-0199]   Number of violations = 3.\n"
        self.assertEqual(report.route_iterations(text), [(0, 10), (1, 0), (2, 3)])

    def test_an_iteration_without_its_count_fails(self):
        with self.assertRaises(report.Garbled):
            report.route_iterations(ROUTE.rsplit("\n", 2)[0])
        with self.assertRaises(report.Garbled):
            report.route_iterations("")

    def test_floorplan(self):
        plan = report.floorplan(FLOORPLAN)
        self.assertEqual((plan["rows"], plan["sites"], plan["threads"]), (12, 76, 2))
        self.assertAlmostEqual(plan["core"][0], 34.96)
        with self.assertRaises(report.Garbled):
            report.floorplan(FLOORPLAN.replace("IFP-0101", "IFP-9999"))

    def test_cells_without_liberty(self):
        text = "link_design dls_block\n[WARNING ORD-2011] LEF master dls_srlatch_1 has no liberty cell.\n"
        self.assertEqual(report.without_liberty(text), ["dls_srlatch_1"])
        self.assertEqual(report.without_liberty("link_design dls_block\n"), [])

    def test_cells_without_liberty_once_each_in_order(self):
        line = "[WARNING ORD-2011] LEF master {} has no liberty cell.\n"
        text = line.format("dls_srlatch_1") + line.format("dls_buf_1") + line.format("dls_srlatch_1")
        self.assertEqual(report.without_liberty(text), ["dls_buf_1", "dls_srlatch_1"])

    def test_wall_time_needs_its_line(self):
        self.assertEqual(report.wall_time("--- routed block: 73 s\n"), 73)
        with self.assertRaises(report.Garbled):
            report.wall_time("--- routed block: s\n")

    def test_a_missing_access_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(report.Garbled):
                report.pin_access(folder)


class Picks(unittest.TestCase):
    def test_slowest_in_both_orders(self):
        self.assertEqual(report.slowest([("a", 1.0), ("b", 6.5)]), ("b", 6.5))
        self.assertEqual(report.slowest([("b", 6.5), ("a", 1.0)]), ("b", 6.5))

    def test_fewest_in_both_orders(self):
        first = {("dls_inv_1", "A"): {"R0": 4, "MX": 2}, ("dls_inv_1", "Y"): {"R0": 3, "MX": 3}}
        second = {("dls_inv_1", "Y"): {"MX": 3, "R0": 3}, ("dls_inv_1", "A"): {"MX": 2, "R0": 4}}
        self.assertEqual(report.fewest(first), (2, [("dls_inv_1", "A", "MX")]))
        self.assertEqual(report.fewest(second), (2, [("dls_inv_1", "A", "MX")]))

    def test_fewest_names_every_pin_that_has_them(self):
        points = {("dls_nor2_1", "A"): {"R0": 3, "MX": 3}, ("dls_inv_1", "Y"): {"R0": 3, "MX": 4}}
        self.assertEqual(report.fewest(points),
                         (3, [("dls_inv_1", "Y", "R0"), ("dls_nor2_1", "A", "MX"), ("dls_nor2_1", "A", "R0")]))

    def test_the_kit_cell_is_never_the_fewest(self):
        points = {("sky130_fd_sc_hd__inv_1", "Y"): {"R0": 1}, ("dls_inv_1", "Y"): {"R0": 3}}
        self.assertEqual(report.fewest(points), (3, [("dls_inv_1", "Y", "R0")]))


class Netlists(unittest.TestCase):
    def test_counts_skip_comments_and_span_lines(self):
        self.assertEqual(report.cell_counts(NETLIST), {"dls_inv_1": 2})

    def test_a_garbled_netlist_fails(self):
        with self.assertRaises(report.Garbled):
            report.cell_counts("dls_inv_1 u1 (.A(A), .Y(n));")

    def test_a_kit_buffer_on_a_dls_net_is_found(self):
        text = DEF.format(load="x1 sky130_fd_sc_hd__buf_1")
        self.assertEqual(report.kit_loads(text, OUTPUTS), [("mid", "sky130_fd_sc_hd__buf_1", "x1")])
        self.assertEqual(sorted(report.components(text).values()).count("dls_inv_1"), 2)

    def test_a_kit_buffer_on_a_latch_output_is_found(self):
        text = DEF.format(load="x1 sky130_fd_sc_hd__buf_1").replace("u1 dls_inv_1", "u1 dls_srlatch_1")
        text = text.replace("( u1 Y )", "( u1 Q_N )").replace("( u1 A )", "( u1 SET_B )")
        self.assertEqual(report.kit_loads(text, OUTPUTS), [("mid", "sky130_fd_sc_hd__buf_1", "x1")])

    def test_a_kit_cell_on_a_dls_input_net_only_is_clean(self):
        text = DEF.format(load="x1 sky130_fd_sc_hd__buf_1").replace("( u1 Y )", "( u1 B )")
        self.assertEqual(report.kit_loads(text, OUTPUTS), [])

    def test_dls_loads_only_is_clean(self):
        self.assertEqual(report.kit_loads(DEF.format(load="x1 dls_inv_1"), OUTPUTS), [])

    def test_a_def_without_nets_fails(self):
        with self.assertRaises(report.Garbled):
            report.kit_loads(DEF.format(load="x1 dls_inv_1").split("NETS 3")[0], OUTPUTS)

    def test_outputs_come_from_the_lef(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "dls_srlatch_1.lef").write_text(LEF)
            self.assertEqual(report.dls_outputs(folder), {("dls_srlatch_1", "Q"), ("dls_srlatch_1", "Q_N")})

    def test_a_missing_or_garbled_lef_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(report.Garbled):
                report.dls_outputs(folder)
            Path(folder, "dls_srlatch_1.lef").write_text("MACRO dls_srlatch_1\n  PIN Q\n    DIRECTION\n")
            with self.assertRaises(report.Garbled):
                report.dls_outputs(folder)


class Command(unittest.TestCase):
    def test_a_missing_run_exits_2_and_writes_nothing(self):
        script = Path(report.__file__)
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder) / "block.md"
            result = subprocess.run(
                [sys.executable, str(script), "--run", "test", "--work", folder, "--out", str(out)],
                capture_output=True, text=True,
            )
            self.assertEqual(result.returncode, 2)
            self.assertIn("block_report:", result.stderr)
            self.assertFalse(out.exists())


if __name__ == "__main__":
    unittest.main()
