import bisect
import contextlib
import io
import re
import stat
import tempfile
import unittest
from pathlib import Path

from checks import block_sta

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
CASE = CASES / "race.v"
TT = ROOT / "lib" / "pavise__tt_025C_1v80.lib"
PERIOD = 100.0
INPUT_SLEW = 0.15


def run_case():
    status, text = block_sta.run_sta(block_sta.STA, [TT], CASE, None, ROOT / "block" / "block.sdc", "race")
    if status != 0:
        raise RuntimeError(f"sta exited {status}: {text[-2000:]}")
    return text


def section_span(text, race, check):
    start = text.index(f"section {race} {check}\n")
    following = text.find("\nsection ", start + 1)
    return start, following + 1


def with_slack(text, race, check, slack):
    start, end = section_span(text, race, check)
    verdict = "VIOLATED" if slack < 0 else "MET"
    body = re.sub(r"-?\d+\.\d+(\s+)slack \((MET|VIOLATED)\)", f"{slack:.4f}\\1slack ({verdict})", text[start:end])
    return text[:start] + body + text[end:]


def with_slacks(text, input_setup, input_hold, output_hold):
    text = with_slack(text, "input", "setup", input_setup)
    text = with_slack(text, "input", "hold", input_hold)
    return with_slack(text, "output", "hold", output_hold)


def without_section(text, race, check):
    start, end = section_span(text, race, check)
    return text[:start] + text[end:]


# liberty tables for the hand calculation
def block_of(text, head):
    start = text.find(head)
    if start < 0:
        raise KeyError(head)
    depth = 0
    for index in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[start:index + 1]
    raise ValueError(f"unbalanced group {head}")


def numbers(text):
    return [float(value) for value in re.findall(r"-?\d+\.\d+", text)]


class Liberty:
    def __init__(self, path):
        self.text = path.read_text()

    def capacitance(self, cell, pin, edge):
        body = block_of(block_of(self.text, f'cell ("{cell}")'), f'pin ("{pin}")')
        return float(re.search(rf"{edge}_capacitance : ([\d.]+);", body).group(1))

    def table(self, cell, pin, related, timing_type, name):
        body = block_of(block_of(self.text, f'cell ("{cell}")'), f'pin ("{pin}")')
        for match in re.finditer(r"timing \(\) \{", body):
            timing = block_of(body[match.start():], "timing ()")
            if f'related_pin : "{related}";' in timing and f"timing_type : {timing_type};" in timing:
                table = block_of(timing, f"{name} (")
                template = re.match(rf'{name} \("(\S+)"\)', table).group(1)
                indices = block_of(self.text, f'_template ("{template}")')
                first = numbers(re.search(r"index_1 \((.*?)\);", indices).group(1))
                second = numbers(re.search(r"index_2 \((.*?)\);", indices).group(1))
                values = numbers(re.search(r"values \((.*?)\);", table, re.S).group(1))
                rows = [values[row * len(second):(row + 1) * len(second)] for row in range(len(first))]
                return first, second, rows
        raise KeyError(f"{cell}/{pin} {timing_type} on {related}")

    def lookup(self, cell, pin, related, timing_type, name, x, y):
        first, second, rows = self.table(cell, pin, related, timing_type, name)
        return bilinear(first, second, rows, x, y)


def bracket(axis, value):
    index = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


def bilinear(first, second, rows, x, y):
    i, u = bracket(first, x)
    j, v = bracket(second, y)
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


