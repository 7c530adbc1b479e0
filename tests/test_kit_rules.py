import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "kit_rules.py"

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)

# rule, layer, wide width, narrow width, run, limit
SPACE_CASES = [
    ("m1_e", (8, 0), 0.5, 0.2, 2.0, 0.22),
    ("m2_e", (10, 0), 0.5, 0.2, 2.0, 0.24),
    ("m3_e", (30, 0), 0.5, 0.2, 2.0, 0.24),
    ("m4_e", (50, 0), 0.5, 0.2, 2.0, 0.24),
    ("m5_e", (67, 0), 0.5, 0.2, 2.0, 0.24),
    ("m1_f", (8, 0), 12.0, 12.0, 12.0, 0.6),
    ("m2_f", (10, 0), 12.0, 12.0, 12.0, 0.6),
    ("m3_f", (30, 0), 12.0, 12.0, 12.0, 0.6),
    ("m4_f", (50, 0), 12.0, 12.0, 12.0, 0.6),
    ("m5_f", (67, 0), 12.0, 12.0, 12.0, 0.6),
    ("tm2_br", (134, 0), 6.0, 6.0, 60.0, 5.0),
]

# width at which each class starts, and the run it must exceed
THRESHOLD = {"m1_e": (0.3, 1.0), "e": (0.39, 1.0), "f": (10.0, 10.0), "tm2_br": (5.0, 50.0)}


def threshold(rule):
    if rule in THRESHOLD:
        return THRESHOLD[rule]
    return THRESHOLD[rule.split("_")[1]]


def tie(x1, y1, x2, y2):
    middle_x, middle_y = (x1 + x2) / 2, (y1 + y2) / 2
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)),
            (CONT, (middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08))]


def pair(layer, wide, other, run, gap, other_run=None):
    # wide line along x from 0, the other line above it across the gap
    other_run = run if other_run is None else other_run
    return [(layer, (0, 0, run, wide)), (layer, (0, wide + gap, other_run, wide + gap + other))]


class KitRulesCase(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.count = 0

    def write(self, shapes, cell="lna_core", children=()):
        self.count += 1
        path = os.path.join(self.folder.name, f"case{self.count}.gds")
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(cell)
        for layer, box in shapes:
            top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        for name, offset, child_shapes in children:
            child = layout.create_cell(name)
            for layer, box in child_shapes:
                child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
            top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(*offset))))
        layout.write(path)
        return path

    def run_script(self, path, *options):
        return subprocess.run([sys.executable, str(SCRIPT), path, *options],
                              capture_output=True, text=True, timeout=300)

    def figures(self, shapes, expect_code=None, **keywords):
        result = self.run_script(self.write(shapes, **keywords), "--cell", "lna_core")
        self.assertIn(result.returncode, (0, 1), result.stderr)
        values = {}
        for line in result.stdout.splitlines():
            name, _, value = line.partition(" = ")
            values[name] = value
        self.assertEqual(values["kit_rules"], "pass" if result.returncode == 0 else "fail")
        if expect_code is not None:
            self.assertEqual(result.returncode, expect_code, result.stdout)
        return values

    def assertFigure(self, values, name, expected, tolerance):
        self.assertNotEqual(values[name], "none", name)
        self.assertAlmostEqual(float(values[name]), expected, delta=tolerance, msg=name)


