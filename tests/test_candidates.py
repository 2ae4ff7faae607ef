import tempfile
import unittest
from pathlib import Path

from study.window import candidates

ROOT = Path(__file__).resolve().parent.parent

FIGURES = "and2_margin_mv = {and_mv}\nor2_margin_mv = {or_mv}\ncamo2_delay_ns = 1.5\nand2_offset_mv = -3\nor2_offset_mv = 4\n"


def write_run(out, point, text):
    folder = out / "spec" / "window" / point
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Doing analysis at TEMP = 27\n" + text)


class ReadRuns(unittest.TestCase):
    def test_point_and_figures(self):
        with tempfile.TemporaryDirectory() as name:
            out = Path(name)
            write_run(out, "fs_025C_1v80_evaluate_ns_500_sense_ns_10_temp_-40_vdd_1.6", FIGURES.format(and_mv=12.5, or_mv=-7))
            [(corner, where, values)] = candidates.read_runs(out)
        self.assertEqual(corner, "fs_025C_1v80")
        self.assertEqual(where, {"temp": "-40", "vdd": "1.6"})
        self.assertEqual(values["and2_margin_mv"], 12.5)
        self.assertEqual(values["or2_margin_mv"], -7)

    def test_missing_figure_names_the_log(self):
        with tempfile.TemporaryDirectory() as name:
            out = Path(name)
            write_run(out, "sf_025C_1v80_evaluate_ns_500_sense_ns_10_temp_27_vdd_1.8",
                      FIGURES.format(and_mv=1, or_mv=2).replace("or2_offset_mv = 4\n", ""))
            with self.assertRaisesRegex(SystemExit, r"run\.log: no or2_offset_mv"):
                candidates.read_runs(out)

    def test_no_run_fails(self):
        with tempfile.TemporaryDirectory() as name:
            with self.assertRaisesRegex(SystemExit, "no runs"):
                candidates.read_runs(Path(name))


class MismatchTable(unittest.TestCase):
    def rows(self, margins):
        return [("tt_025C_1v80", {"sample": str(index)}, {"and2_margin_mv": value, "or2_margin_mv": -value})
                for index, value in enumerate(margins, 1)]

    def test_least_and_three_deviations_in_either_order(self):
        margins = [10.0] * 28 + [40.0, -20.0]
        for order in (margins, list(reversed(margins))):
            table = candidates.mismatch_table(self.rows(order)).splitlines()
            # mean 10; deviations +30 and -30, so sqrt(1800 / 29) = 7.878
            self.assertEqual(table[2], "| and2_margin_mv | 10.0 | 7.9 | -20.0 | -13.6 |")
            self.assertEqual(table[3], "| or2_margin_mv | -10.0 | 7.9 | -40.0 | -33.6 |")

    def test_missing_sample_fails(self):
        with self.assertRaisesRegex(SystemExit, "expected 30 mismatch samples, got 29"):
            candidates.mismatch_table(self.rows([1.0] * 29))


class Netlists(unittest.TestCase):
    def test_chosen_is_the_cells_netlist(self):
        for cell, camo in (("pavise_camo_and2_1", candidates.NFET), ("pavise_camo_or2_1", candidates.LVT)):
            built = candidates.netlist(cell, camo, **candidates.CANDIDATES["chosen"])
            drawn = (ROOT / "cells" / cell / f"{cell}.cdl").read_text()
            devices = lambda text: sorted(line for line in text.splitlines() if line.startswith("X"))
            self.assertEqual(devices(built), devices(drawn), cell)


if __name__ == "__main__":
    unittest.main()
