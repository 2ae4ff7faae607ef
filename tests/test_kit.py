import re
import subprocess
import tempfile
import unittest
from pathlib import Path

from pavise import kit

PDK = kit.root()


def fake_library(folder, section_text):
    library = Path(folder) / kit.LIBRARY
    library.parent.mkdir(parents=True)
    (library.parent / "models.spice").write_text("* models\n")
    library.write_text(f"* library\n.lib tt\n{section_text}\n.endl tt\n")
    return folder


class Models(unittest.TestCase):
    def test_section_lines_are_absolute_and_its_own(self):
        text = kit.models("tt")
        includes = re.findall(r"^\.include (\S+)$", text, flags=re.M)
        self.assertTrue(includes)
        self.assertTrue(all(Path(path).is_absolute() and Path(path).is_file() for path in includes))
        self.assertIn("parameters_fet_tt.spice", text)
        self.assertNotIn("parameters_fet_ss.spice", text)
        self.assertIn(".param MC_MM_SWITCH=0", text)
        self.assertIn(".param MC_MM_SWITCH=1", kit.models("tt_mm"))

    def test_unknown_section_fails(self):
        with self.assertRaisesRegex(kit.KitError, "no section nokit"):
            kit.models("nokit")

    def test_missing_library_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(kit.KitError, "cannot read"):
                kit.models("tt", folder)

    def test_fake_section_reads(self):
        with tempfile.TemporaryDirectory() as folder:
            text = kit.models("tt", fake_library(folder, ".param a=1\n.include models.spice"))
        self.assertEqual(text.splitlines()[0], ".param a=1")
        self.assertTrue(text.splitlines()[1].endswith("libs.tech/combined/models.spice"))

    def test_garbled_sections_fail(self):
        for section, message in ((".lib other.spice nested\n.include models.spice", "does not take"),
                                 (".include missing.spice", "missing"),
                                 (".param a=1", "no model file")):
            with self.subTest(section=section), tempfile.TemporaryDirectory() as folder:
                with self.assertRaisesRegex(kit.KitError, message):
                    kit.models("tt", fake_library(folder, section))


class SameAsLib(unittest.TestCase):
    """An nfet's drain current through the section's lines against the kit's .lib line."""

    def current(self, models):
        deck = "\n".join(["nfet", models, ".option reltol=1e-5", "vd d 0 1.8", "vg g 0 0.9",
                          "xm d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15", ".control", "op",
                          'echo "current $&i(vd)"', ".endc", ".end", ""])
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "op.sp").write_text(deck)
            result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                                    timeout=300)
        found = re.findall(r"^current (\S+)$", result.stdout, flags=re.M)
        self.assertEqual(len(found), 1, result.stdout + result.stderr)
        return float(found[0])

    def test_ss_current_equals_the_lib_line(self):
        lines = self.current(kit.models("ss"))
        library = self.current(f".lib {PDK / kit.LIBRARY} ss")
        self.assertLess(lines, -1e-6)
        self.assertEqual(lines, library)


if __name__ == "__main__":
    unittest.main()
