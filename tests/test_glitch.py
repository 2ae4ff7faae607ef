import unittest

from tests.test_benches import run

SUPPLY = 1.8
PORTS = "CLK GATE VGND VNB VPB VPWR GCLK"

# a latch that closes as CLK rises through 80% and opens as it falls through 20%, with store
# following GATE at 10 ps while open; GCLK follows CLK between 30% and 50% through a 2 ps output,
# so it falls only after CLK's 50% crossing and is low before the latch opens; while GATE differs
# from the latched level in the high phase, GCLK departs by the given share of the supply
LATCHED = """.subckt pavise_clock_gate_4 {ports}
bclosed 0 closed I = 1m*(0.5*(1 + tanh((v(CLK) - {close})/0.001))*(1 - v(closed))
+ - 0.5*(1 + tanh(({open} - v(CLK))/0.001))*v(closed))
cclosed closed 0 1f
bgate gate_high 0 V = 0.5*(1 + tanh((v(GATE) - {half})/0.005))
bstore 0 store I = 1m*(1 - v(closed))*(v(gate_high) - v(store))
cstore store 0 10f
benable enable 0 V = 0.5*(1 + tanh((v(store) - 0.5)/0.01))
bclock clock_level 0 V = min(max((v(CLK) - {clock_low})/{clock_span}, 0), 1)
bmismatch mismatch 0 V = abs(v(gate_high) - v(enable))
bout drive 0 V = {supply}*v(clock_level)*(v(enable)*(1 - {high}*v(mismatch)) + (1 - v(enable))*{low}*v(mismatch))
rout drive GCLK 100
cout GCLK 0 18f
.ends
"""

LATCHLESS = """.subckt pavise_clock_gate_4 {ports}
bgate gate_high 0 V = 0.5*(1 + tanh((v(GATE) - {half})/0.005))
bclock clock_level 0 V = min(max((v(CLK) - {clock_low})/{clock_span}, 0), 1)
bout drive 0 V = {supply}*v(clock_level)*v(gate_high)
rout drive GCLK 100
cout GCLK 0 18f
.ends
"""

STUCK_LOW = """.subckt pavise_clock_gate_4 {ports}
rout GCLK VGND 1k
cout GCLK 0 18f
.ends
"""


def cell(template, high=0.0, low=0.0, ports=PORTS):
    return template.format(ports=ports, close=0.8 * SUPPLY, open=0.2 * SUPPLY, half=0.5 * SUPPLY,
                           clock_low=0.3 * SUPPLY, clock_span=0.2 * SUPPLY, supply=SUPPLY, high=high, low=low)


def glitch(subcircuit):
    return run("glitch.sp", subcircuit, f".param vdd={SUPPLY}\n")


# the latch closes ln 2 of 1 ps after CLK passes 80% of its edge, which takes slew/0.6 from rail
# to rail, and store crosses its midpoint ln 2 of 10 ps after GATE does
def hold_ps(slew_ns):
    return 0.3 * slew_ns / 0.6 * 1e3 + (1 - 10) * 0.6931


# each stay run holds its departure for at least 0.2 ns, 100 time constants of the output, so the
# figure lands on it; what is left is reltol and the tail of GCLK's own edge at the window's start,
# under 0.02% of the supply
TOLERANCE_PCT = 0.05


class GlitchBench(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cases = {
            "good": cell(LATCHED),
            "inside": cell(LATCHED, high=0.08, low=0.08),
            "past": cell(LATCHED, high=0.12, low=0.12),
            "latchless": cell(LATCHLESS),
            "high_worse": cell(LATCHED, high=0.09, low=0.06),
            "low_worse": cell(LATCHED, high=0.06, low=0.09),
            "stuck_low": cell(STUCK_LOW),
            "wrong_ports": cell(LATCHED, ports="CLK GATE VGND VPWR GCLK"),
        }
        cls.runs = {case: glitch(subcircuit) for case, subcircuit in cases.items()}

    def test_good_gate_stays_at_its_level(self):
        values, _ = self.runs["good"]
        self.assertGreaterEqual(values["gclk_deviation_pct"], 0)
        self.assertLess(values["gclk_deviation_pct"], 0.1)

    def test_hold_times_found(self):
        values, _ = self.runs["good"]
        for level in ("high", "low"):
            self.assertAlmostEqual(values[f"hold_{level}_fast_ps"], hold_ps(0.1), delta=1.5)
            self.assertAlmostEqual(values[f"hold_{level}_slow_ps"], hold_ps(1.5), delta=1.5)

    def test_known_departure_either_side_of_limit(self):
        for case, percent in (("inside", 8), ("past", 12)):
            values, _ = self.runs[case]
            self.assertAlmostEqual(values["gclk_deviation_pct"], percent, delta=TOLERANCE_PCT)

    def test_latchless_gate_goes_far_past_limit(self):
        values, _ = self.runs["latchless"]
        self.assertGreater(values["gclk_deviation_pct"], 50)

    def test_worst_level_in_either_order(self):
        for case, level in (("high_worse", 1), ("low_worse", 0)):
            values, _ = self.runs[case]
            self.assertAlmostEqual(values["gclk_deviation_pct"], 9, delta=TOLERANCE_PCT)
            self.assertEqual(values["worst_latched_level"], level)
            self.assertIn(values["worst_clock_slew_ns"], (0.1, 1.5))

    def test_gclk_that_never_rises_fails(self):
        values, output = self.runs["stuck_low"]
        self.assertRegex(output, r"(?m)^Error:")
        self.assertNotIn("gclk_deviation_pct", values)

    def test_failed_run_gives_no_figure(self):
        values, output = self.runs["wrong_ports"]
        self.assertRegex(output, r"(?i)error")
        self.assertNotIn("gclk_deviation_pct", values)


if __name__ == "__main__":
    unittest.main()
