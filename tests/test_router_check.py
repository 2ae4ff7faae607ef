import contextlib
import io
import os
import shutil
import stat
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
from reports import router

PAVISE = Path(os.environ.get("PAVISE", ROOT / "build" / "generator" / "pavise"))
CASES = ROOT / "tests" / "cases"


def check(*arguments):
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        status = router.main([str(argument) for argument in arguments])
    return status, printed.getvalue()


class RouterCompletion(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.work = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def cases(self, *sticks):
        folder = self.work / "cases"
        folder.mkdir()
        for stick in sticks:
            shutil.copy(stick, folder)
        return folder

    def fake_pavise(self, body):
        script = self.work / "pavise"
        script.write_text("#!/bin/sh\n" + body + "\n")
        script.chmod(script.stat().st_mode | stat.S_IEXEC)
        return script

    def test_a_miss_is_listed_and_does_not_fail(self):
        folder = self.cases(CASES / "router" / "inverter.stick", CASES / "generator" / "unroutable.stick")
        status, printed = check(folder, "--pavise", PAVISE, "--template", ROOT / "tech" / "template.toml")
        self.assertEqual(status, 0, printed)
        self.assertIn("1 of 2 cases routed (50.0%)", printed)
        self.assertIn("not routed: unroutable.stick", printed)

    def test_every_case_routed(self):
        folder = self.cases(CASES / "router" / "inverter.stick", CASES / "router" / "nand2.stick")
        status, printed = check(folder, "--pavise", PAVISE, "--template", ROOT / "tech" / "template.toml")
        self.assertEqual(status, 0, printed)
        self.assertIn("2 of 2 cases routed (100.0%)", printed)

    def test_no_cases_fails(self):
        (self.work / "empty").mkdir()
        self.assertEqual(check(self.work / "empty", "--pavise", PAVISE)[0], 1)
        self.assertEqual(check(self.work / "absent", "--pavise", PAVISE)[0], 1)

    def test_malformed_case_fails(self):
        folder = self.cases(CASES / "generator" / "stick-syntax.stick")
        status, printed = check(folder, "--pavise", PAVISE, "--template", ROOT / "tech" / "template.toml")
        self.assertEqual(status, 1)
        self.assertIn("could not run: stick-syntax.stick", printed)

    def test_garbled_generator_output_fails(self):
        folder = self.cases(CASES / "router" / "inverter.stick")
        status, printed = check(folder, "--pavise", self.fake_pavise("echo 'Segmentation fault'"))
        self.assertEqual(status, 1)
        self.assertIn("wrote no layout", printed)

    def test_crashed_generator_fails(self):
        folder = self.cases(CASES / "router" / "inverter.stick")
        status, printed = check(folder, "--pavise", self.fake_pavise("kill -ABRT $$"))
        self.assertEqual(status, 1)
        self.assertIn("could not run", printed)


if __name__ == "__main__":
    unittest.main()
