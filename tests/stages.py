import argparse
import io
import multiprocessing
import re
import sys
import time
import unittest
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from pavise import configuration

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


def module_of(test):
    return test.id().rsplit(".", 2)[0]


# the groups live here before the pool forks, so that each worker finds them by index
GROUPS = []


def run_group(index):
    stream = io.StringIO()
    start = time.monotonic()
    result = unittest.TextTestRunner(stream=stream, verbosity=1).run(unittest.TestSuite(GROUPS[index]))
    return result.testsRun, result.wasSuccessful(), stream.getvalue(), time.monotonic() - start


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tests.stages", description="the Python tests of one build stage")
    parser.add_argument("stage")
    parser.add_argument("--folder", type=Path, default=ROOT / "tests")
    parser.add_argument("--top", type=Path, default=ROOT)
    parser.add_argument("--jobs", type=int, default=configuration.cores(),
                        help="test modules run at once, each in a process of its own")
    arguments = parser.parse_args(argv)
    try:
        chosen, problems = select(arguments.stage, arguments.folder, arguments.top)
    except (StageError, ImportError) as error:
        print(f"stages: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"stages: {problem}", file=sys.stderr)

    modules = {}
    for test in chosen:
        modules.setdefault(module_of(test), []).append(test)
    GROUPS[:] = list(modules.values())
    if arguments.jobs > 1 and len(GROUPS) > 1:
        with ProcessPoolExecutor(arguments.jobs, mp_context=multiprocessing.get_context("fork")) as pool:
            results = list(pool.map(run_group, range(len(GROUPS))))
    else:
        results = [run_group(index) for index in range(len(GROUPS))]

    count = 0
    passed = True
    for name, (run, success, output, seconds) in zip(modules, results):
        count += run
        passed = passed and success
        print(f"stages: {name}: {run} tests, {'ok' if success else 'FAILED'}, {seconds:.1f} s")
        if not success:
            print(output)
    print(f"stages: {arguments.stage}: {count} tests from {len(modules)} files on {arguments.jobs} jobs")
    return 0 if passed and not problems else 1


if __name__ == "__main__":
    sys.exit(main())
