import argparse
import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# a test class names the stage that builds what it reads; unit is the default
STAGES = ("unit", "views", "signoff")


class StageError(Exception):
    pass


def flatten(suite):
    for item in suite:
        if isinstance(item, unittest.TestSuite):
            yield from flatten(item)
        else:
            yield item


def select(stage, folder, top):
    """Tests of one stage, and every reason the discovered tests cannot be run as staged."""
    if stage not in STAGES:
        raise StageError(f"no stage {stage!r}; the stages are {', '.join(STAGES)}")
    problems = []
    for path in sorted(Path(folder).glob("*.py")):
        if not path.name.startswith("test_") and re.search(r"\(\s*unittest\.TestCase\s*\)", path.read_text()):
            problems.append(f"{path}: holds test cases, but discovery takes test_*.py only")

    suite = unittest.TestLoader().discover(str(folder), pattern="test_*.py", top_level_dir=str(top))
    chosen = []
    for test in flatten(suite):
        # a module that does not import belongs to no stage, so every stage runs its error
        if isinstance(test, unittest.loader._FailedTest):
            chosen.append(test)
            continue
        name = getattr(type(test), "stage", "unit")
        if name not in STAGES:
            problems.append(f"{test.id()}: stage {name!r} is none of {', '.join(STAGES)}, so no stage runs it")
        elif name == stage:
            chosen.append(test)
    if not chosen:
        problems.append(f"stage {stage} has no tests")
    return chosen, problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tests.stages", description="the Python tests of one build stage")
    parser.add_argument("stage")
    parser.add_argument("--folder", type=Path, default=ROOT / "tests")
    parser.add_argument("--top", type=Path, default=ROOT)
    arguments = parser.parse_args(argv)
    try:
        chosen, problems = select(arguments.stage, arguments.folder, arguments.top)
    except (StageError, ImportError) as error:
        print(f"stages: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"stages: {problem}", file=sys.stderr)
    result = unittest.TextTestRunner(verbosity=1).run(unittest.TestSuite(chosen))
    print(f"stages: {arguments.stage}: {result.testsRun} tests from "
          f"{len({test.id().rsplit('.', 2)[0] for test in chosen})} files")
    return 0 if result.wasSuccessful() and not problems else 1


if __name__ == "__main__":
    sys.exit(main())
