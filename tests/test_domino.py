import tempfile
import unittest
from pathlib import Path
from unittest import mock

from characterise import cells, domino, liberty, simulate, verilog

ROOT = Path(__file__).resolve().parent.parent
CELLS, _ = cells.library_cells()
TT = {"name": "tt_025C_1v80", "process": "tt", "temp": 25, "vdd": 1.8}
AND = dict(CELLS["pavise_camo_and2_1"], name="pavise_camo_and2_1")
OR = dict(CELLS["pavise_camo_or2_1"], name="pavise_camo_or2_1")
SCHEMATIC = {cell["name"]: ROOT / "cells" / cell["name"] / f"{cell['name']}.cdl" for cell in (AND, OR)}
SLEW = 0.15


def peak(cell, vector, fall_ns, clock_mid_ns, folder, name):
    """Highest Y when CLK rises at its midpoint and the first input falls at its own, both ramps of SLEW."""
    ramp = SLEW / simulate.RAMP
    clock_start = clock_mid_ns - ramp / 2
    fall_start = fall_ns - ramp / 2
    levels = [f"v{pin.lower()} {pin} 0 {value * 1.8}" for pin, value in vector.items() if pin != "A"]
    deck = "\n".join([
        simulate.header(TT, "/opt/pdk", f"{cell['name']}: A falls at {fall_ns} ns"),
        f".include {SCHEMATIC[cell['name']]}",
        "vpwr VPWR 0 1.8", "vgnd VGND 0 0",
        f"vclk CLK 0 pwl(0 0 {clock_start}n 0 {clock_start + ramp}n 1.8)",
        f"va A 0 pwl(0 1.8 {fall_start}n 1.8 {fall_start + ramp}n 0)",
        *levels,
        "xdut A B CLK VGND VGND VPWR VPWR Y " + cell["name"],
        f"cload Y 0 {cell['loads'][1]}p",
        ".control", "set num_threads=1",
        f"tran 1p {clock_mid_ns + 12}n 0 20p",
        "meas tran top max v(Y)",
        'echo "peak $&top"',
        ".endc", ".end", ""])
    output = simulate.run(deck, folder, name)
    return simulate.records(output, Path(folder) / f"{name}.sp", "peak", ("volts",))[0]["volts"]