class LatchUp(KitRulesCase):

    def test_limit_is_printed(self):
        values = self.figures([(ACTIV, (0, 0, 2, 1))] + tie(5, -5, 7, 6))
        self.assertEqual(values["lu_b_limit_um"], "20")

    def test_tie_at_19_passes(self):
        values = self.figures([(ACTIV, (0, 0, 2, 1))] + tie(19, -5, 21, 6), expect_code=0)
        self.assertFigure(values, "lu_b_worst_um", 19.0, 0.1)

    def test_tie_at_21_fails(self):
        values = self.figures([(ACTIV, (0, 0, 2, 1))] + tie(21, -5, 23, 6), expect_code=1)
        self.assertFigure(values, "lu_b_worst_um", 21.0, 0.1)

    def test_worst_point_inside_the_area(self):
        # a 30 um square in a ring tie 1 um away is worst at its centre, 16 um
        ring = []
        for box in [(-3, -3, -1, 33), (31, -3, 33, 33), (-3, -3, 33, -1), (-3, 31, 33, 33)]:
            ring += [(ACTIV, box), (PSD, box)]
        ring.append((CONT, (-2.08, 15, -1.92, 15.16)))
        values = self.figures([(ACTIV, (0, 0, 30, 30))] + ring, expect_code=0)
        self.assertFigure(values, "lu_b_worst_um", 16.0, 0.1)

    def test_worst_point_on_an_edge_between_ties(self):
        # a 40.1 um bar between ties 0.5 and 2.5 um off its ends is worst at x = 21.05
        shapes = [(ACTIV, (0, 0, 40.1, 1))] + tie(-2.5, -1, -0.5, 2) + tie(42.6, -1, 44.6, 2)
        values = self.figures(shapes, expect_code=1)
        self.assertFigure(values, "lu_b_worst_um", 21.55, 0.1)

    def test_nplus_in_nwell_is_not_counted(self):
        shapes = [(ACTIV, (0, 0, 2, 1)), (ACTIV, (-60, 0, -58, 1)), (NWELL, (-62, -2, -56, 3))]
        values = self.figures(shapes + tie(7, -5, 9, 6), expect_code=0)
        self.assertFigure(values, "lu_b_worst_um", 7.0, 0.1)

    def test_only_nplus_in_nwell(self):
        shapes = [(ACTIV, (-60, 0, -58, 1)), (NWELL, (-62, -2, -56, 3))] + tie(7, -5, 9, 6)
        values = self.figures(shapes, expect_code=0)
        self.assertEqual(values["lu_b_worst_um"], "none")

    def test_worse_of_two_areas_in_both_orders(self):
        near = (ACTIV, (0, 0, 2, 1))
        far = (ACTIV, (0, 30, 2, 31))
        # tie edge at y = -5 and y = 15 below both areas
        ties = tie(-5, -7, 7, -5) + tie(-5, 14, 7, 15)
        for shapes in ([near, far] + ties, [far, near] + ties):
            with self.subTest(first=shapes[0][1]):
                values = self.figures(shapes, expect_code=0)
                self.assertFigure(values, "lu_b_worst_um", 16.0, 0.1)

    def test_uncontacted_pplus_is_no_tie(self):
        shapes = [(ACTIV, (0, 0, 2, 1)), (ACTIV, (4, 0, 5, 1)), (PSD, (3.8, -0.2, 5.2, 1.2))]
        values = self.figures(shapes + tie(14, -5, 16, 6), expect_code=0)
        self.assertFigure(values, "lu_b_worst_um", 14.0, 0.1)

    def test_pplus_in_nwell_is_no_tie(self):
        shapes = [(ACTIV, (0, 0, 2, 1)), (NWELL, (3, -7, 7, 8))] + tie(4, -5, 6, 6)
        values = self.figures(shapes + tie(14, -5, 16, 6), expect_code=0)
        self.assertFigure(values, "lu_b_worst_um", 14.0, 0.1)

    def test_abutted_tie_splits_at_psd(self):
        shapes = [(ACTIV, (0, 0, 10, 1)), (PSD, (8, -0.5, 10.5, 1.5)), (CONT, (9, 0.4, 9.16, 0.56))]
        values = self.figures(shapes, expect_code=0)
        self.assertFigure(values, "lu_b_worst_um", 8.0, 0.1)

    def test_no_tie_fails(self):
        values = self.figures([(ACTIV, (0, 0, 2, 1)), (ACTIV, (5, 0, 6, 1)), (PSD, (4.8, -0.2, 6.2, 1.2))],
                              expect_code=1)
        self.assertEqual(values["lu_b_worst_um"], "inf")

    def test_placed_child_cell_is_flattened(self):
        # the area sits in a child placed 12 um right of the origin
        values = self.figures(tie(-4, -5, -2, 6), expect_code=0,
                              children=[("device", (12, 0), [(ACTIV, (0, 0, 2, 1))])])
        self.assertFigure(values, "lu_b_worst_um", 16.0, 0.1)


