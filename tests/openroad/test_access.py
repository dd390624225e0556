import json
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts/openroad"))
import access  # noqa: E402

HEADER = "# pin_access 1.5 s, 1 threads\ncell\tpin\torient\tpoints\n"


def counts(**pins):
    """OpenROAD counts by pin, the same in both orientations unless a pair is given."""
    found = {}
    for pin, points in pins.items():
        r0, mx = points if isinstance(points, tuple) else (points, points)
        found[("cell", pin)] = {"R0": r0, "MX": mx}
    return found


def rowqa(**pins):
    return {("cell", pin): None if points is None else {"points": points, "separate": min(points, 2)}
            for pin, points in pins.items()}


class Compare(unittest.TestCase):
    def test_agreement_is_no_miss(self):
        rows, misses = access.compare(counts(A=4, Y=1), rowqa(A=30, Y=1), ["cell"])
        self.assertEqual(misses, {})
        self.assertEqual([row[0] for row in rows], ["cell/A", "cell/Y"])

    def test_openroad_reaches_rowqa_off_track(self):
        _, misses = access.compare(counts(A=1), rowqa(A=0), ["cell"])
        self.assertIn("rowqa calls it off track", misses["cell/A"])

    def test_openroad_reaches_rowqa_finds_no_metal(self):
        _, misses = access.compare(counts(A=(0, 1)), rowqa(A=None), ["cell"])
        self.assertIn("rowqa finds neither li1 nor met1", misses["cell/A"])

    def test_rowqa_reaches_openroad_none(self):
        _, misses = access.compare(counts(A=0), rowqa(A=1), ["cell"])
        self.assertIn("no point in R0, MX", misses["cell/A"])

    def test_one_bare_orientation_is_a_miss(self):
        for pair, bare in (((3, 0), "MX"), ((0, 3), "R0")):
            _, misses = access.compare(counts(A=pair), rowqa(A=5), ["cell"])
            self.assertTrue(misses["cell/A"].endswith(f"no point in {bare}"), misses)

    def test_one_orientation_alone(self):
        theirs = {("cell", "A"): {"R0": 0}}
        _, misses = access.compare(theirs, rowqa(A=2), ["cell"], orients=("R0",))
        self.assertTrue(misses["cell/A"].endswith("no point in R0"), misses)

    def test_neither_reaches_is_no_miss(self):
        _, misses = access.compare(counts(A=0), rowqa(A=0), ["cell"])
        self.assertEqual(misses, {})

    def test_pins_must_match(self):
        with self.assertRaises(access.Garbled):
            access.compare(counts(A=1, B=1), rowqa(A=1), ["cell"])
        with self.assertRaises(access.Garbled):
            access.compare(counts(A=1), rowqa(A=1), ["cell", "other"])
        with self.assertRaises(access.Garbled):
            access.compare({("cell", "A"): {"R0": 1}}, rowqa(A=1), ["cell"])


