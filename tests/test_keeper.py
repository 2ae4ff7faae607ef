import tempfile
import unittest
from pathlib import Path

from tests.test_benches import ROOT, run

SUPPLY = 1.95
PORTS = "A B CLK VGND VNB VPB VPWR Y"
MIDDLE_NS = 10 + 500 / 2

# each dynamic node charges from 0 over the first 5 ns to its precharge of the supply while CLK is
# low, and drops by its droop (fractions of the supply) while it is high, by leak more at a steady
# rate over the 500 ns of evaluate, and by pulse_droop more while the pulse condition holds; Y rises
# to rise of the supply while CLK is high. Where the cell's function reads 1, the nodes fall to 0
# and Y to the supply, as the OR cell does at vectors 10 and 01. The noise of a low input counts
# only within 1 ns of the middle of evaluate, in proportion to the input's level, 1 at 20% of the
# supply.
CELL = """.subckt {name} {ports}
bclock on 0 V = 0.5*(1 + tanh((v(CLK) - {half})/0.01))
ba a_high 0 V = 0.5*(1 + tanh((v(A) - {half})/0.01))
bb b_high 0 V = 0.5*(1 + tanh((v(B) - {half})/0.01))
bmiddle middle 0 V = (time > {middle_start})*(time < {middle_end})
ban a_noise 0 V = v(middle)*(1 - v(a_high))*v(A)/{noise}
bbn b_noise 0 V = v(middle)*(1 - v(b_high))*v(B)/{noise}
bpulse pulse 0 V = {pulse}
bone one 0 V = v(on)*{function}
{nodes}by lift 0 V = {supply}*max(v(on)*{rise}, v(one))
ry lift Y 1k
cy Y 0 10f
.ends
"""

NODE = """b{node} drive_{node} 0 V = {supply}*({precharge}*min(time/5e-9, 1)
+ - v(on)*({droop} + {leak}*max(time - 10.05e-9, 0)/500e-9 + {pulse_droop}*v(pulse)))*(1 - v(one))
r{node} drive_{node} {node} 1
c{node} {node} 0 10f
"""

NO_PULSE = "0"
PULSE_AT_VECTOR_01 = "v(a_noise)*v(b_high)"
PULSE_ON_BOTH_AT_ONCE = "min(v(a_noise), v(b_noise))"
FUNCTIONS = {"pavise_camo_and2_1": "v(a_high)*v(b_high)", "pavise_camo_or2_1": "max(v(a_high), v(b_high))"}

# the next circuit's nodes, and the line of the bench that lists today's
NEXT_NODES = ("d_sense", "d_both")
NODE_LIST = "set dynamic_nodes = ( d )"


# droops gives each dynamic node its droop, in place of the one node d; precharges gives a node a
# precharge of its own
def cell(name, droop=0.0, leak=0.0, rise=0.0, precharge=1.0, pulse=NO_PULSE, pulse_droop=0.0, ports=PORTS,
         droops=None, precharges=None):
    droops = droops or {"d": droop}
    precharges = precharges or {}
    nodes = "".join(NODE.format(node=node, supply=SUPPLY, precharge=precharges.get(node, precharge), droop=level,
                                leak=leak, pulse_droop=pulse_droop)
                    for node, level in droops.items())
    return CELL.format(name=name, ports=ports, half=SUPPLY / 2, noise=0.2 * SUPPLY, supply=SUPPLY,
                       middle_start=(MIDDLE_NS - 1) * 1e-9, middle_end=(MIDDLE_NS + 1) * 1e-9,
                       function=FUNCTIONS[name], nodes=nodes, rise=rise, pulse=pulse)


def pair(and_cell=None, or_cell=None):
    return (and_cell or cell("pavise_camo_and2_1")) + (or_cell or cell("pavise_camo_or2_1"))


def next_cell(name, sense=0.0, both=0.0, **settings):
    return cell(name, droops={"d_sense": sense, "d_both": both}, **settings)


