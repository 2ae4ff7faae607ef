import re
import subprocess
import tempfile
import unittest
from pathlib import Path

from pavise import configuration

ROOT = Path(__file__).resolve().parent.parent
SUPPLY = 1.8
EVALUATE_NS = 500
SENSE_NS = 10

# a cell whose X, replicas and output follow given levels: X settles to level_a (A high) or
# level_b (B high) while CLK is high, and Y rises through a 1 ns RC once X passes threshold
# (or both inputs are high)
BEHAVIOUR = """.subckt {name} A B CLK VGND VNB VPB VPWR Y
bclock on 0 V = 0.5*(1 + tanh((v(CLK) - 0.9)/0.01))
ba a_high 0 V = 0.5*(1 + tanh((v(A) - 0.9)/0.01))
bb b_high 0 V = 0.5*(1 + tanh((v(B) - 0.9)/0.01))
bx drive 0 V = v(on)*max(v(a_high)*{level_a}, v(b_high)*{level_b})
rx drive {x_node} 1k
cx {x_node} 0 10f
breplica_and r_and 0 V = v(on)*max(v(a_high), v(b_high))*0.4
breplica_or r_or 0 V = v(on)*max(v(a_high), v(b_high))*0.6
by pull 0 V = {supply}*v(on)*max(v(a_high)*v(b_high), max(v(a_high), v(b_high))*0.5*(1 + tanh((v({x_node}) - {threshold})/0.0005)))
ry pull Y 10k
cy Y 0 100f
.ends
"""


def behaviour(name, level_a, level_b, threshold, x_node="x"):
    return BEHAVIOUR.format(name=name, level_a=level_a, level_b=level_b, threshold=threshold,
                            supply=SUPPLY, x_node=x_node)


def run(deck, cells, parameters):
    text = (ROOT / "benches" / deck).read_text()
    title, rest = text.split("\n", 1)
    # ngspice takes the last .param of a name, so the test's values go after the deck's own defaults
    control = re.search(r"^\.control\s*$", rest, flags=re.M | re.I)
    if not control:
        raise ValueError(f"{deck}: no .control line to put the test's parameters before")
    body, commands = rest[:control.start()], rest[control.start():]
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "run.sp"
        path.write_text(title + "\n" + configuration.spice_options() + "\n" + cells + body + parameters + commands)
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                                timeout=600)
    output = result.stdout + result.stderr
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = ([-0-9.eE+]+)\s*$", output, flags=re.M)}
    return values, output


# a deck with its own defaults, one of which the test overrides
DEFAULTS = """defaults
.param vdd=1.0 load_ff=2
.csparam supply={vdd}
.csparam load={load_ff}
v1 a 0 {vdd}
r1 a 0 1k
.control
set num_threads=1
op
echo "supply = $&supply"
echo "load = $&load"
.endc
.end
"""