class Judge(unittest.TestCase):
    def test_unlisted_miss_fails(self):
        faults = access.judge({"cell/A": "off track"}, {}, ["cell"])
        self.assertEqual(len(faults), 1)
        self.assertIn("rowqa:openroad:cell/A", faults[0])

    def test_listed_miss_passes(self):
        self.assertEqual(access.judge({"cell/A": "off track"}, {"cell/A": "a reason"}, ["cell"]), [])

    def test_listed_without_reason_fails(self):
        faults = access.judge({"cell/A": "off track"}, {"cell/A": ""}, ["cell"])
        self.assertIn("without a reason", faults[0])

    def test_listed_miss_that_passes_fails(self):
        faults = access.judge({}, {"cell/A": "a reason"}, ["cell"])
        self.assertIn("no longer a miss", faults[0])

    def test_listing_of_other_cells_is_left_alone(self):
        self.assertEqual(access.judge({}, {"other/A": "a reason"}, ["cell"]), [])


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        path = self.path / name
        path.write_text(text)
        return path

    def test_openroad_output_reads(self):
        path = self.write("good.tsv", HEADER + "cell\tA\tR0\t4\ncell\tY\tR0\t0\n# end\n")
        found, seconds = access.read_openroad(path)
        self.assertEqual(found, {("cell", "A"): {"R0": 4}, ("cell", "Y"): {"R0": 0}})
        self.assertEqual(seconds, 1.5)

    def test_missing_openroad_output_fails(self):
        with self.assertRaises(access.Garbled):
            access.read_openroad(self.path / "absent.tsv")

    def test_garbled_openroad_output_fails(self):
        for text in (
            "",
            HEADER + "cell\tA\tR0\t4\n",
            HEADER + "cell\tA\tR0\tfour\n# end\n",
            HEADER + "cell\tA\tR90\t4\n# end\n",
            HEADER + "cell\tA\t4\n# end\n",
            HEADER + "cell\tA\tR0\t4\ncell\tA\tR0\t5\n# end\n",
            "# pin_access ? s\ncell\tpin\torient\tpoints\n# end\n",
            "# pin_access 1.5 s\ncell\tpin\tpoints\n# end\n",
        ):
            with self.subTest(text=text), self.assertRaises(access.Garbled):
                access.read_openroad(self.write("bad.tsv", text))

    def test_rowqa_report_reads(self):
        report = {"cells": {"cell": {"A": {"points": 3, "separate": 2}, "B": None}}}
        found = access.read_rowqa(self.write("rowqa.json", json.dumps(report)))
        self.assertEqual(found, {("cell", "A"): {"points": 3, "separate": 2}, ("cell", "B"): None})

    def test_garbled_rowqa_report_fails(self):
        for text in ("", "{", '{"findings": []}', '{"cells": [1]}'):
            with self.subTest(text=text), self.assertRaises(access.Garbled):
                access.read_rowqa(self.write("rowqa.json", text))
        with self.assertRaises(access.Garbled):
            access.read_rowqa(self.path / "absent.json")

    def test_pending_rows(self):
        path = self.write(
            "pending",
            "rowqa:rules                             no rule\n"
            "rowqa:openroad:cell/A                   rowqa's pad rule is stricter here\n"
            "rowqa:openroad:cell/B\n",
        )
        self.assertEqual(
            access.read_pending(path),
            {"cell/A": "rowqa's pad rule is stricter here", "cell/B": ""},
        )


class Shortfalls(unittest.TestCase):
    KIT = {("sky130_fd_sc_hd__inv_1", "A"): {"R0": 16, "MX": 16}, ("sky130_fd_sc_hd__inv_1", "Y"): {"R0": 6, "MX": 6}}

    def counts(self, **pins):
        found = dict(self.KIT)
        for name, (r0, mx) in pins.items():
            found[("dls", name)] = {"R0": r0, "MX": mx}
        return found

    def test_the_worse_orientation_counts_in_either_order(self):
        directions = {("dls", "Y"): "OUTPUT"}
        self.assertEqual(access.shortfalls(self.counts(Y=(5, 6)), directions), {"dls/Y": (5, 6)})
        self.assertEqual(access.shortfalls(self.counts(Y=(6, 5)), directions), {"dls/Y": (5, 6)})

    def test_one_short_of_the_kit_is_a_shortfall_and_equal_is_none(self):
        directions = {("dls", "Y"): "OUTPUT", ("dls", "A"): "INPUT"}
        found = access.shortfalls(self.counts(Y=(6, 6), A=(15, 15)), directions)
        self.assertEqual(found, {"dls/A": (15, 16)})

    def test_a_missing_count_fails(self):
        with self.assertRaises(access.Garbled):
            access.shortfalls(self.KIT, {("dls", "Y"): "OUTPUT"})

    def test_unlisted_and_stale_rows_fail(self):
        found = {"dls/A": (4, 16)}
        self.assertEqual(access.judge_shortfalls(found, {"dls/A": "pads are cramped"}), [])
        self.assertEqual(len(access.judge_shortfalls(found, {})), 1)
        self.assertEqual(len(access.judge_shortfalls(found, {"dls/A": ""})), 1)
        self.assertEqual(len(access.judge_shortfalls({}, {"dls/A": "pads are cramped"})), 1)

    def test_directions_come_from_the_lef(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "x.lef"
            path.write_text(
                "MACRO x\n  PIN A\n    DIRECTION INPUT ;\n  END A\n  PIN Y\n    DIRECTION OUTPUT ;\n  END Y\n"
                "  PIN VPWR\n    DIRECTION INOUT ;\n    USE POWER ;\n  END VPWR\nEND x\n"
            )
            self.assertEqual(access.read_directions([path]), {("x", "A"): "INPUT", ("x", "Y"): "OUTPUT"})
            path.write_text("MACRO x\nEND x\n")
            with self.assertRaises(access.Garbled):
                access.read_directions([path])


if __name__ == "__main__":
    unittest.main()
