import math
import re
import tomllib
import unittest

from tests.test_benches import ROOT, run

LIMITS = tomllib.loads((ROOT / "signoff" / "pavise.limits.toml").read_text())
ROW = next(row for row in LIMITS["spec"] if row["name"] == "evaluate_current2")
CORNER = next(corner for corner in LIMITS["corner"] if corner["name"] == ROW["corners"][0])
SUPPLY = CORNER["vdd"]
EVALUATE_NS = ROW["at"]["evaluate_ns"]
PORTS = "A B CLK VGND VNB VPB VPWR Y"
AND = "pavise_camo_and2_1"
OR = "pavise_camo_or2_1"

# While CLK is high the cell draws evaluate (amps, an expression) from its feed and discharges D to
# ground; while it is low it draws precharge (amps) and recharges D from the feed with a 1 ns time
# constant. The feed is VPWR, or a source inside the cell for one that never draws from its pin.
# v(age) counts microseconds from the rise of CLK.
CELL = """.subckt {name} {ports}
bclock on 0 V = 0.5*(1 + tanh((v(CLK) - {half})/0.01))
ba a_high 0 V = 0.5*(1 + tanh((v(A) - {half})/0.01))
bb b_high 0 V = 0.5*(1 + tanh((v(B) - {half})/0.01))
bage 0 age I = v(on)*1e-6
cage age 0 1p
rage age 0 1e12
bdraw {feed} VGND I = v(on)*({evaluate}) + (1 - v(on))*{precharge}
bcharge {feed} d I = (1 - v(on))*(v({feed}) - v(d))/100k
bdischarge d VGND I = v(on)*v(d)/100k
cd d VGND 10f
ry Y VGND 1k
{inside}
{extra}
.ends
"""

# weights of AB 00, 10, 01 and 11
VECTORS = ("(1 - v(a_high))*(1 - v(b_high))", "v(a_high)*(1 - v(b_high))", "(1 - v(a_high))*v(b_high)",
           "v(a_high)*v(b_high)")


def amps(microamps):
    """One current for every vector, or four for AB 00, 10, 01 and 11."""
    if isinstance(microamps, (int, float)):
        return f"{microamps * 1e-6:g}"
    return " + ".join(f"{value * 1e-6:g}*{weight}" for value, weight in zip(microamps, VECTORS))


def cell(name, evaluate, precharge_ua=0.0, fed=True, ports=PORTS, extra=""):
    feed, inside = ("VPWR", "") if fed else ("inside", f"vinside inside VGND {SUPPLY}")
    return CELL.format(name=name, ports=ports, half=SUPPLY / 2, feed=feed, inside=inside, extra=extra,
                       evaluate=evaluate, precharge=f"{precharge_ua * 1e-6:g}")


def pair(and_ua, or_ua):
    return cell(AND, amps(and_ua)) + cell(OR, amps(or_ua))


def evaluate(cells, evaluate_ns=EVALUATE_NS):
    return run("evaluate.sp", cells, f".param vdd={SUPPLY} evaluate_ns={evaluate_ns}\n")


# a current that falls from its peak with a 100 ns time constant through evaluate, over a steady
# precharge current, so that a mean taken from time 0 or past CLK falling reads well off
DECAY_PEAK_UA = 20.0
DECAY_US = 0.1
DECAY_PRECHARGE_UA = 100.0
DECAY_EXPRESSION = f"{DECAY_PEAK_UA * 1e-6:g}*exp(-v(age)/{DECAY_US:g})"
SHORT_EVALUATE_NS = 100

# ngspice steps some 10 ps across each CLK edge, where the behavioural current turns within 2 ps,
# which costs some 2e-4 of the mean; a mean from the start of CLK's rise reads 2.5e-3 high
DECAY_TOLERANCE = 1e-3

# ngspice can't take the root past 200 ns, so the run ends there
STOP = "bstop stop VGND V = sqrt(200e-9 - time)\nrstop stop VGND 1k"

# the same root, taken only while A is high, stops the runs of vectors 10 and 11 alone
STOP_WITH_A = "bstop stop VGND V = sqrt(200e-9 - time*v(a_high))\nrstop stop VGND 1k"

# reltol on the switch level v(on) and the six digits that echo prints
TOLERANCE = 1e-4


