import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from study.window import strobe

SUPPLY = 1.8

# elapsed climbs 1 V a ns once CLK and an input are both past half the supply, 50 ps after the later
# of the two starts its 100 ps edge; every node the deck reads is a function of elapsed alone
CELL = """.subckt {name} A B CLK VGND VNB VPB VPWR Y
bclock on 0 V = 0.5*(1 + tanh((v(CLK) - {half})/0.01))
ba a_high 0 V = 0.5*(1 + tanh((v(A) - {half})/0.01))
bb b_high 0 V = 0.5*(1 + tanh((v(B) - {half})/0.01))
bcharge 0 elapsed I = 1e-3*v(on)*max(v(a_high), v(b_high))
celapsed elapsed 0 1p
relapsed elapsed 0 1e12
b{strobe_node} {strobe_node} 0 V = {supply}*(1 - {fall} + {rise})
bx x 0 V = {x}
band r_and 0 V = {r_and}
bor r_or 0 V = {r_or}
by Y 0 V = {y_max}*({y_rise} - {y_fall})
.ends
"""

EDGE_NS = 0.05
SENSE_ELAPSED = strobe.SENSE_NS - EDGE_NS


def ramp(start, width):
    return f"min(max((v(elapsed) - {start:g})/{width:g}, 0), 1)"


# a node settles by settle before the strobe, rests through the 1 ns after it but for its kick (a
# step of kick 0.2 ns after the strobe, of which persist stays from 0.5 ns on), and from 2 ns after
# the strobe climbs by late over twice the time to the sense, so by late/2 at the sense
def node(strobe_at, level, settle=0.0, late=0.0, kick=0.0, persist=0.0):
    late_start = strobe_at + 2
    return (f"{level:g} + {settle:g}*{ramp(0, strobe_at - 0.2)}"
            f" + {late:g}*{ramp(late_start, 2 * (SENSE_ELAPSED - late_start))}"
            f" + {kick:g}*{ramp(strobe_at + 0.2, 0.1)} - {kick - persist:g}*{ramp(strobe_at + 0.5, 0.1)}")


# strobe_bar falls through half the supply strobe_at ns of elapsed after the inputs and rises again
# 4 ns later; Y pulses to y_max 20 ns after the inputs
def cell(name, strobe_at, x, r_and, r_or, y_max, strobe_node="strobe_bar"):
    return CELL.format(name=name, half=SUPPLY / 2, supply=SUPPLY, strobe_node=strobe_node,
                       fall=ramp(strobe_at - 0.1, 0.2), rise=ramp(strobe_at + 3.9, 0.2),
                       x=node(strobe_at, **x), r_and=node(strobe_at, **r_and), r_or=node(strobe_at, **r_or),
                       y_max=y_max, y_rise=ramp(20, 1), y_fall=ramp(22, 1))


AND_CELL = dict(strobe_at=1.5, x=dict(level=0.45, kick=0.04, persist=0.01),
                r_and=dict(level=0.4, settle=0.10, late=0.06, kick=-0.015),
                r_or=dict(level=0.4, settle=0.13, late=0.20, kick=0.02), y_max=0.3)
OR_CELL = dict(strobe_at=2.5, x=dict(level=0.9, kick=-0.025, persist=-0.005),
               r_and=dict(level=0.6, settle=0.05, late=0.10, kick=0.012),
               r_or=dict(level=0.6, settle=0.11, late=0.58, kick=-0.018), y_max=1.7)

# AND: gap 130 - 100 mV at the strobe, 30 + (200 - 60)/2 at the sense; X up 40 mV and back to 10
# OR: gap 110 - 50 mV at the strobe, 60 + (580 - 100)/2 at the sense; X down 25 mV and back to 5
EXPECTED = {
    "and": dict(strobe_ns=1.55, gap_strobe_mv=30, gap_sense_mv=100, kick_x_mv=40, kick_and_mv=15, kick_or_mv=20,
                x_sense=0.46, and_sense=0.53, or_sense=0.63, y_max=0.3),
    "or": dict(strobe_ns=2.55, gap_strobe_mv=60, gap_sense_mv=300, kick_x_mv=25, kick_and_mv=12, kick_or_mv=18,
               x_sense=0.895, and_sense=0.70, or_sense=1.00, y_max=1.7),
}

# reltol 1e-5 on levels under 2 V, and the six digits that echo prints
TOLERANCE_MV = 0.05
TOLERANCE_NS = 0.001


def pair(and_cell=AND_CELL, or_cell=OR_CELL, **changes):
    return cell("pavise_camo_and2_1", **{**and_cell, **changes.get("and", {})}) + \
        cell("pavise_camo_or2_1", **{**or_cell, **changes.get("or", {})})


def run_point(netlist, timing):
    with tempfile.TemporaryDirectory() as folder:
        return strobe.run_point(Path(folder) / "point", netlist, "tt", 27, SUPPLY, timing)


