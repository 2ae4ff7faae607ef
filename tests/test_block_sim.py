import contextlib
import io
import shutil
import stat
import subprocess
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from checks import block_sim, cell_sim, icarus

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
KEEPS_Y = ROOT / "tests" / "faults" / "model_keeps_y.patch"

PASSING_KEY = "key 00000000: y 000000000000000000, expected 000000000000000000, pass"
PASSING_SUMMARY = "block-sim: 1 of 1 keys passed, 0 failed, 1 distinct functions of a, b, c, d"
AND_CASE = "pavise_camo_and2_1 AB 11, evaluate: Y 1, pass"
OR_CASE = "pavise_camo_or2_1 AB 11, evaluate: Y 1, pass"


def capture(main, arguments):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = main([str(argument) for argument in arguments])
    return status, output.getvalue(), errors.getvalue()


class Simulation(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.work = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def fake_tool(self, name, body):
        script = self.work / name
        script.write_text("#!/bin/sh\n" + body + "\n")
        script.chmod(script.stat().st_mode | stat.S_IEXEC)
        return script

    def printing_vvp(self, *lines):
        return self.fake_tool("vvp", "cat <<'END'\n" + "\n".join(lines) + "\nEND")

    def models(self, leave_out=(), patch=None):
        """A copy of the cell models, less some, with a patch applied."""
        copy = self.work / "project"
        for model in sorted((ROOT / "cells").glob("*/*.v")):
            if model.stem not in leave_out:
                (copy / "cells" / model.parent.name).mkdir(parents=True, exist_ok=True)
                shutil.copy(model, copy / "cells" / model.parent.name)
        if patch:
            result = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(patch)],
                                    capture_output=True, text=True, timeout=60)
            self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        return copy / "cells"


class BlockSim(Simulation):
    def check(self, *arguments, reference=ROOT / "block" / "reference.v"):
        return capture(block_sim.main, ["--block", ROOT / "block" / "keyed_match.v", "--reference", reference,
                                        "--bench", ROOT / "block" / "testbench.v", "--models", ROOT / "cells",
                                        "--work", self.work / "build", *arguments])

    def test_every_key_passes(self):
        status, output, errors = self.check()
        self.assertEqual(status, 0, output + errors)
        self.assertRegex(output, r"block-sim: 256 of 256 keys passed, 0 failed, \d+ distinct functions")

    def test_wrong_reference_fails_a_key(self):
        # the wrong reference gives 0 for key 00000000 as the block does, and not c for key 10000000
        status, output, _ = self.check("--keys", "00000000", "10000000", reference=CASES / "wrong_reference.v")
        self.assertEqual(status, 1)
        self.assertIn("key 10000000 FAIL: y 001100110011001110, expected 110011001100110001, wrong at abcd 0000 0001",
                      output)
        self.assertIn("1 of 2 keys passed, 1 failed, 2 distinct functions", output)

    def test_distinct_functions_counted_by_hand(self):
        # with gates 3 to 8 AND, gate 6 takes d and its complement, so y is 0 whatever gates 1 and 2 are.
        # Gate 8 alone OR gives c, and every gate OR gives 1 through b and its complement at gate 5.
        keys = ["00000000", "00000001", "00000010", "00000011", "10000000", "11111111"]
        status, output, errors = self.check("--keys", *keys)
        self.assertEqual(status, 0, output + errors)
        self.assertIn("block-sim: 6 of 6 keys passed, 0 failed, 3 distinct functions of a, b, c, d", output)

    def test_models_that_keep_y_pass(self):
        status, output, errors = self.check("--models", self.models(patch=KEEPS_Y))
        self.assertEqual(status, 0, output + errors)
        self.assertIn("256 of 256 keys passed", output)

    def test_missing_model_fails(self):
        status, _, errors = self.check("--keys", "00000000", "--models", self.models(leave_out=["pavise_latch_high_1"]))
        self.assertEqual(status, 1)
        self.assertIn("pavise_latch_high_1.v: no model", errors)

    def test_missing_reference_fails(self):
        status, _, errors = self.check(reference=self.work / "absent.v")
        self.assertEqual(status, 1)
        self.assertIn("absent.v: no such file", errors)

    def test_reference_that_does_not_compile_fails(self):
        garbled = self.work / "garbled.v"
        garbled.write_text("module keyed_match_reference (\n")
        status, _, errors = self.check("--keys", "00000000", reference=garbled)
        self.assertEqual(status, 1)
        self.assertIn("iverilog exited with", errors)

    def test_missing_simulator_fails(self):
        status, _, errors = self.check("--keys", "00000000", "--iverilog", self.work / "absent" / "iverilog")
        self.assertEqual(status, 1)
        self.assertIn("is not on PATH", errors)

    def test_crashed_simulator_fails(self):
        status, output, errors = self.check("--keys", "00000000", "--vvp", self.fake_tool("vvp", "kill -SEGV $$"))
        self.assertEqual(status, 1)
        self.assertIn("vvp stopped on signal", errors)
        self.assertNotIn("passed", output)

    def test_hung_simulator_fails(self):
        with mock.patch.object(icarus, "GUARD_SECONDS", 1):
            status, _, errors = self.check("--keys", "00000000", "--vvp", self.fake_tool("vvp", "exec sleep 5"))
        self.assertEqual(status, 1)
        self.assertIn("did not finish", errors)

    def test_output_without_summary_fails(self):
        status, _, errors = self.check("--keys", "00000000", "--vvp", self.printing_vvp(PASSING_KEY))
        self.assertEqual(status, 1)
        self.assertIn("no summary line", errors)

    def test_unparsed_line_fails(self):
        vvp = self.printing_vvp(PASSING_KEY, "key 00000000: y 0, pass", PASSING_SUMMARY)
        status, _, errors = self.check("--keys", "00000000", "--vvp", vvp)
        self.assertEqual(status, 1)
        self.assertIn("unparsed line", errors)

    def test_missing_key_fails(self):
        status, _, errors = self.check("--keys", "00000000", "--vvp", self.printing_vvp(PASSING_SUMMARY))
        self.assertEqual(status, 1)
        self.assertIn("keys missing: 00000000", errors)

    def test_unknown_y_fails_where_the_bench_passes_it(self):
        unknown = "key 00000000: y x00000000000000000, expected x00000000000000000, pass"
        status, _, errors = self.check("--keys", "00000000", "--vvp", self.printing_vvp(unknown, PASSING_SUMMARY))
        self.assertEqual(status, 1)
        self.assertIn("the bench says pass", errors)

    def test_summary_that_disagrees_fails(self):
        summary = "block-sim: 1 of 1 keys passed, 0 failed, 2 distinct functions of a, b, c, d"
        status, _, errors = self.check("--keys", "00000000", "--vvp", self.printing_vvp(PASSING_KEY, summary))
        self.assertEqual(status, 1)
        self.assertIn("the bench counts", errors)