class Recipes(unittest.TestCase):
    def test_sides_and_vectors_of_each_personality(self):
        self.assertEqual(AND["domino"]["sides"], {"A": {"B": 1}, "B": {"A": 1}})
        self.assertEqual(OR["domino"]["sides"], {"A": {"B": 0}, "B": {"A": 0}})
        clock = [arc["when"] for arc in AND["arcs"] if arc["related"] == "CLK" and arc["out_edge"] == "rise"]
        self.assertEqual(clock, [{"A": 1, "B": 1}])
        clock = [arc["when"] for arc in OR["arcs"] if arc["related"] == "CLK" and arc["out_edge"] == "rise"]
        self.assertEqual(clock, [{"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}])

    def test_each_clock_rise_is_followed_by_its_fall(self):
        for cell in (AND, OR):
            for index, arc in enumerate(cell["arcs"]):
                if arc["related"] == "CLK" and arc["out_edge"] == "rise":
                    following = cell["arcs"][index + 1]
                    self.assertEqual((following["related"], following["out_edge"], following["when"]),
                                     ("CLK", "fall", arc["when"]))

    def test_every_state_of_an_arc_has_a_leakage_state(self):
        for cell in (AND, OR):
            for arc in cell["arcs"]:
                for state in domino.arc_states(cell, arc):
                    self.assertTrue(state is None or state in cell["leakage"], f"{cell['name']}: {state}")


class Prediction(unittest.TestCase):
    SLEWS = [0.01, 0.15, 1.5]

    def test_first_point_has_none(self):
        self.assertIsNone(domino.prediction(0, 0, self.SLEWS))

    def test_row_and_column_extrapolate_from_two_neighbours(self):
        self.assertEqual(domino.prediction(0, 1, self.SLEWS), "result_0_0")
        self.assertEqual(domino.prediction(0, 2, self.SLEWS), "(result_0_1 + (result_0_1 - result_0_0)*9.64286)")
        self.assertEqual(domino.prediction(2, 0, self.SLEWS), "(result_1_0 + (result_1_0 - result_0_0)*9.64286)")

    def test_inner_point_from_three(self):
        self.assertEqual(domino.prediction(1, 2, self.SLEWS), "(result_0_2 + result_1_1 - result_0_1)")


class Energies(unittest.TestCase):
    """The evaluate current of each side of an arc's midpoint comes off its energy."""

    def powers(self):
        # nW, one value per state of the recipe, distinct so that a wrong state shows
        return [float(index + 1) * 1000 for index in range(len(AND["leakage"]))]

    def point(self, before, after):
        return {(0.15, 0.006): {"supply": 1e-12, "before": before, "after": after}}

    def test_clock_rise_takes_the_evaluate_state_after_and_its_fall_before(self):
        powers = self.powers()
        evaluate = powers[AND["leakage"].index({"A": 1, "B": 1, "CLK": 1})] * 1e-9
        arcs = [self.point(0, 10e-9), self.point(2e-9, 0)] + [self.point(1e-9, 3e-9)] * 2
        found = domino.energies(AND, arcs, powers)
        self.assertAlmostEqual(found[0][(0.15, 0.006)]["energy"], 1e-12 - evaluate * 10e-9, delta=1e-20)
        self.assertAlmostEqual(found[1][(0.15, 0.006)]["energy"], 1e-12 - evaluate * 2e-9, delta=1e-20)

    def test_input_rise_takes_both_evaluate_states(self):
        powers = self.powers()
        before = powers[AND["leakage"].index({"A": 0, "B": 1, "CLK": 1})] * 1e-9
        after = powers[AND["leakage"].index({"A": 1, "B": 1, "CLK": 1})] * 1e-9
        arcs = [self.point(0, 0)] * 2 + [self.point(1e-9, 3e-9)] * 2
        found = domino.energies(AND, arcs, powers)
        index = next(i for i, arc in enumerate(AND["arcs"]) if arc["related"] == "A")
        self.assertAlmostEqual(found[index][(0.15, 0.006)]["energy"], 1e-12 - before * 1e-9 - after * 3e-9,
                               delta=1e-20)

    def test_missing_state_fails(self):
        cell = dict(AND, leakage=AND["leakage"][:-1])
        arcs = [self.point(0, 10e-9)] * len(AND["arcs"])
        with self.assertRaisesRegex(simulate.SimulationError, "no leakage state"):
            domino.energies(cell, arcs, self.powers()[:-1])


class Parsing(unittest.TestCase):
    def test_missing_constraint_point_fails(self):
        output = "constraint 0.01 0.01 -0.5 11\n"
        with mock.patch.object(domino, "run", return_value=output):
            with self.assertRaisesRegex(simulate.SimulationError, "1 of 9 constraints"):
                domino.characterise_constraint(OR, "A", {"B": 0}, "setup", TT, SCHEMATIC[OR["name"]],
                                               [0.01, 0.15, 1.5], "/tmp", "/opt/pdk")

    def test_garbled_constraint_line_fails(self):
        with mock.patch.object(domino, "run", return_value="constraint 0.01 0.01 nan? 11\n"):
            with self.assertRaisesRegex(simulate.SimulationError, "unparsed line"):
                domino.characterise_constraint(OR, "A", {"B": 0}, "setup", TT, SCHEMATIC[OR["name"]],
                                               [0.01], "/tmp", "/opt/pdk")

    def test_table_without_an_output_edge_fails(self):
        output = "rise 0.01 0.0005 -1 0 1e-13 0 1e-9\n"
        with mock.patch.object(domino, "run", return_value=output):
            with self.assertRaisesRegex(simulate.SimulationError, "no rise of Y"):
                domino.characterise_input(AND, "A", {"B": 1}, TT, SCHEMATIC[AND["name"]], [0.01], [0.0005],
                                          "/tmp", "/opt/pdk")


class Views(unittest.TestCase):
    """Liberty and the specify block of a domino cell from made-up results."""

    def result(self, cell):
        point = {"delay": 0.2e-9, "transition": 0.1e-9, "energy": 1e-13}
        table = {(slew, load): point for slew in cells.SLEWS for load in cell["loads"]}
        grid = {(clock, data): -0.5 for clock in cells.CONSTRAINT_SLEWS for data in cells.CONSTRAINT_SLEWS}
        holds = {key: 1.25 for key in grid}
        constraints = {("setup", pin): grid for pin in "AB"}
        constraints.update({("hold", pin): holds for pin in "AB"})
        return {"arcs": [table] * len(cell["arcs"]), "constraints": constraints,
                "capacitance": {pin: {"rise": 0.01, "fall": 0.01} for pin in cell["inputs"]},
                "leakage": [1.0] * len(cell["leakage"])}

    def test_liberty_gives_states_and_only_falling_constraints(self):
        text = "\n".join(liberty.cell_lines("pavise_camo_or2_1", OR, 143.11, self.result(OR), cells.SLEWS,
                                            cells.CONSTRAINT_SLEWS))
        self.assertEqual(text.count('when : "!A&B";'), 2)
        self.assertEqual(text.count('when : "!B&CLK";'), 2)
        self.assertEqual(text.count("timing_type : setup_rising;"), 2)
        self.assertEqual(text.count("timing_type : hold_rising;"), 2)
        self.assertEqual(text.count("fall_constraint"), 4)
        self.assertNotIn("rise_constraint", text)

    def test_specify_takes_the_slowest_state_and_falling_inputs(self):
        result = self.result(OR)
        slow = {key: dict(point, delay=0.4e-9) for key, point in result["arcs"][2].items()}
        result["arcs"][2] = slow
        block = "\n".join(verilog.specify(OR, result, cells.SLEWS, cells.CONSTRAINT_SLEWS))
        self.assertIn("(CLK => Y) = (0.400, 0.200);", block)
        self.assertIn("(A => Y) = 0.200;", block)
        self.assertIn("$setuphold(posedge CLK, negedge A, -0.500, 1.250);", block)


class FallingInput(unittest.TestCase):
    """Setup and hold of a falling A against the rising CLK, against single runs on either side."""

    def search(self, cell, kind, folder):
        side = cell["domino"]["sides"]["A"]
        found = domino.characterise_constraint(cell, "A", side, kind, TT, SCHEMATIC[cell["name"]], [SLEW],
                                               Path(folder) / kind, "/opt/pdk")
        return found[(SLEW, SLEW)]

    def test_setup_bounds_a_fall_that_keeps_y_low(self):
        with tempfile.TemporaryDirectory() as folder:
            value = self.search(OR, "setup", folder)
            vector = {"A": 1, "B": 0}
            early = peak(OR, vector, 3.0 - value - 0.015, 3.0, folder, "early")
            late = peak(OR, vector, 3.0 - value + 0.015, 3.0, folder, "late")
        self.assertLess(early, 0.18)
        self.assertGreater(late, 0.18)

    def test_hold_bounds_a_fall_after_which_y_still_rises(self):
        with tempfile.TemporaryDirectory() as folder:
            value = self.search(AND, "hold", folder)
            vector = {"A": 1, "B": 1}
            early = peak(AND, vector, 3.0 + value - 0.015, 3.0, folder, "early")
            late = peak(AND, vector, 3.0 + value + 0.015, 3.0, folder, "late")
        self.assertGreater(value, 0)
        self.assertLess(early, 1.62)
        self.assertGreater(late, 1.62)


class EvaluateCurrent(unittest.TestCase):
    """The CLK-high state against the ground current of a second deck."""

    def ground_power(self, cell, vector, folder):
        deck = "\n".join([
            simulate.header(TT, "/opt/pdk", f"{cell['name']}: ground current in evaluate"),
            f".include {SCHEMATIC[cell['name']]}",
            "vpwr VPWR 0 1.8", "vgnd VGND 0 0",
            "vclk CLK 0 pwl(0 0 2n 0 2.1n 1.8)",
            f"va A 0 {vector['A'] * 1.8}", f"vb B 0 {vector['B'] * 1.8}",
            "xdut A B CLK VGND VGND VPWR VPWR Y " + cell["name"],
            ".control", "set num_threads=1",
            "tran 10p 60n 0 100p",
            "meas tran sunk avg i(vgnd) from=12.05n to=52.05n",
            'echo "ground $&sunk"',
            ".endc", ".end", ""])
        output = simulate.run(deck, folder, "ground")
        return simulate.records(output, Path(folder) / "ground.sp", "ground", ("amps",))[0]["amps"] * 1.8 * 1e9

    def test_evaluate_state_matches_the_ground_current(self):
        with tempfile.TemporaryDirectory() as folder:
            values = domino.characterise_leakage(AND, TT, SCHEMATIC[AND["name"]], Path(folder) / "leakage",
                                                 "/opt/pdk")
            state = AND["leakage"].index({"A": 0, "B": 1, "CLK": 1})
            second = self.ground_power(AND, {"A": 0, "B": 1}, folder)
        self.assertGreater(second, 1000)
        self.assertAlmostEqual(values[state], second, delta=0.02 * second)


class Energy(unittest.TestCase):
    """CLK's rise plus fall energy against a whole 50 ns evaluate in a second deck, less the evaluate
    current over it."""

    LOAD_PF = 0.006

    def cycle(self, cell, vector, folder):
        ramp = SLEW / simulate.RAMP
        deck = "\n".join([
            simulate.header(TT, "/opt/pdk", f"{cell['name']}: one cycle"),
            f".include {SCHEMATIC[cell['name']]}",
            "vpwr VPWR 0 1.8", "vgnd VGND 0 0",
            f"vclk CLK 0 pwl(0 0 1n 0 {1 + ramp}n 1.8 {51 + ramp}n 1.8 {51 + 2 * ramp}n 0)",
            f"va A 0 {vector['A'] * 1.8}", f"vb B 0 {vector['B'] * 1.8}",
            "xdut A B CLK VGND VGND VPWR VPWR Y " + cell["name"],
            f"cload Y 0 {self.LOAD_PF}p",
            ".control", "set num_threads=1",
            "tran 1p 60n 0 20p",
            "meas tran charge integ i(vpwr) from=0.9n to=60n",
            "meas tran rise when v(CLK)=0.9 rise=1",
            "meas tran fall when v(CLK)=0.9 fall=1",
            'echo "cycle $&charge $&rise $&fall"',
            ".endc", ".end", ""])
        output = simulate.run(deck, folder, "cycle")
        return simulate.records(output, Path(folder) / "cycle.sp", "cycle", ("charge", "rise", "fall"))[0]

    def test_rise_plus_fall_equals_a_cycle_less_the_evaluate_current(self):
        cell, vector = OR, {"A": 0, "B": 1}
        with tempfile.TemporaryDirectory() as folder:
            rise, fall = domino.characterise_clock(cell, vector, TT, SCHEMATIC[cell["name"]], [SLEW],
                                                   [self.LOAD_PF], Path(folder) / "clock", "/opt/pdk")
            leakage = domino.characterise_leakage(cell, TT, SCHEMATIC[cell["name"]], Path(folder) / "leakage",
                                                  "/opt/pdk")
            index = next(i for i, arc in enumerate(cell["arcs"]) if arc["related"] == "CLK" and arc["when"] == vector)
            arcs = [{}] * len(cell["arcs"])
            arcs[index], arcs[index + 1] = rise, fall
            arcs = [points if points else {(SLEW, self.LOAD_PF): {"supply": 0, "before": 0, "after": 0}}
                    for points in arcs]
            found = domino.energies(cell, arcs, leakage)
            total = sum(found[i][(SLEW, self.LOAD_PF)]["energy"] for i in (index, index + 1))
            cycle = self.cycle(cell, vector, folder)
        evaluate = leakage[cell["leakage"].index(dict(vector, CLK=1))] * 1e-9
        second = -1.8 * cycle["charge"] - evaluate * (cycle["fall"] - cycle["rise"]) - self.LOAD_PF * 1e-12 * 1.8 ** 2
        self.assertGreater(total, 0)
        self.assertAlmostEqual(total, second, delta=0.05 * second)


if __name__ == "__main__":
    unittest.main()
