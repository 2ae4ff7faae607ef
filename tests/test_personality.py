import contextlib
import io
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

from checks import personality

LICON = (66, 44)
LI1 = (67, 20)
LI1_LABEL = (67, 5)
LVTN = (125, 44)

STICK = """[[personality]]
name = "case_and"
camo = "svt"

[[personality]]
name = "case_or"
camo = "lvt"
"""


def write_gds(path, name, boxes, labels=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for (layer, datatype), (left, bottom, right, top) in boxes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(left, bottom, right, top))
    for (layer, datatype), (text, x, y) in labels:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DText(text, x, y))
    layout.write(str(path))


BASE = [(LICON, (0.23, 0.5, 0.40, 0.67)), (LI1, (0.2, 0.4, 0.43, 1.0))]
LABELS = [(LI1_LABEL, ("A", 0.3, 0.6))]


class PersonalityCheck(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        self.stick = self.root / "case.stick"
        self.stick.write_text(STICK)

    def tearDown(self):
        self.folder.cleanup()

    def run_check(self, and_boxes=None, or_boxes=None, and_labels=LABELS, or_labels=LABELS, sticks=None):
        if and_boxes is not None:
            write_gds(self.root / "case_and.gds", "case_and", and_boxes, and_labels)
        if or_boxes is not None:
            write_gds(self.root / "case_or.gds", "case_or", or_boxes, or_labels)
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            code = personality.main(["--gds", str(self.root), *(str(stick) for stick in (sticks or [self.stick]))])
        return code, output.getvalue(), errors.getvalue()

    def test_pair_that_differs_only_in_lvtn_passes(self):
        code, output, _ = self.run_check(BASE + [(LVTN, (0.1, 0.19, 0.5, 1.775))],
                                         BASE + [(LVTN, (0.1, 0.19, 1.5, 1.775))])
        self.assertEqual(code, 0, output)
        self.assertIn("1 of 1 pairs equal but for lvtn", output)

    def test_moved_licon_fails_with_layer_and_box(self):
        moved = [(LICON, (0.24, 0.5, 0.41, 0.67)), BASE[1]]
        code, output, _ = self.run_check(BASE, moved)
        self.assertEqual(code, 1)
        self.assertIn("case_and and case_or differ on 66/44 within (0.230, 0.500) to (0.410, 0.670) um", output)

    def test_layer_in_one_personality_only_fails(self):
        code, output, _ = self.run_check(BASE, BASE + [((68, 20), (0.2, 0.4, 0.43, 1.0))])
        self.assertEqual(code, 1)
        self.assertIn("differ on 68/20", output)

    def test_moved_label_fails(self):
        code, output, _ = self.run_check(BASE, BASE, or_labels=[(LI1_LABEL, ("A", 0.3, 0.94))])
        self.assertEqual(code, 1)
        self.assertIn("differ on 67/5", output)

    def test_missing_gds_fails(self):
        code, _, errors = self.run_check(BASE, None)
        self.assertEqual(code, 1)
        self.assertIn("case_or.gds: no GDS", errors)

    def test_unreadable_gds_fails(self):
        write_gds(self.root / "case_and.gds", "case_and", BASE)
        (self.root / "case_or.gds").write_bytes(b"\x00\x06\x00\x02garbage")
        code, _, errors = self.run_check()
        self.assertEqual(code, 1)
        self.assertIn("case_or.gds: unreadable", errors)

    def test_gds_without_its_cell_fails(self):
        write_gds(self.root / "case_and.gds", "case_and", BASE)
        write_gds(self.root / "case_or.gds", "other_name", BASE)
        code, _, errors = self.run_check()
        self.assertEqual(code, 1)
        self.assertIn("no cell case_or", errors)

    def test_no_camouflaged_stick_fails(self):
        single = self.root / "single.stick"
        single.write_text('[[personality]]\nname = "case_and"\n')
        code, _, errors = self.run_check(BASE, BASE, sticks=[single])
        self.assertEqual(code, 1)
        self.assertIn("no stick with two personalities", errors)

    def test_garbled_stick_fails(self):
        broken = self.root / "broken.stick"
        broken.write_text("[[personality]\nname = \n")
        code, _, errors = self.run_check(BASE, BASE, sticks=[broken])
        self.assertEqual(code, 1)
        self.assertIn("cannot read its personalities", errors)


if __name__ == "__main__":
    unittest.main()