class EvaluateBench(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cases = {
            "inside": pair(4.9, 4.9),
            "past": pair(5.1, 5.1),
            "and_worse": pair(4.0, 3.0),
            "or_worse": pair(3.0, 4.0),
            "vector_01": pair((1.0, 2.0, 4.5, 3.0), 2.0),
            "vector_10": pair(2.0, (1.0, 4.5, 2.0, 3.0)),
            "decay": cell(AND, DECAY_EXPRESSION, precharge_ua=DECAY_PRECHARGE_UA) + cell(OR, amps(1.0)),
            "stops_early": cell(AND, amps(3.0)) + cell(OR, amps(3.0), extra=STOP),
            "stops_early_with_a": cell(AND, amps(3.0)) + cell(OR, amps(3.0), extra=STOP_WITH_A),
            "unreadable": cell(AND, amps(3.0)) + cell(OR, amps(3.0), ports="A B CLK VGND VPWR Y"),
            "not_fed": cell(AND, amps(3.0)) + cell(OR, amps(3.0), fed=False),
        }
        # one run at a time: the test stages already run a module on each core
        cls.runs = {name: evaluate(deck) for name, deck in cases.items()}
        cls.runs["decay_short"] = evaluate(cases["decay"], SHORT_EVALUATE_NS)

    def assertMean(self, found, microamps):
        self.assertAlmostEqual(found, microamps, delta=TOLERANCE * microamps)

    def test_known_current_either_side_of_limit(self):
        inside, _ = self.runs["inside"]
        past, _ = self.runs["past"]
        self.assertMean(inside["camo2_max_ua"], 4.9)
        self.assertMean(past["camo2_max_ua"], 5.1)
        self.assertLess(inside["camo2_max_ua"], ROW["max"])
        self.assertGreater(past["camo2_max_ua"], ROW["max"])

    def test_worst_personality_in_either_order(self):
        for case, worst_cell in (("and_worse", 0), ("or_worse", 1)):
            values, _ = self.runs[case]
            self.assertMean(values["camo2_and_ua"], 4.0 if worst_cell == 0 else 3.0)
            self.assertMean(values["camo2_or_ua"], 3.0 if worst_cell == 0 else 4.0)
            self.assertMean(values["camo2_max_ua"], 4.0)
            self.assertEqual(values["camo2_worst_cell"], worst_cell)

    def test_worst_vector(self):
        for case, worst_cell, worst_vector in (("vector_01", 0, 2), ("vector_10", 1, 1)):
            values, _ = self.runs[case]
            self.assertMean(values["camo2_max_ua"], 4.5)
            self.assertEqual(values["camo2_worst_cell"], worst_cell)
            self.assertEqual(values["camo2_worst_vector"], worst_vector)

    def test_mean_of_a_decaying_current_is_its_charge_over_the_evaluate(self):
        for case, evaluate_ns in (("decay", EVALUATE_NS), ("decay_short", SHORT_EVALUATE_NS)):
            values, _ = self.runs[case]
            evaluate_us = evaluate_ns * 1e-3
            charge_pc = DECAY_PEAK_UA * DECAY_US * (1 - math.exp(-evaluate_us / DECAY_US))
            mean_ua = charge_pc / evaluate_us
            self.assertAlmostEqual(values["camo2_and_ua"], mean_ua, delta=DECAY_TOLERANCE * mean_ua)

    def test_run_that_stops_early_gives_no_figure(self):
        values, output = self.runs["stops_early"]
        self.assertRegex(output, r"(?m)^Error: the run of vector \d stopped early")
        self.assertEqual([name for name in values if name.startswith("camo2_")], [])

    def test_error_names_the_first_run_that_stops_early(self):
        values, output = self.runs["stops_early_with_a"]
        self.assertEqual(output.count("tran simulation(s) aborted"), 2)
        self.assertEqual(re.findall(r"(?m)^Error: the run of vector (\d) stopped early$", output), ["1"])
        self.assertEqual([name for name in values if name.startswith("camo2_")], [])

    def test_unreadable_cell_gives_no_figure(self):
        values, output = self.runs["unreadable"]
        self.assertRegex(output, r"(?i)error")
        self.assertEqual([name for name in values if name.startswith("camo2_")], [])

    def test_supply_that_feeds_no_cell_fails(self):
        values, output = self.runs["not_fed"]
        self.assertRegex(output, r"(?m)^Error: the supply of the or cell carries no charge in precharge")
        self.assertEqual([name for name in values if name.startswith("camo2_")], [])


if __name__ == "__main__":
    unittest.main()
