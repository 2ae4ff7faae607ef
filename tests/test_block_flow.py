import contextlib
import io
import unittest
from pathlib import Path

from checks import block_netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block_flow"


def run(routed, mapped=CASES / "mapped.v"):
    errors = io.StringIO()
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(errors):
        code = block_netlist.main([str(mapped), str(CASES / routed)])
    return code, errors.getvalue()


class RoutedNetlist(unittest.TestCase):
    def test_renamed_nets_and_merged_assigns_pass(self):
        self.assertEqual(run("routed.v"), (0, ""))

    def test_inserted_buffer_fails(self):
        code, errors = run("buffered.v")
        self.assertEqual(code, 1)
        self.assertIn("instance buffer_1: absent in the mapped netlist", errors)

    def test_changed_master_fails(self):
        code, errors = run("remastered.v")
        self.assertEqual(code, 1)
        self.assertIn("pavise_camo_and2_1 in the mapped netlist, pavise_camo_or2_1 in the routed one", errors)

    def test_pin_on_another_net_fails(self):
        code, errors = run("joined.v")
        self.assertEqual(code, 1)
        self.assertIn("clock_gate/GATE, enable, latch_a/D", errors)

    def test_dropped_connection_fails(self):
        code, errors = run("unconnected.v")
        self.assertEqual(code, 1)
        self.assertIn("net of clock_gate/GATE, enable is split or joined", errors)

    def test_truncated_netlist_fails(self):
        code, errors = run("truncated.v")
        self.assertEqual(code, 1)
        self.assertIn("statement without an end", errors)

    def test_missing_netlist_fails(self):
        code, errors = run("routed.v", mapped=CASES / "absent.v")
        self.assertEqual(code, 1)
        self.assertIn("absent.v", errors)

    def test_other_top_fails(self):
        with contextlib.redirect_stderr(io.StringIO()) as errors:
            code = block_netlist.main([str(CASES / "mapped.v"), str(CASES / "routed.v"), "--top", "other"])
        self.assertEqual(code, 1)
        self.assertIn("no module other", errors.getvalue())


if __name__ == "__main__":
    unittest.main()
