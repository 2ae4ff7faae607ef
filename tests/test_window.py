import contextlib
import io
import subprocess
import tempfile
import unittest
from pathlib import Path

from checks import window
from pavise import configuration, kit
from tests.test_benches import ROOT, behaviour

PAIR = ("pavise_camo_and2_1", "pavise_camo_or2_1")
SPEC = {"and_min": 1, "or_min": 1, "delay_max": 12}
GOOD = {"and2_margin_mv": 50.0, "or2_margin_mv": 60.0, "camo2_delay_ns": 2.0, "and2_offset_mv": -5.0,
        "or2_offset_mv": 5.0, "worst": "and vector 1 timing 0"}


def point(**changes):
    values = dict(GOOD)
    values.update(changes)
    return values


class Judge(unittest.TestCase):
    def test_good_point_holds(self):
        self.assertEqual(window.judge(point(), SPEC), [])

    def test_margins_at_and_just_past_their_limits(self):
        self.assertEqual(window.judge(point(and2_margin_mv=1.0, or2_margin_mv=1.0), SPEC), [])
        self.assertIn("AND margin 0.9 mV under 1 mV", window.judge(point(and2_margin_mv=0.9), SPEC))
        self.assertIn("OR margin 0.9 mV under 1 mV", window.judge(point(or2_margin_mv=0.9), SPEC))
        self.assertEqual(len(window.judge(point(and2_margin_mv=-3.0), SPEC)), 1)

    def test_delay_at_and_just_past_the_budget(self):
        self.assertEqual(window.judge(point(camo2_delay_ns=12.0), SPEC), [])
        self.assertIn("stage delay 12.01 ns over 12 ns", window.judge(point(camo2_delay_ns=12.01), SPEC))

    def test_point_without_a_value_fails(self):
        values = point()
        del values["or2_offset_mv"]
        self.assertEqual(window.judge(values, SPEC), ["no value for or2_offset_mv"])

    def test_point_with_an_error_fails(self):
        self.assertTrue(window.judge(point(errors=["Error: X stays at 0 V"]), SPEC))


class Parse(unittest.TestCase):
    def test_figures_go_to_their_point(self):
        output = "\n".join(["noise", "window_point = 0", "and2_margin_mv = 10", "worst: and vector 2 timing 1",
                            "window_point = 1", "and2_margin_mv = -4.5"])
        results = window.parse(output, 2)
        self.assertEqual(results[0], {"and2_margin_mv": 10.0, "worst": "and vector 2 timing 1"})
        self.assertEqual(results[1], {"and2_margin_mv": -4.5})

    def test_point_that_never_ran_is_none(self):
        self.assertEqual(window.parse("window_point = 0\n", 2)[1], None)

    def test_garbled_figure_fails(self):
        with self.assertRaises(window.WindowError):
            window.parse("window_point = 0\nand2_margin_mv = nan-ish\n", 1)

    def test_repeated_or_unknown_marker_fails(self):
        with self.assertRaises(window.WindowError):
            window.parse("window_point = 0\nwindow_point = 0\n", 1)
        with self.assertRaises(window.WindowError):
            window.parse("window_point = 3\n", 2)

    def test_error_line_is_kept(self):
        results = window.parse("window_point = 0\nerror: x of a cell stays at 0 v\n", 1)
        self.assertEqual(results[0]["errors"], ["error: x of a cell stays at 0 v"])

    def test_failed_ngspice_marks_every_point(self):
        with tempfile.TemporaryDirectory() as folder:
            results = window.run_group(Path(folder), "broken deck\n.include /nonexistent/cells.spice\n.end\n", 2)
        for result in results:
            self.assertTrue(result["errors"])
            self.assertTrue(window.judge(result, SPEC))


class Samples(unittest.TestCase):
    def test_worst_seed_in_either_order(self):
        for order in ((1, 2), (2, 1)):
            samples = [(seed, {"and2_margin_mv": 30.0 if seed == 1 else 10.0}) for seed in order]
            margin = window.summary(samples, "and2_margin_mv")
            self.assertEqual((margin["worst_seed"], margin["worst"], margin["best"]), (2, 10.0, 30.0))

    def test_spread_against_a_hand_calculation(self):
        # 10, 20, 30: mean 20, sample standard deviation 10, mean less three -10
        samples = [(seed, {"or2_margin_mv": value}) for seed, value in ((1, 10.0), (2, 20.0), (3, 30.0))]
        margin = window.summary(samples, "or2_margin_mv")
        self.assertAlmostEqual(margin["mean"], 20.0)
        self.assertAlmostEqual(margin["deviation"], 10.0)
        self.assertAlmostEqual(margin["bound"], -10.0)

    def test_one_sample_is_no_spread(self):
        with self.assertRaises(window.WindowError):
            window.summary([(1, {"or2_margin_mv": 10.0})], "or2_margin_mv")


