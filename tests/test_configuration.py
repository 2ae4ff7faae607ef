import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from pavise import configuration
from tests.test_personality import STICK

CONFIGURATION = """[library]
cells = ["pavise_inv_8", "pavise_tap_1"]
schematic = "{folder}/{{cell}}.cdl"

[spice]
options = "reltol=1e-5"

[[corner]]
name = "tt_025C_1v80"
lib = ["lib/pavise__tt_025C_1v80.lib"]
"""

class Configuration(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.work = Path(self.folder.name)
        self.path = self.work / "pavise.toml"

    def tearDown(self):
        self.folder.cleanup()

    def write(self, text):
        self.path.write_text(text.format(folder=self.work))
        return self.path

    def test_cells_options_and_corners(self):
        self.write(CONFIGURATION)
        self.assertEqual(configuration.cells(self.path), ["pavise_inv_8", "pavise_tap_1"])
        self.assertEqual(configuration.spice_options(self.path), ".option reltol=1e-5")
        self.assertEqual(configuration.liberty_corners(self.path), ["tt_025C_1v80"])

    def test_the_project_reads_its_own_file(self):
        self.assertIn("pavise_inv_8", configuration.cells())
        self.assertTrue(configuration.spice_options().startswith(".option reltol="))

    def test_missing_or_garbled_entries_fail(self):
        for text, message in ((CONFIGURATION.replace('cells = ["pavise_inv_8", "pavise_tap_1"]', "cells = []"), "no list"),
                              (CONFIGURATION.replace('cells = ["pavise_inv_8", "pavise_tap_1"]', "cells = [1]"), "no list"),
                              (CONFIGURATION.replace("[spice]\noptions", "[spice]\nother"), "no \\[spice\\] options"),
                              (CONFIGURATION.replace('lib = ["lib/pavise__tt_025C_1v80.lib"]', ""), "without lib"),
                              (CONFIGURATION.replace("[library]", "[library"), "cannot read")):
            with self.subTest(message=message):
                self.write(text)
                with self.assertRaisesRegex(configuration.ConfigurationError, message):
                    configuration.cells(self.path)
                    configuration.spice_options(self.path)
                    configuration.liberty_corners(self.path)
        with self.assertRaisesRegex(configuration.ConfigurationError, "cannot read"):
            configuration.cells(self.work / "absent.toml")

    def test_pins_from_the_schematic(self):
        self.write(CONFIGURATION)
        (self.work / "pavise_tap_1.cdl").write_text(".subckt pavise_tap_1 VGND VPWR\n*.PININFO VGND:I VPWR:I\n.ends\n")
        (self.work / "pavise_inv_8.cdl").write_text(
            ".subckt pavise_inv_8 A VGND VNB VPB VPWR Y\n*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O\n.ends\n")
        self.assertEqual(configuration.logic_pins("pavise_inv_8", self.path), ["A", "Y"])
        self.assertEqual(configuration.logic_pins("pavise_tap_1", self.path), [])
        (self.work / "pavise_tap_1.cdl").write_text(".subckt pavise_tap_2 VGND VPWR\n*.PININFO VGND:I VPWR:I\n.ends\n")
        with self.assertRaisesRegex(configuration.ConfigurationError, "no .subckt pavise_tap_1"):
            configuration.pins("pavise_tap_1", self.path)
        (self.work / "pavise_tap_1.cdl").write_text(".subckt pavise_tap_1 VGND VPWR\n.ends\n")
        with self.assertRaisesRegex(configuration.ConfigurationError, "no \\*.PININFO"):
            configuration.pins("pavise_tap_1", self.path)

    def test_pending_rows_match_with_wildcards(self):
        pending = self.work / "pending"
        pending.write_text("pavise:liberty:pavise_camo_*   not characterised yet\n"
                           "pavise:liberty:pavise_inv_8    the first row that matches\n"
                           "pavise:liberty:*               a later row\n")
        self.assertEqual(configuration.pending_reason("pavise:liberty:pavise_camo_or2_1", pending),
                         "not characterised yet")
        self.assertEqual(configuration.pending_reason("pavise:liberty:pavise_inv_8", pending),
                         "the first row that matches")
        self.assertIsNone(configuration.pending_reason("pavise:arcs:pavise_inv_8", pending))
        with self.assertRaisesRegex(configuration.ConfigurationError, "cannot read"):
            configuration.pending_reason("pavise:liberty:pavise_inv_8", self.work / "absent")

    def test_camouflaged_groups_from_the_sticks(self):
        for name, text in (("pair", STICK),
                           ("single", '[[personality]]\nname = "case_inv"\n')):
            (self.work / name).mkdir()
            (self.work / name / f"{name}.stick").write_text(text)
        self.assertEqual(configuration.camouflaged(self.work), [("case_and", "case_or")])
        (self.work / "single" / "single.stick").write_text("[[personality]\n")
        with self.assertRaisesRegex(configuration.ConfigurationError, "single.stick: cannot read"):
            configuration.camouflaged(self.work)


class Cores(unittest.TestCase):
    def test_cores_follow_taskset_as_nproc_does(self):
        command = [sys.executable, "-c", "from pavise import configuration; print(configuration.cores())"]
        pinned = subprocess.run(["taskset", "-c", "0", *command], cwd=configuration.ROOT, capture_output=True,
                                text=True)
        self.assertEqual(pinned.stdout.strip(), "1", pinned.stderr)
        nproc = subprocess.run(["nproc"], capture_output=True, text=True, check=True)
        self.assertEqual(configuration.cores(), int(nproc.stdout))


if __name__ == "__main__":
    unittest.main()