class WideSpacing(KitRulesCase):

    def test_just_under_the_limit_fails(self):
        for rule, layer, wide, narrow, run, limit in SPACE_CASES:
            with self.subTest(rule=rule):
                gap = round(limit - 0.01 if limit < 1 else limit - 0.1, 3)
                values = self.figures(pair(layer, wide, narrow, run, gap), expect_code=1)
                self.assertFigure(values, f"{rule}_space_um", gap, 0.0005)

    def test_just_over_the_limit_passes(self):
        for rule, layer, wide, narrow, run, limit in SPACE_CASES:
            with self.subTest(rule=rule):
                gap = round(limit + 0.01 if limit < 1 else limit + 0.1, 3)
                values = self.figures(pair(layer, wide, narrow, run, gap), expect_code=0)
                self.assertFigure(values, f"{rule}_space_um", gap, 0.0005)
                self.assertEqual(values[f"{rule}_limit_um"], f"{limit:g}")

    def test_narrow_lines_are_not_flagged(self):
        for rule, layer, wide, narrow, run, limit in SPACE_CASES:
            width, _ = threshold(rule)
            for below in (round(width - 0.02, 3), width):
                with self.subTest(rule=rule, width=below):
                    gap = round(limit - 0.01 if limit < 1 else limit - 0.1, 3)
                    values = self.figures(pair(layer, below, below, run, gap), expect_code=0)
                    self.assertEqual(values[f"{rule}_space_um"], "none")

    def test_short_run_is_not_flagged(self):
        for rule, layer, wide, narrow, run, limit in SPACE_CASES:
            _, least_run = threshold(rule)
            gap = round(limit - 0.01 if limit < 1 else limit - 0.1, 3)
            with self.subTest(rule=rule, run="short"):
                values = self.figures(pair(layer, wide, narrow, run, gap, least_run - 0.1), expect_code=0)
                self.assertEqual(values[f"{rule}_space_um"], "none")
            with self.subTest(rule=rule, run="long"):
                values = self.figures(pair(layer, wide, narrow, run, gap, least_run + 0.1), expect_code=1)
                self.assertFigure(values, f"{rule}_space_um", gap, 0.0005)

    def test_smaller_of_two_gaps_in_both_orders(self):
        for rule, layer, wide, narrow, run, limit in SPACE_CASES:
            small, large = round(limit + 0.02, 3), round(limit + 0.05, 3)
            above = (layer, (0, wide + large, run, wide + large + narrow))
            below = (layer, (0, -small - narrow, run, -small))
            line = (layer, (0, 0, run, wide))
            for shapes in ([line, above, below], [below, above, line], [above, line, below]):
                with self.subTest(rule=rule, order=[shape[1][1] for shape in shapes]):
                    values = self.figures(shapes, expect_code=0)
                    self.assertFigure(values, f"{rule}_space_um", small, 0.0005)

    def test_topmetal2_inside_ind_is_not_flagged(self):
        shapes = pair((134, 0), 6.0, 6.0, 60.0, 4.9) + [(IND, (-5, -5, 65, 25))]
        values = self.figures(shapes, expect_code=0)
        self.assertEqual(values["tm2_br_space_um"], "none")


class BadInput(KitRulesCase):

    def assertRefused(self, result):
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("kit_rules = pass", result.stdout)
        self.assertIn("error", result.stderr)

    def test_missing_file(self):
        self.assertRefused(self.run_script(os.path.join(self.folder.name, "absent.gds")))

    def test_garbage_bytes(self):
        path = os.path.join(self.folder.name, "garbage.gds")
        with open(path, "wb") as stream:
            stream.write(bytes(range(256)) * 16)
        self.assertRefused(self.run_script(path))

    def test_truncated_gds(self):
        path = self.write([(ACTIV, (0, 0, 2, 1))] + tie(5, -5, 7, 6))
        with open(path, "rb") as stream:
            data = stream.read()
        with open(path, "wb") as stream:
            stream.write(data[:len(data) // 2])
        self.assertRefused(self.run_script(path, "--cell", "lna_core"))

    def test_named_cell_missing(self):
        path = self.write([(ACTIV, (0, 0, 2, 1))] + tie(5, -5, 7, 6), cell="other")
        self.assertRefused(self.run_script(path, "--cell", "lna_core"))

    def test_empty_cell(self):
        self.assertRefused(self.run_script(self.write([]), "--cell", "lna_core"))


if __name__ == "__main__":
    unittest.main()
