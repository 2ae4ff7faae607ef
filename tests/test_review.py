import contextlib
import io
import math
import re
import tempfile
import unittest
from pathlib import Path

from checks import window
from study.window import candidates, review
from tests.test_benches import ROOT, SUPPLY, behaviour
from tests.test_evaluate import AND, OR, STOP, amps, cell

WINDOW = (ROOT / "benches" / "window.sp").read_text()
EVALUATE = (ROOT / "benches" / "evaluate.sp").read_text()
WHERE = "tt, 27 C, 1.80 V"

# the window cells: margins of 150 mV (AND) and 100 mV (OR). Y rises through 10k into its own 100 fF
# and the bench's 5 fF; in the OR cell it waits for X to climb through 1k into 10 fF to the threshold
AND_CELL = dict(level_a=0.55, level_b=0.5, threshold=0.7)
OR_CELL = dict(level_a=0.7, level_b=0.8, threshold=0.6)
RISE_NS = 10e3 * 105e-15 * math.log(2) * 1e9
X_NS = 1e3 * 10e-15 * math.log(OR_CELL["level_a"] / (OR_CELL["level_a"] - OR_CELL["threshold"])) * 1e9

# the input's 10 mV switch adds some 5 ps on a 2 ns edge
DELAY_TOLERANCE_NS = 0.02

# CLK passes half the supply at 10.05 ns and again at 510.05 ns, the late inputs at 46.05 ns
STALL_SHARE = (510.05 - 46.05) / 500
STALL_UA = (0.0, 1.0, 3.0, 2.0)

# AB 00, 10, 01 and 11, greatest with one input high, so that swapped vectors would show
PRECHARGE_NA = (10.0, 40.0, 20.0, 30.0)

# held charges to VPWR within 1 ns while CLK is high and keeps its charge for 1000 s after; with
# CLK low the cell draws 10 nA when held is full
HELD = f"""bfill VPWR held I = v(on)*(v(VPWR) - v(held))/1k
cheld held VGND 1p
rheld held VGND 1e15
bheld VPWR VGND I = (1 - v(on))*10n*v(held)/{SUPPLY}"""


def window_cell(name, level_a, level_b, threshold, extra=""):
    return behaviour(name, level_a, level_b, threshold).replace(".ends", extra + "\n.ends")


def leak(name, nanoamps):
    """A cell that draws nanoamps of each vector while CLK is low."""
    return cell(name, "0", extra=f"bleak VPWR VGND I = (1 - v(on))*({amps([value * 1e-3 for value in nanoamps])})")


def table(output):
    """The rows of a markdown table as label: (value, where)."""
    return {label: (float(value), where) for label, value, where in
            re.findall(r"(?m)^\| ([A-Za-z ]+) \| (-?[\d.]+) \| (.+) \|$", output)}


class Benches(unittest.TestCase):
    ARRIVAL_LINES = ("let late = clock + 36e-9", "foreach timing 0 1", "$&a_time 100p 100p", "$&b_time 100p 100p")

    def test_arrival_and_edges(self):
        text = review.arrival_bench(WINDOW, -0.05, 0.5)
        for line in ("let late = clock + -50.0e-12", "foreach timing 1\n", "$&a_time 500.0p 500.0p",
                     "$&b_time 500.0p 500.0p"):
            self.assertEqual(text.count(line), 1, line)
        for line in self.ARRIVAL_LINES:
            self.assertNotIn(line, text)

    def test_late_inputs_of_the_evaluate(self):
        text = review.late_evaluate_bench(EVALUATE)
        self.assertEqual(text.count("let input_rise = 46e-9\n"), 1)
        self.assertNotIn("let input_rise = 2e-9", text)

    def test_line_missing_or_twice_fails(self):
        for build, text, lines, source in ((review.arrival_bench, WINDOW, self.ARRIVAL_LINES, "benches/window.sp"),
                                           (review.late_evaluate_bench, EVALUATE, ("let input_rise = 2e-9",),
                                            "benches/evaluate.sp")):
            for line in lines:
                for changed in (text.replace(line, ""), text + line + "\n"):
                    with self.subTest(line=line), self.assertRaisesRegex(window.WindowError, re.escape(source)):
                        build(changed)