def next_pair(and_cell=None, or_cell=None):
    return (and_cell or next_cell("pavise_camo_and2_1")) + (or_cell or next_cell("pavise_camo_or2_1"))


def keeper(cells, nodes=None):
    parameters = f".param vdd={SUPPLY} evaluate_ns=500 noise_pct=20\n"
    if nodes is None:
        return run("keeper.sp", cells, parameters)

    # the study's copy of the bench differs in the node list alone
    text = (ROOT / "benches" / "keeper.sp").read_text()
    if text.count(NODE_LIST) != 1:
        raise AssertionError(f"benches/keeper.sp holds {text.count(NODE_LIST)} lines {NODE_LIST!r}, not one")
    with tempfile.TemporaryDirectory() as folder:
        copy = Path(folder) / "keeper.sp"
        copy.write_text(text.replace(NODE_LIST, f"set dynamic_nodes = ( {' '.join(nodes)} )"))
        # run joins an absolute path as the path itself
        return run(str(copy), cells, parameters)


# each node follows its drive with a 0.01 ps time constant, which lags the pulse's 0.5 ns ramp by
# 0.0005% of the supply at most, and Y settles in 15 ps; the rest is reltol and the six digits that
# echo prints
TOLERANCE_PCT = 0.01


class KeeperBench(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cases = {
            "good": pair(),
            "droop_inside": pair(cell("pavise_camo_and2_1", droop=0.18)),
            "droop_past": pair(or_cell=cell("pavise_camo_or2_1", droop=0.22)),
            "leak": pair(cell("pavise_camo_and2_1", leak=0.2)),
            "rise_inside": pair(cell("pavise_camo_and2_1", rise=0.08)),
            "rise_past": pair(or_cell=cell("pavise_camo_or2_1", rise=0.12)),
            "and_worse": pair(cell("pavise_camo_and2_1", droop=0.15, rise=0.04),
                              cell("pavise_camo_or2_1", droop=0.10, rise=0.06)),
            "or_worse": pair(cell("pavise_camo_and2_1", droop=0.10, rise=0.06),
                             cell("pavise_camo_or2_1", droop=0.15, rise=0.04)),
            "pulse_at_01": pair(cell("pavise_camo_and2_1", pulse=PULSE_AT_VECTOR_01, pulse_droop=0.25)),
            "pulse_on_both": pair(cell("pavise_camo_and2_1", pulse=PULSE_ON_BOTH_AT_ONCE, pulse_droop=0.25)),
            "never_precharged": pair(or_cell=cell("pavise_camo_or2_1", precharge=0.5)),
            "unreadable": pair(or_cell=cell("pavise_camo_or2_1", ports="A B CLK VGND VPWR Y")),
            "no_node_d": pair(or_cell=cell("pavise_camo_or2_1", droops={"d_sense": 0.0})),
        }
        next_cases = {
            "sense_lower": next_pair(next_cell("pavise_camo_and2_1", sense=0.15, both=0.10)),
            "both_lower": next_pair(next_cell("pavise_camo_and2_1", sense=0.10, both=0.15)),
            "both_inside": next_pair(or_cell=next_cell("pavise_camo_or2_1", sense=0.05, both=0.19)),
            "both_past": next_pair(or_cell=next_cell("pavise_camo_or2_1", sense=0.05, both=0.21)),
            "both_never_precharged": next_pair(next_cell("pavise_camo_and2_1", precharges={"d_both": 0.5})),
            "no_node_both": next_pair(or_cell=cell("pavise_camo_or2_1", droops={"d_sense": 0.0})),
        }
        # one run at a time: the test stages already run a module on each core
        cls.runs = {name: keeper(deck) for name, deck in cases.items()}
        cls.runs.update({name: keeper(deck, NEXT_NODES) for name, deck in next_cases.items()})

    def test_good_pair_holds_its_levels(self):
        values, _ = self.runs["good"]
        self.assertAlmostEqual(values["dynamic_min_pct"], 100, delta=TOLERANCE_PCT)
        self.assertAlmostEqual(values["output_max_pct"], 0, delta=TOLERANCE_PCT)

    def test_known_droop_either_side_of_limit(self):
        for case, percent, worst_cell in (("droop_inside", 82, 0), ("droop_past", 78, 1)):
            values, _ = self.runs[case]
            self.assertAlmostEqual(values["dynamic_min_pct"], percent, delta=TOLERANCE_PCT)
            self.assertEqual(values["dynamic_worst_cell"], worst_cell)
            self.assertEqual(values["dynamic_worst_node"], 0)

    # CLK passes half the supply 50 ps after it starts to rise, and evaluate ends 500 ns after that start
    def test_leak_read_at_the_end_of_evaluate(self):
        values, _ = self.runs["leak"]
        self.assertAlmostEqual(values["dynamic_min_pct"], 100 - 20 * 499.95 / 500, delta=TOLERANCE_PCT)

    def test_known_output_either_side_of_limit(self):
        for case, percent, worst_cell in (("rise_inside", 8, 0), ("rise_past", 12, 1)):
            values, _ = self.runs[case]
            self.assertAlmostEqual(values["output_max_pct"], percent, delta=TOLERANCE_PCT)
            self.assertEqual(values["output_worst_cell"], worst_cell)

    def test_worst_cell_in_either_order(self):
        for case, worst_cell in (("and_worse", 0), ("or_worse", 1)):
            values, _ = self.runs[case]
            self.assertAlmostEqual(values["dynamic_min_pct"], 85, delta=TOLERANCE_PCT)
            self.assertAlmostEqual(values["output_max_pct"], 6, delta=TOLERANCE_PCT)
            self.assertEqual(values["dynamic_worst_cell"], worst_cell)
            self.assertEqual(values["output_worst_cell"], 1 - worst_cell)

    def test_droop_on_the_pulse_of_one_vector(self):
        values, _ = self.runs["pulse_at_01"]
        self.assertAlmostEqual(values["dynamic_min_pct"], 75, delta=TOLERANCE_PCT)
        self.assertEqual(values["dynamic_worst_cell"], 0)
        self.assertEqual(values["dynamic_worst_vector"], 2)

    def test_both_low_inputs_pulse_at_once(self):
        values, _ = self.runs["pulse_on_both"]
        self.assertAlmostEqual(values["dynamic_min_pct"], 75, delta=TOLERANCE_PCT)
        self.assertEqual(values["dynamic_worst_vector"], 0)

    def test_broken_cell_gives_an_error_and_no_figure(self):
        cases = {
            "never_precharged": r"(?im)^Error: d of the or cell is not precharged",
            "both_never_precharged": r"(?im)^Error: d_both of the and cell is not precharged",
            "unreadable": r"(?i)error",
            "no_node_d": r"(?im)^Error: the or cell has no net d$",
            "no_node_both": r"(?im)^Error: the or cell has no net d_both$",
        }
        for case, message in cases.items():
            with self.subTest(case=case):
                values, output = self.runs[case]
                self.assertRegex(output, message)
                for figure in ("dynamic_min_pct", "dynamic_worst_node", "output_max_pct"):
                    self.assertNotIn(figure, values)

    def test_lower_node_in_either_order(self):
        for case, worst_node in (("sense_lower", 0), ("both_lower", 1)):
            values, _ = self.runs[case]
            self.assertAlmostEqual(values["dynamic_min_pct"], 85, delta=TOLERANCE_PCT)
            self.assertEqual(values["dynamic_worst_node"], worst_node)
            self.assertEqual(values["dynamic_worst_cell"], 0)
            self.assertEqual(values["dynamic_worst_vector"], 0)

    def test_known_droop_of_the_second_node_either_side_of_limit(self):
        for case, percent in (("both_inside", 81), ("both_past", 79)):
            values, _ = self.runs[case]
            self.assertAlmostEqual(values["dynamic_min_pct"], percent, delta=TOLERANCE_PCT)
            self.assertEqual(values["dynamic_worst_node"], 1)
            self.assertEqual(values["dynamic_worst_cell"], 1)


if __name__ == "__main__":
    unittest.main()
