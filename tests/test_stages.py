import contextlib
import io
import itertools
import re
import tempfile
import unittest
from pathlib import Path

from tests import stages

ROOT = Path(__file__).resolve().parent.parent
COUNTER = itertools.count()

PLAIN = """import unittest


class Plain(unittest.TestCase):
    def test_passes(self):
        pass
"""

STAGED = """import unittest


class Staged(unittest.TestCase):
    stage = "{stage}"

    def test_passes(self):
        pass
"""


class Select(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.top = Path(self.folder.name)
        # a package name of its own, so that no case reuses another's modules
        self.package = self.top / f"stage_case_{next(COUNTER)}"
        self.package.mkdir()
        (self.package / "__init__.py").write_text("")

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        (self.package / name).write_text(text)

    def chosen(self, stage):
        found, problems = stages.select(stage, self.package, self.top)
        # a module that does not import is a test named for the module
        return sorted(next(part for part in test.id().split(".") if part.startswith("test_")) for test in found), \
            problems

    def run_stage(self, stage, jobs=1):
        with contextlib.redirect_stderr(io.StringIO()) as errors, contextlib.redirect_stdout(io.StringIO()):
            code = stages.main([stage, "--folder", str(self.package), "--top", str(self.top), "--jobs", str(jobs)])
        return code, errors.getvalue()

    def test_each_stage_takes_its_own_tests(self):
        self.write("test_plain.py", PLAIN)
        self.write("test_views_built.py", STAGED.format(stage="views"))
        self.write("test_after_signoff.py", STAGED.format(stage="signoff"))
        self.assertEqual(self.chosen("unit"), (["test_plain"], []))
        self.assertEqual(self.chosen("views"), (["test_views_built"], []))
        self.assertEqual(self.chosen("signoff"), (["test_after_signoff"], []))
        self.assertEqual(self.run_stage("unit")[0], 0)

    def test_class_of_an_unknown_stage_fails_every_stage(self):
        self.write("test_plain.py", PLAIN)
        self.write("test_views_built.py", STAGED.format(stage="views"))
        self.write("test_after_signoff.py", STAGED.format(stage="signoff"))
        self.write("test_lost.py", STAGED.format(stage="view"))
        for stage in stages.STAGES:
            _, problems = self.chosen(stage)
            self.assertEqual(len(problems), 1)
            self.assertIn("test_lost.Staged.test_passes: stage 'view' is none of", problems[0])
        code, errors = self.run_stage("unit")
        self.assertEqual(code, 1)
        self.assertIn("so no stage runs it", errors)

    def test_module_that_does_not_import_fails_every_stage(self):
        self.write("test_plain.py", PLAIN)
        self.write("test_views_built.py", STAGED.format(stage="views"))
        self.write("test_broken.py", "import nonexistent_module_of_nowhere\n")
        for stage in ("unit", "views"):
            found, _ = self.chosen(stage)
            self.assertIn("test_broken", found)
            self.assertEqual(self.run_stage(stage)[0], 1)

    def test_tests_outside_the_discovery_pattern_fail(self):
        self.write("test_plain.py", PLAIN)
        self.write("check_hidden.py", PLAIN)
        self.write("helpers.py", "def helper():\n    return 1\n")
        _, problems = self.chosen("unit")
        self.assertEqual(len(problems), 1)
        self.assertIn("check_hidden.py: holds test cases", problems[0])

    def test_stage_without_tests_fails(self):
        self.write("test_plain.py", PLAIN)
        code, errors = self.run_stage("signoff")
        self.assertEqual(code, 1)
        self.assertIn("stage signoff has no tests", errors)

    def test_unknown_stage_fails(self):
        self.write("test_plain.py", PLAIN)
        code, errors = self.run_stage("nightly")
        self.assertEqual(code, 1)
        self.assertIn("no stage 'nightly'", errors)

    def test_failing_test_fails_its_stage(self):
        self.write("test_plain.py", PLAIN.replace("pass", "self.fail('planted')"))
        self.assertEqual(self.run_stage("unit")[0], 1)

    def test_modules_in_parallel_keep_each_verdict(self):
        for failing in ("test_first.py", "test_second.py", None):
            with self.subTest(failing=failing):
                self.package = self.top / f"stage_case_{next(COUNTER)}"
                self.package.mkdir()
                (self.package / "__init__.py").write_text("")
                self.write("test_first.py", PLAIN)
                self.write("test_second.py", PLAIN.replace("Plain", "Second"))
                if failing:
                    self.write(failing, PLAIN.replace("pass", "self.fail('planted')"))
                with contextlib.redirect_stderr(io.StringIO()), contextlib.redirect_stdout(io.StringIO()) as output:
                    code = stages.main(["unit", "--folder", str(self.package), "--top", str(self.top), "--jobs", "2"])
                self.assertEqual(code, 1 if failing else 0)
                self.assertEqual("planted" in output.getvalue(), bool(failing))
                self.assertIn("2 tests from 2 files on 2 jobs", output.getvalue())


class Makefile(unittest.TestCase):
    def test_the_build_runs_every_stage(self):
        called = re.findall(r"-m tests\.stages (\w+)", (ROOT / "Makefile").read_text())
        self.assertEqual(sorted(set(called)), sorted(stages.STAGES))
