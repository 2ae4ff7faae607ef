import contextlib
import io
import json
import tempfile
import unittest
from pathlib import Path

from reports import area

TEMPLATE = """
[site]
width = 0.46
[row]
tracks = 15
track_pitch = 0.34
"""

LIBERTY = """library ("kit") {
    cell ("sky130_fd_sc_hd__inv_8") {
        area : 11.260800000;
        pin ("A") { capacitance : 0.01; }
    }
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        area : {latch_area};
    }
}
"""

LEF = """MACRO sky130_fd_sc_hd__fill_1
  CLASS CORE SPACER ;
  SIZE 0.460 BY 2.720 ;
END sky130_fd_sc_hd__fill_1
"""


class AreaReport(unittest.TestCase):
    def run_report(self, cells, figures, latch_area="15.014400000", lef=LEF):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            (folder / "config.toml").write_text(f"[library]\ncells = {json.dumps(cells)}\n")
            (folder / "template.toml").write_text(TEMPLATE)
            (folder / "kit.lib").write_text(LIBERTY.replace("{latch_area}", latch_area))
            (folder / "kit.lef").write_text(lef)
            if figures is not None:
                (folder / "report.json").write_text(json.dumps({"figures": figures}))
            output, errors = io.StringIO(), io.StringIO()
            with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
                code = area.main(["--config", str(folder / "config.toml"), "--template", str(folder / "template.toml"),
                                  "--report", str(folder / "report.json"), "--liberty", str(folder / "kit.lib"),
                                  "--lef", str(folder / "kit.lef")])
        return code, output.getvalue(), errors.getvalue()

    def test_inverter_row_against_a_hand_calculation(self):
        # 11 sites of 0.46 by 5.10 um against the kit's 11.2608 um2, 9 sites of 0.46 by 2.72 um
        code, output, _ = self.run_report(["pavise_inv_8"], {"pavise_inv_8.area_um2": 11 * 0.46 * 5.10})
        self.assertEqual(code, 0)
        self.assertIn("| pavise_inv_8 | 11 | 25.81 | sky130_fd_sc_hd__inv_8 | 9 | 11.26 | 2.29 |", output)

    def test_filler_area_comes_from_the_kit_lef(self):
        code, output, _ = self.run_report(["pavise_fill_1"], {"pavise_fill_1.area_um2": 0.46 * 5.10})
        self.assertEqual(code, 0)
        self.assertIn("| pavise_fill_1 | 1 | 2.35 | sky130_fd_sc_hd__fill_1 | 1 | 1.25 | 1.88 |", output)

    def test_missing_report_fails(self):
        code, output, errors = self.run_report(["pavise_inv_8"], None)
        self.assertEqual(code, 1)
        self.assertEqual(output, "")
        self.assertIn("cannot read figures", errors)

    def test_missing_figure_fails(self):
        code, _, errors = self.run_report(["pavise_inv_8", "pavise_latch_high_1"],
                                          {"pavise_inv_8.area_um2": 25.806})
        self.assertEqual(code, 1)
        self.assertIn("no area figure for pavise_latch_high_1", errors)

    def test_cell_in_neither_kit_file_fails(self):
        code, _, errors = self.run_report(["pavise_fill_1"], {"pavise_fill_1.area_um2": 2.346}, lef="")
        self.assertEqual(code, 1)
        self.assertIn("sky130_fd_sc_hd__fill_1 is in neither", errors)

    def test_garbled_kit_area_fails(self):
        code, _, errors = self.run_report(["pavise_latch_high_1"], {"pavise_latch_high_1.area_um2": 28.152},
                                          latch_area="fifteen")
        self.assertEqual(code, 1)
        self.assertIn("no number", errors)

    def test_area_just_off_whole_sites_fails(self):
        code, _, _ = self.run_report(["pavise_inv_8"], {"pavise_inv_8.area_um2": 11.005 * 0.46 * 5.10})
        self.assertEqual(code, 0)
        code, _, errors = self.run_report(["pavise_inv_8"], {"pavise_inv_8.area_um2": 11.02 * 0.46 * 5.10})
        self.assertEqual(code, 1)
        self.assertIn("not a whole number of sites", errors)

    def test_cell_without_counterpart_fails(self):
        code, _, errors = self.run_report(["pavise_nand2_1"], {"pavise_nand2_1.area_um2": 10.0})
        self.assertEqual(code, 1)
        self.assertIn("no kit counterpart", errors)


if __name__ == "__main__":
    unittest.main()