class CellSim(Simulation):
    def check(self, *arguments, models=ROOT / "cells"):
        return capture(cell_sim.main, ["--bench", ROOT / "block" / "cell_testbench.v", "--models", models,
                                       "--work", self.work / "build", *arguments])

    def test_models_pass(self):
        status, output, errors = self.check()
        self.assertEqual(status, 0, output + errors)
        self.assertIn("pavise_camo_and2_1 AB 11, A falls in evaluate: Y x x, pass", output)
        self.assertIn("pavise_camo_or2_1 AB 01, evaluate: Y 1, pass", output)
        self.assertIn("cell-sim: 40 of 40 cases pass", output)

    def test_model_that_keeps_y_fails(self):
        status, output, _ = self.check(models=self.models(patch=KEEPS_Y))
        self.assertEqual(status, 1)
        self.assertIn("pavise_camo_and2_1 AB 11, A falls in evaluate: Y 1 1, expected x x, FAIL", output)
        self.assertIn("pavise_camo_or2_1 AB 10, A falls in evaluate: Y 1 1, expected x x, FAIL", output)
        self.assertIn("cell-sim: 32 of 40 cases pass, 8 fail", output)

    def test_missing_model_fails(self):
        status, _, errors = self.check(models=self.models(leave_out=["pavise_camo_or2_1"]))
        self.assertEqual(status, 1)
        self.assertIn("pavise_camo_or2_1.v: no model", errors)

    def test_missing_simulator_fails(self):
        status, _, errors = self.check("--vvp", self.work / "absent" / "vvp")
        self.assertEqual(status, 1)
        self.assertIn("is not on PATH", errors)

    def test_crashed_simulator_fails(self):
        status, _, errors = self.check("--vvp", self.fake_tool("vvp", "echo '$display'; exit 3"))
        self.assertEqual(status, 1)
        self.assertIn("vvp exited with 3", errors)

    def test_output_without_closing_line_fails(self):
        status, _, errors = self.check("--vvp", self.printing_vvp(AND_CASE, OR_CASE))
        self.assertEqual(status, 1)
        self.assertIn("no closing line", errors)

    def test_unparsed_line_fails(self):
        vvp = self.printing_vvp(AND_CASE, OR_CASE, "pavise_camo_or2_1 AB 11: Y", "cell-sim: 3 cases run")
        status, _, errors = self.check("--vvp", vvp)
        self.assertEqual(status, 1)
        self.assertIn("unparsed line", errors)

    def test_cases_short_of_the_count_fail(self):
        status, _, errors = self.check("--vvp", self.printing_vvp(AND_CASE, OR_CASE, "cell-sim: 3 cases run"))
        self.assertEqual(status, 1)
        self.assertIn("ran 3 cases and printed 2", errors)

    def test_domino_cell_without_cases_fails(self):
        status, _, errors = self.check("--vvp", self.printing_vvp(AND_CASE, "cell-sim: 1 cases run"))
        self.assertEqual(status, 1)
        self.assertIn("no case of pavise_camo_or2_1", errors)


if __name__ == "__main__":
    unittest.main()