class Figures(unittest.TestCase):
    LOW = (("tt", 27, 1.8), {"figure": -2.0})
    HIGH = (("ss", 125, 1.6), {"figure": 3.0})

    def test_least_and_greatest_in_either_order(self):
        for rows in ([self.LOW, self.HIGH], [self.HIGH, self.LOW]):
            self.assertEqual(review.extreme(rows, "figure", min), self.LOW)
            self.assertEqual(review.extreme(rows, "figure", max), self.HIGH)

    def test_no_point_fails(self):
        with self.assertRaisesRegex(window.WindowError, "no point gave figure"):
            review.extreme([], "figure", max)

    def test_missing_figures(self):
        point = {"errors": ["Error: stopped early"], "first": 1.0}
        self.assertEqual(window.gaps(point, ("first", "second", "third")),
                         ["Error: stopped early", "no value for second, third"])
        self.assertEqual(window.gaps({"first": 1.0, "second": 0.0}, ("first", "second")), [])


class StudyCase(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)
        # one ngspice run at a time: the test stages already run a module on each core
        self.study = review.Study(self.folder, self.folder / "out", 1, ["tt"], [27], [SUPPLY])

    def write(self, and_cell, or_cell):
        (self.folder / f"{AND}.spice").write_text(and_cell)
        (self.folder / f"{OR}.spice").write_text(or_cell)

    def run_bench(self, name, text, parameters, figures):
        [(point, values)] = self.study.run(name, text, parameters, figures)
        self.assertEqual(point, ("tt", 27, SUPPLY))
        self.assertEqual(window.gaps(values, figures), [])
        return values

    def case(self, name):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            failures = getattr(self.study, name)()
        return failures, output.getvalue()

    def fails(self, name):
        """The output of a case that must fail, by a failing count or an error."""
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            try:
                self.assertGreater(getattr(self.study, name)(), 0, name)
            except window.WindowError:
                pass
        return output.getvalue()


class Arrival(StudyCase):
    def test_margins_and_delay_against_a_hand_calculation(self):
        self.write(window_cell(AND, **AND_CELL), window_cell(OR, **OR_CELL))
        # from the start of the late input's edge to the later of it and CLK at half the supply
        for arrival, edge, wait in ((0.2, 0.1, 0.05), (-0.2, 0.1, 0.25), (36, 2.0, 1.0)):
            with self.subTest(arrival=arrival, edge=edge):
                values = self.run_bench(f"arrival_{arrival:g}_{edge:g}", review.arrival_bench(WINDOW, arrival, edge),
                                        self.study.spec["parameters"], window.FIGURES)
                self.assertAlmostEqual(values["and2_margin_mv"], 150, delta=2)
                self.assertAlmostEqual(values["or2_margin_mv"], 100, delta=2)
                self.assertAlmostEqual(values["camo2_delay_ns"], wait + X_NS + RISE_NS, delta=DELAY_TOLERANCE_NS)

    def test_margin_past_its_limit_fails_every_case(self):
        self.write(window_cell(AND, **{**AND_CELL, "level_a": 0.71}), window_cell(OR, **OR_CELL))
        failures, output = self.case("arrival")
        names = [f"arrival_{value:g}" for value in review.ARRIVALS_NS] + [f"edge_{value:g}" for value in review.EDGES_NS]
        reasons = re.findall(rf"(?m)^  (\S+) {WHERE}: AND margin (-?[\d.]+) mV under 1 mV$", output)
        self.assertEqual(failures, len(names))
        self.assertEqual([name for name, _ in reasons], names)
        for _, margin in reasons:
            self.assertAlmostEqual(float(margin), -10, delta=2)