class Run(unittest.TestCase):
    def run_deck(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "deck.sp"
            path.write_text(text)
            return run(str(path), "", f".param vdd={SUPPLY}\n")

    def test_parameters_override_the_decks_defaults(self):
        values, _ = self.run_deck(DEFAULTS)
        self.assertEqual(values, {"supply": SUPPLY, "load": 2})

    def test_deck_without_control_fails(self):
        without = DEFAULTS.replace(".control\n", "").replace(".endc\n", "")
        with self.assertRaisesRegex(ValueError, r"deck\.sp: no \.control line"):
            self.run_deck(without)


def window(and_cell, or_cell):
    parameters = f".param vdd={SUPPLY} evaluate_ns={EVALUATE_NS} sense_ns={SENSE_NS}\n"
    return run("window.sp", and_cell + or_cell, parameters)


# rise through the RC to half the supply, after CLK or the input passes 0.9 V on its 100 ps edge
DELAY_NS = 0.05 + 1.0 * 0.6931


class WindowBench(unittest.TestCase):
    def check(self, and_levels, or_levels, worst_and, worst_or):
        values, output = window(behaviour("pavise_camo_and2_1", *and_levels, 0.7),
                                behaviour("pavise_camo_or2_1", *or_levels, 0.6))
        # AND: X may rise to the threshold, OR: X may fall to it
        self.assertAlmostEqual(values["and2_margin_mv"], (0.7 - max(and_levels)) * 1e3, delta=2)
        self.assertAlmostEqual(values["or2_margin_mv"], (min(or_levels) - 0.6) * 1e3, delta=2)
        # the trip lies at the threshold, against the replicas' midpoint of 0.5 V
        self.assertAlmostEqual(values["and2_offset_mv"], 200, delta=3)
        self.assertAlmostEqual(values["or2_offset_mv"], 100, delta=3)
        self.assertAlmostEqual(values["camo2_delay_ns"], DELAY_NS, delta=0.1)
        self.assertRegex(output, rf"worst: and vector {worst_and} timing \d, or vector {worst_or} timing \d")

    def test_least_margin_from_input_a(self):
        self.check((0.55, 0.5), (0.75, 0.8), worst_and=1, worst_or=1)

    def test_least_margin_from_input_b(self):
        self.check((0.5, 0.55), (0.8, 0.75), worst_and=2, worst_or=2)

    # vector 01 runs first; 10 then lies inside the 15 mV that a later search tries first
    def test_least_margin_just_under_the_first_search(self):
        self.check((0.51, 0.5), (0.79, 0.8), worst_and=1, worst_or=1)

    def test_one_mv_inside_each_limit(self):
        values, _ = window(behaviour("pavise_camo_and2_1", 0.5, 0.5, 0.502),
                           behaviour("pavise_camo_or2_1", 0.8, 0.8, 0.798))
        self.assertLess(values["and2_margin_mv"], 2.5)
        self.assertGreater(values["and2_margin_mv"], -0.5)
        self.assertLess(values["or2_margin_mv"], 2.5)
        self.assertGreater(values["or2_margin_mv"], -0.5)

    def test_just_past_each_limit_is_negative(self):
        values, _ = window(behaviour("pavise_camo_and2_1", 0.5, 0.5, 0.49),
                           behaviour("pavise_camo_or2_1", 0.8, 0.8, 0.81))
        self.assertLess(values["and2_margin_mv"], 0)
        self.assertLess(values["or2_margin_mv"], 0)

    def test_output_that_never_rises_counts_the_whole_evaluate(self):
        values, _ = window(behaviour("pavise_camo_and2_1", 0.5, 0.5, 0.7),
                           behaviour("pavise_camo_or2_1", 0.8, 0.8, 1.7))
        self.assertLessEqual(values["or2_margin_mv"], -300)
        self.assertAlmostEqual(values["camo2_delay_ns"], EVALUATE_NS, delta=0.01)

    def test_cell_without_x_fails(self):
        values, output = window(behaviour("pavise_camo_and2_1", 0.5, 0.5, 0.7, x_node="other"),
                                behaviour("pavise_camo_or2_1", 0.8, 0.8, 0.6))
        self.assertRegex(output, r"(?i)error")
        self.assertNotIn("and2_margin_mv", values)


def load(name, nanoamps):
    return (f".subckt {name} A B CLK VGND VNB VPB VPWR Y\n"
            f"rload VPWR VGND {1.95 / (nanoamps * 1e-9):.6g}\n.ends\n")


class PrechargeBench(unittest.TestCase):
    def supply_current(self, and_na, or_na):
        values, _ = run("precharge.sp", load("pavise_camo_and2_1", and_na) + load("pavise_camo_or2_1", or_na),
                        ".param vdd=1.95\n")
        return values

    def test_worst_personality_in_either_order(self):
        for and_na, or_na in ((100, 50), (50, 100)):
            values = self.supply_current(and_na, or_na)
            self.assertAlmostEqual(values["camo2_and_na"], and_na, delta=0.01)
            self.assertAlmostEqual(values["camo2_or_na"], or_na, delta=0.01)
            self.assertAlmostEqual(values["camo2_max_na"], 100, delta=0.01)

    def test_missing_cell_fails(self):
        values, output = run("precharge.sp", load("pavise_camo_and2_1", 10), ".param vdd=1.95\n")
        self.assertNotIn("camo2_max_na", values)
        self.assertRegex(output, r"(?i)error|unknown subckt")


if __name__ == "__main__":
    unittest.main()