class Checker(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.report = run_case()

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.work = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def fake_sta(self, text, status=0):
        printed = self.work / "printed.txt"
        printed.write_text(text)
        script = self.work / "sta"
        script.write_text(f"#!/bin/sh\ncat {printed}\nexit {status}\n")
        script.chmod(script.stat().st_mode | stat.S_IEXEC)
        return str(script)

    def check(self, text, status=0):
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            result = block_sta.main(["--netlist", str(CASE), "--top", "race", "--out", str(self.work / "logs"),
                                      "--sta", self.fake_sta(text, status)])
        return result, printed.getvalue()

    def test_each_race_of_the_case_is_timed(self):
        worst = block_sta.parse(self.report)
        self.assertEqual(set(worst), {"input", "output"})
        self.assertEqual(worst["input"].pins[-3:], ["latch_b/Q", "complement_b/Y", "camouflaged/A"])
        self.assertEqual(worst["output"].pins, ["clk", "clock_gate/GCLK", "camouflaged/Y", "latch_y/D"])

    def test_slack_just_below_zero_fails(self):
        status, printed = self.check(with_slacks(self.report, 0.2, 0.3, -0.0001))
        self.assertEqual(status, 1, printed)
        self.assertRegex(printed, r"output\s+hold\s+-0.0001\s+FAIL")
        self.assertIn("3 of 6 races without positive slack", printed)

    def test_slack_just_above_zero_passes(self):
        status, printed = self.check(with_slacks(self.report, 0.2, 0.3, 0.0001))
        self.assertEqual(status, 0, printed)
        self.assertRegex(printed, r"output\s+hold\s+0.0001\s+pass")

    def test_zero_slack_is_not_positive(self):
        worst = block_sta.parse(with_slacks(self.report, 0.2, 0.3, 0.0))
        self.assertFalse(block_sta.passes(worst["output"]))

    def test_worse_check_is_the_race(self):
        worst = block_sta.parse(with_slacks(self.report, 0.3, 0.2, 1.0))
        self.assertEqual((worst["input"].check, worst["input"].slack), ("hold", 0.2))
        worst = block_sta.parse(with_slacks(self.report, 0.2, 0.3, 1.0))
        self.assertEqual((worst["input"].check, worst["input"].slack), ("setup", 0.2))

    def test_worse_check_is_the_race_whatever_the_order_of_sections(self):
        text = with_slacks(self.report, 0.3, 0.2, 1.0)
        start, end = section_span(text, "input", "setup")
        setup = text[start:end]
        reordered = text[:start] + text[end:].replace("section end", setup + "section end")
        self.assertLess(reordered.index("section input hold"), reordered.index("section input setup"))
        worst = block_sta.parse(reordered)
        self.assertEqual((worst["input"].check, worst["input"].slack), ("hold", 0.2))
        worst = block_sta.parse(with_slack(reordered, "input", "setup", 0.1))
        self.assertEqual((worst["input"].check, worst["input"].slack), ("setup", 0.1))

    def test_missing_section_fails(self):
        status, printed = self.check(without_section(self.report, "output", "hold"))
        self.assertEqual(status, 1, printed)
        self.assertIn("no section output hold", printed)

    def test_garbled_line_fails(self):
        text = with_slacks(self.report, 0.2, 0.3, 0.4)
        with self.assertRaisesRegex(block_sta.ReportError, "unparsed line"):
            block_sta.parse(text.replace("data arrival time", "data arival time", 1))
        with self.assertRaisesRegex(block_sta.ReportError, "unparsed line"):
            block_sta.parse(re.sub(r"(\d)\.(\d+)( +data required time)", r"\1,\2\3", text, count=1))
        status, printed = self.check(text.replace(" slack (MET)", " slack (MET", 1))
        self.assertEqual(status, 1, printed)
        self.assertIn("unparsed line", printed)

    def test_untimed_race_fails(self):
        start, end = section_span(self.report, "output", "hold")
        untimed = self.report[:start] + "section output hold\nNo paths found.\n" + self.report[end:]
        status, printed = self.check(untimed)
        self.assertEqual(status, 1, printed)
        self.assertIn("STA timed no path", printed)

    def test_report_cut_short_fails(self):
        status, printed = self.check(self.report.replace("section end", ""))
        self.assertEqual(status, 1, printed)
        self.assertIn("stops before its end", printed)

    def test_check_of_the_wrong_kind_fails(self):
        start, end = section_span(self.report, "output", "hold")
        body = self.report[start:end].replace("library hold time", "library setup time")
        with self.assertRaisesRegex(block_sta.ReportError, "not a library hold time"):
            block_sta.parse(self.report[:start] + body + self.report[end:])

    def test_rising_endpoint_fails(self):
        start, end = section_span(self.report, "output", "hold")
        body = self.report[start:end].replace("v latch_y/D", "^ latch_y/D")
        with self.assertRaisesRegex(block_sta.ReportError, "latch_y/D rises"):
            block_sta.parse(self.report[:start] + body + self.report[end:])

    def test_failed_sta_run_fails(self):
        status, printed = self.check(self.report, status=1)
        self.assertEqual(status, 1, printed)
        self.assertIn("sta exited 1", printed)


class Parasitics(unittest.TestCase):
    """The SPEF's annotation, when the block is timed with its extracted wires."""

    def timed(self, spef):
        status, text = block_sta.run_sta(block_sta.STA, [TT], CASE, CASES / spef, ROOT / "block" / "block.sdc",
                                         "race")
        self.assertEqual(status, 0, text[-2000:])
        return text

    def test_every_net_in_the_spef_passes(self):
        worst = block_sta.parse(self.timed("race.spef"), spef=True)
        self.assertEqual(sorted(worst), ["input", "output"])

    def test_net_left_out_of_the_spef_fails(self):
        with self.assertRaisesRegex(block_sta.ReportError, "1 unannotated drivers"):
            block_sta.parse(self.timed("race_partial.spef"), spef=True)

    def test_partly_annotated_driver_fails(self):
        text = self.timed("race.spef").replace("Found 0 partially", "Found 2 partially")
        with self.assertRaisesRegex(block_sta.ReportError, "2 partially unannotated drivers"):
            block_sta.parse(text, spef=True)

    def test_garbled_count_fails(self):
        text = self.timed("race.spef").replace("Found 0 unannotated", "Found no unannotated")
        with self.assertRaisesRegex(block_sta.ReportError, "parasitics: unparsed line"):
            block_sta.parse(text, spef=True)

    def test_report_without_the_section_fails(self):
        with self.assertRaisesRegex(block_sta.ReportError, "no section parasitics"):
            block_sta.parse(run_case(), spef=True)


GATE, INVERTER, LATCH, DOMINO = "pavise_clock_gate_4", "pavise_inv_8", "pavise_latch_high_1", "pavise_camo_and2_1"


class HandCalculation(unittest.TestCase):
    """Both races of the case at tt, from the Liberty's tables at the slews and loads of its nets."""

    @classmethod
    def setUpClass(cls):
        cls.worst = block_sta.parse(run_case())
        cls.liberty = Liberty(TT)

    def delay(self, cell, pin, related, name, slew, load):
        return self.liberty.lookup(cell, pin, related, "combinational", name, slew, load)

    def test_input_latch_close_against_domino_setup(self):
        lib = self.liberty

        # loads
        gclk_rise = (lib.capacitance(INVERTER, "A", "rise") + lib.capacitance(DOMINO, "CLK", "rise")
                     + lib.capacitance(LATCH, "GATE", "rise"))
        gclk_n_fall = lib.capacitance(LATCH, "GATE", "fall")
        b_q_rise = lib.capacitance(INVERTER, "A", "rise")
        b_n_fall = lib.capacitance(DOMINO, "A", "fall")

        # clock rise: evaluate starts, and the input latch closes an inverter later
        gate_delay = self.delay(GATE, "GCLK", "CLK", "cell_rise", INPUT_SLEW, gclk_rise)
        gclk_slew = self.delay(GATE, "GCLK", "CLK", "rise_transition", INPUT_SLEW, gclk_rise)
        inverter_delay = self.delay(INVERTER, "Y", "A", "cell_fall", gclk_slew, gclk_n_fall)
        gclk_n_slew = self.delay(INVERTER, "Y", "A", "fall_transition", gclk_slew, gclk_n_fall)
        close = PERIOD + gate_delay + inverter_delay

        # b arrives as late as the latch admits, at its close less its setup, and b_n falls at the domino
        latch_setup = lib.lookup(LATCH, "D", "GATE", "setup_falling", "rise_constraint", gclk_n_slew, INPUT_SLEW)
        latch_delay = self.delay(LATCH, "Q", "D", "cell_rise", INPUT_SLEW, b_q_rise)
        q_slew = self.delay(LATCH, "Q", "D", "rise_transition", INPUT_SLEW, b_q_rise)
        complement_delay = self.delay(INVERTER, "Y", "A", "cell_fall", q_slew, b_n_fall)
        complement_slew = self.delay(INVERTER, "Y", "A", "fall_transition", q_slew, b_n_fall)
        arrival = close - latch_setup + latch_delay + complement_delay

        # required at the domino
        domino_setup = lib.lookup(DOMINO, "A", "CLK", "setup_rising", "fall_constraint", gclk_slew, complement_slew)
        required = PERIOD + gate_delay - domino_setup

        path = self.worst["input"]
        self.assertEqual(path.check, "setup")
        self.assertAlmostEqual(path.slack, required - arrival, delta=0.002)

    def test_output_latch_close_against_domino_precharge(self):
        lib = self.liberty

        # loads
        gclk_fall = (lib.capacitance(INVERTER, "A", "fall") + lib.capacitance(DOMINO, "CLK", "fall")
                     + lib.capacitance(LATCH, "GATE", "fall"))
        g_fall = lib.capacitance(LATCH, "D", "fall")

        # clock fall: the output latch closes as the domino starts to precharge
        gate_delay = self.delay(GATE, "GCLK", "CLK", "cell_fall", INPUT_SLEW, gclk_fall)
        gclk_slew = self.delay(GATE, "GCLK", "CLK", "fall_transition", INPUT_SLEW, gclk_fall)
        close = PERIOD / 2 + gate_delay

        precharge_delay = self.delay(DOMINO, "Y", "CLK", "cell_fall", gclk_slew, g_fall)
        y_slew = self.delay(DOMINO, "Y", "CLK", "fall_transition", gclk_slew, g_fall)

        # required at the output latch
        latch_hold = lib.lookup(LATCH, "D", "GATE", "hold_falling", "fall_constraint", gclk_slew, y_slew)

        path = self.worst["output"]
        self.assertEqual(path.check, "hold")
        self.assertAlmostEqual(path.slack, (close + precharge_delay) - (close + latch_hold), delta=0.002)


if __name__ == "__main__":
    unittest.main()