class Stall(StudyCase):
    def test_mean_from_the_late_inputs(self):
        self.write(cell(AND, amps(STALL_UA)), cell(OR, amps([value / 2 for value in STALL_UA])))
        values = self.run_bench("stall", review.late_evaluate_bench(EVALUATE), {"evaluate_ns": review.EVALUATE_NS},
                                review.EVALUATE_FIGURES)
        for key, microamps in (("camo2_and_ua", 3.0), ("camo2_or_ua", 1.5), ("camo2_max_ua", 3.0)):
            self.assertAlmostEqual(values[key], microamps * STALL_SHARE, delta=5e-3 * microamps, msg=key)
        self.assertEqual((values["camo2_worst_cell"], values["camo2_worst_vector"]), (0, 2))

    def test_greatest_cell_in_either_order(self):
        greater, lesser = amps(STALL_UA), amps([value / 2 for value in STALL_UA])
        for and_draw, or_draw, worst in ((greater, lesser, "AND"), (lesser, greater, "OR")):
            with self.subTest(worst=worst):
                self.write(cell(AND, and_draw), cell(OR, or_draw))
                failures, output = self.case("stall")
                self.assertEqual(failures, 0)
                other = {"AND": "OR", "OR": "AND"}[worst]
                for label, share in (("before CLK", 1.0), ("36 ns after CLK", STALL_SHARE)):
                    found = re.search(rf"(?m)^greatest of both cells, inputs {label}: ([\d.]+) uA, (\w+) cell, "
                                      rf"AB (\d\d), (.+)$", output)
                    self.assertAlmostEqual(float(found.group(1)), 3 * share, delta=0.015)
                    self.assertEqual(found.groups()[1:], (worst, "01", WHERE))
                    rows = dict(re.findall(rf"(?m)^\| {label} \| (\w+) \| ([\d.]+) \| {WHERE} \|$", output))
                    self.assertAlmostEqual(float(rows[worst]), 3 * share, delta=0.015)
                    self.assertAlmostEqual(float(rows[other]), 1.5 * share, delta=0.008)


class Precharge(StudyCase):
    def test_each_vector_against_a_hand_calculation(self):
        self.write(leak(AND, PRECHARGE_NA), leak(OR, [2 * value for value in PRECHARGE_NA]))
        values = self.run_bench("precharge", review.PRECHARGE_DECK, {}, review.PRECHARGE_FIGURES)
        for vector, nanoamps in enumerate(PRECHARGE_NA):
            for name, expected in (("and", nanoamps), ("or", 2 * nanoamps)):
                for kind in ("op", "settled"):
                    key = f"vector{vector}_{name}_{kind}_na"
                    self.assertAlmostEqual(values[key], expected, delta=0.01 * expected, msg=key)

    def test_greatest_cell_in_either_order(self):
        greater, lesser = [2 * value for value in PRECHARGE_NA], PRECHARGE_NA
        for and_draw, or_draw, worst in ((greater, lesser, "AND"), (lesser, greater, "OR")):
            with self.subTest(worst=worst):
                self.write(leak(AND, and_draw), leak(OR, or_draw))
                failures, output = self.case("precharge")
                self.assertEqual(failures, 0)
                rows = table(output)
                for label in ("operating point", "settled precharge"):
                    self.assertAlmostEqual(rows[label][0], 80, delta=0.8)
                    self.assertEqual(rows[label][1], f"{WHERE}, {worst} cell, AB 10")

    def test_node_that_floats_in_precharge(self):
        self.write(cell(AND, "0", extra=HELD), leak(OR, (5.0,) * 4))
        failures, output = self.case("precharge")
        self.assertEqual(failures, 0)
        rows = table(output)
        for label, nanoamps, worst in (("operating point", 5, "OR"), ("settled precharge", 10, "AND"),
                                       ("operating point less settled precharge", 10, "AND")):
            self.assertAlmostEqual(rows[label][0], nanoamps, delta=0.01 * nanoamps, msg=label)
            self.assertIn(f", {worst} cell, ", rows[label][1])


class Failures(StudyCase):
    CASES = ("arrival", "stall", "precharge")

    def test_missing_cells_never_pass(self):
        for name in self.CASES:
            with self.subTest(case=name):
                self.fails(name)

    def test_run_that_stops_early_never_passes(self):
        self.write(window_cell(AND, **AND_CELL), window_cell(OR, **OR_CELL, extra=STOP))
        for name in self.CASES:
            with self.subTest(case=name):
                self.fails(name)

    def test_point_without_figures_prints_why(self):
        for name in self.CASES:
            with self.subTest(case=name):
                self.assertRegex(self.fails(name), rf"(?m)^  {name}\S* {WHERE}: ngspice exited 1 before the point ran")


class Command(unittest.TestCase):
    def test_unknown_candidate_or_case_fails(self):
        for argv in (["arrival", "--candidate", "nonesuch"], ["nonesuch", "--candidate", sorted(candidates.CANDIDATES)[0]]):
            with self.subTest(argv=argv), contextlib.redirect_stderr(io.StringIO()), \
                    self.assertRaises(SystemExit) as caught:
                review.main(argv)
            self.assertNotEqual(caught.exception.code, 0)


if __name__ == "__main__":
    unittest.main()