class RunPoint(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.runs = {timing: run_point(pair(), timing) for timing in (0, 1)}

    def check(self, timing, cell, name):
        value = self.runs[timing][(cell, name)]
        expected = EXPECTED[cell][name]
        if name.endswith("_ns"):
            self.assertAlmostEqual(value, expected, delta=TOLERANCE_NS, msg=f"timing {timing} {cell} {name}")
        elif name.endswith("_mv"):
            self.assertAlmostEqual(value, expected, delta=TOLERANCE_MV, msg=f"timing {timing} {cell} {name}")
        else:
            self.assertAlmostEqual(value, expected, delta=TOLERANCE_MV / 1e3, msg=f"timing {timing} {cell} {name}")

    # timing 1 holds A until 36 ns after CLK, so a delay from CLK would read 36 ns longer
    def test_strobe_delay_from_the_later_input(self):
        for timing in (0, 1):
            for cell in ("and", "or"):
                self.check(timing, cell, "strobe_ns")

    def test_gap_at_the_strobe_and_at_the_sense(self):
        for timing in (0, 1):
            for cell in ("and", "or"):
                for name in ("gap_strobe_mv", "gap_sense_mv", "x_sense", "and_sense", "or_sense"):
                    self.check(timing, cell, name)

    # X kicks up in the AND cell and down in the OR cell, and keeps part of it; read from the level after
    # the kick, either would come out smaller
    def test_kickback_up_and_down(self):
        for timing in (0, 1):
            for cell in ("and", "or"):
                for name in ("kick_x_mv", "kick_and_mv", "kick_or_mv"):
                    self.check(timing, cell, name)

    def test_greatest_output(self):
        for timing in (0, 1):
            for cell in ("and", "or"):
                self.check(timing, cell, "y_max")


class MissingFigures(unittest.TestCase):
    def test_and_cell_without_strobe_fails(self):
        with self.assertRaisesRegex(RuntimeError, r"no and strobe_ns, .*and x_high"):
            run_point(pair(**{"and": dict(strobe_node="strobe")}), 0)

    # the OR cell is measured after the AND cell, whose strobe must not stand in for its own
    def test_or_cell_without_strobe_fails(self):
        with self.assertRaisesRegex(RuntimeError, r"no .*or strobe_ns"):
            run_point(pair(**{"or": dict(strobe_node="strobe")}), 0)

    def test_run_that_prints_nothing_fails(self):
        with self.assertRaisesRegex(RuntimeError, r"no and strobe_ns, .*or y_max, and y_max$"):
            run_point("", 0)


def fake_point(shares):
    """A run_point that gives each point the share of the gap at the strobe in shares, else 50%."""
    def run(folder, netlist, process, temperature, supply, timing):
        share = shares.get((process, temperature, supply, timing), 50.0)
        values = {}
        for cell in ("and", "or"):
            values.update({(cell, "strobe_ns"): 1.0, (cell, "gap_strobe_mv"): 2 * share, (cell, "gap_sense_mv"): 200.0,
                           (cell, "x_sense"): 0.5, (cell, "and_sense"): 0.4, (cell, "or_sense"): 0.6,
                           (cell, "y_max"): 0.1})
            values.update({(cell, f"kick_{name}_mv"): 1.0 for name in ("x", "and", "or")})
        return values
    return run


def main(run):
    output = io.StringIO()
    with tempfile.TemporaryDirectory() as folder, mock.patch.object(strobe, "run_point", run), \
            mock.patch.object(sys, "argv", ["strobe", "--out", folder, "--processes", "tt", "ss", "--jobs", "1"]), \
            contextlib.redirect_stdout(output):
        status = strobe.main()
    return status, output.getvalue().splitlines()


class LeastShare(unittest.TestCase):
    FIRST = ("tt", -40, 1.60, 0)
    LAST = ("ss", 125, 1.95, 1)

    def test_least_in_either_order(self):
        for first, last in ((12.5, 12.6), (12.6, 12.5)):
            status, lines = main(fake_point({self.FIRST: first, self.LAST: last}))
            self.assertEqual(status, 0)
            rows = [line for line in lines if line.startswith("| tt |") or line.startswith("| ss |")]
            self.assertEqual(len(rows), 2 * 3 * 3 * 2)
            self.assertIn(f"| {first:.1f} |", rows[0])
            self.assertIn(f"| {last:.1f} |", rows[-1])
            self.assertEqual(lines[-1], "least share of the gap at the strobe: 12.5%")

    def test_point_that_fails_fails_the_run(self):
        def run(folder, netlist, *point):
            if point == self.LAST:
                raise RuntimeError(f"{folder}: no or strobe_ns")
            return fake_point({})(folder, netlist, *point)
        with self.assertRaisesRegex(RuntimeError, "no or strobe_ns"):
            main(run)


if __name__ == "__main__":
    unittest.main()