class Capacitance(unittest.TestCase):
    NETLIST = """* extracted
.subckt {cell} A B CLK VGND VNB VPB VPWR Y
Cw0 A x 1e-15
Cw1 x r_and 0.5e-15
Cw2 VGND r_or 2e-15
Cw3 r_and VGND 1.25e-15
.ends
"""

    def write(self, folder, text):
        for cell in PAIR:
            (Path(folder) / f"{cell}.spice").write_text(text.format(cell=cell))

    def test_totals_against_a_hand_calculation(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, self.NETLIST)
            found = window.capacitances(folder, PAIR)
        # x: 1 + 0.5 fF; r_and: 0.5 + 1.25 fF; r_or: 2 fF
        for cell in PAIR:
            self.assertAlmostEqual(found[cell]["X"], 1.5)
            self.assertAlmostEqual(found[cell]["R_AND"], 1.75)
            self.assertAlmostEqual(found[cell]["R_OR"], 2.0)

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(window.WindowError):
                window.capacitances(folder, PAIR)

    def test_node_without_capacitance_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, self.NETLIST.replace("Cw2 VGND r_or 2e-15\n", ""))
            with self.assertRaisesRegex(window.WindowError, "no capacitance on R_OR"):
                window.capacitances(folder, PAIR)

    def test_garbled_capacitor_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, self.NETLIST.replace("0.5e-15", "half"))
            with self.assertRaisesRegex(window.WindowError, "unparsed capacitor"):
                window.capacitances(folder, PAIR)


class BenchCells(unittest.TestCase):
    def test_cells_the_bench_instantiates(self):
        circuit, _ = window.split_bench(ROOT / "benches" / "window.sp")
        library = ["pavise_inv_8", "pavise_camo_or2_1", "pavise_camo_and2_1", "pavise_camo_and2_12"]
        self.assertEqual(window.bench_cells(circuit, library), ["pavise_camo_or2_1", "pavise_camo_and2_1"])

    def test_bench_without_a_library_cell_fails(self):
        with self.assertRaisesRegex(window.WindowError, "instantiates no cell"):
            window.bench_cells("xdut a b c pavise_camo_and2_1x\n* pavise_camo_and2_1\n", PAIR)


class Points(unittest.TestCase):
    """Two points in one process against each run alone, on behavioural cells."""

    def run_deck(self, folder, points):
        circuit, control = window.split_bench(ROOT / "benches" / "window.sp")
        cells = Path(folder) / "cells"
        cells.mkdir(exist_ok=True)
        # levels that move with temperature and supply, so a point that kept the last one's would show
        scale = "(1 + 0.002*(temper - 27))*v(VPWR)/1.8"
        (cells / "pavise_camo_and2_1.spice").write_text(
            behaviour("pavise_camo_and2_1", f"0.45*{scale}", f"0.55*{scale}", 0.7))
        (cells / "pavise_camo_or2_1.spice").write_text(
            behaviour("pavise_camo_or2_1", f"0.85*{scale}", f"0.95*{scale}", 0.7))
        text = window.deck("behavioural window", kit.models("tt"), None, points, {"evaluate_ns": 500, "sense_ns": 10},
                           cells, window.bench_cells(circuit, PAIR), circuit, control, configuration.spice_options())
        name = "_".join(str(value) for pair in points for value in pair)
        return window.run_group(Path(folder) / name, text, len(points))

    def test_second_point_of_a_process_equals_its_own_run(self):
        with tempfile.TemporaryDirectory() as folder:
            together = self.run_deck(folder, [(125, 1.95), (-40, 1.8)])
            alone = self.run_deck(folder, [(-40, 1.8)])
        for key in window.FIGURES:
            self.assertIn(key, together[1], together)
            self.assertAlmostEqual(together[1][key], alone[0][key], delta=1e-6, msg=key)
        self.assertEqual(together[1]["worst"], alone[0]["worst"])
        self.assertGreater(abs(together[0]["and2_margin_mv"] - together[1]["and2_margin_mv"]), 20)

    def test_bad_bench_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "bench.sp"
            path.write_text("title\nv1 a 0 1\n.end\n")
            with self.assertRaises(window.WindowError):
                window.split_bench(path)


class Command(unittest.TestCase):
    def test_missing_netlists_fail_the_command(self):
        with tempfile.TemporaryDirectory() as folder:
            errors = io.StringIO()
            with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
                code = window.main(["--netlists", folder, "--out", folder, "--samples", "0"])
        self.assertEqual(code, 1)
        self.assertIn("cannot read", errors.getvalue())


if __name__ == "__main__":
    unittest.main()
