import argparse
import re
import sys
from pathlib import Path

from checks import icarus

TOP = "keyed_match_testbench"
KEYS = 256
VECTORS = 16
CYCLES = VECTORS + 2

KEY_LINE = re.compile(rf"key ([01]{{8}}): y ([01xz]{{{CYCLES}}}), expected ([01xz]{{{CYCLES}}}), (pass|FAIL)")
SUMMARY = re.compile(r"block-sim: (\d+) of (\d+) keys passed, (\d+) failed, (\d+) distinct functions of a, b, c, d")


class BenchError(Exception):
    pass


def key_number(text):
    if not re.fullmatch(r"[01]{8}", text):
        raise argparse.ArgumentTypeError(f"{text!r} is no key of eight bits, gate 8 first")
    return int(text, 2)


def mask(keys):
    """The bench's KEYS parameter, one bit for each key that runs."""
    return f"256'h{sum(1 << key for key in keys):064x}"


def cycle_names(cycles):
    vectors = [f"{cycle:04b}" for cycle in cycles if cycle < VECTORS]
    names = [f"abcd {' '.join(vectors)}"] if vectors else []
    if VECTORS in cycles:
        names.append("the gated cycle")
    if VECTORS + 1 in cycles:
        names.append("the cycle after it")
    return ", ".join(names)


def judge(output, keys):
    """Failure lines, passed and failed counts and distinct functions, from the bench's output."""
    traces = {}
    summary = None
    for line in output.splitlines():
        if not line.strip():
            continue
        if summary is not None:
            raise BenchError(f"a line after the summary: {line!r}")
        found = KEY_LINE.fullmatch(line)
        if found:
            key = int(found.group(1), 2)
            if key in traces:
                raise BenchError(f"key {found.group(1)} reported twice")
            traces[key] = found.groups()[1:]
            continue
        found = SUMMARY.fullmatch(line)
        if found:
            summary = tuple(int(group) for group in found.groups())
            continue
        raise BenchError(f"unparsed line: {line!r}")

    if summary is None:
        raise BenchError("no summary line; the bench did not finish")
    if set(traces) != set(keys):
        missing = sorted(set(keys) - set(traces))
        extra = sorted(set(traces) - set(keys))
        raise BenchError(f"keys missing: {' '.join(f'{key:08b}' for key in missing) or 'none'}, "
                         f"keys not asked for: {' '.join(f'{key:08b}' for key in extra) or 'none'}")

    failures = []
    for key in sorted(traces):
        seen, expected, verdict = traces[key]
        wrong = [cycle for cycle in range(CYCLES) if seen[cycle] != expected[cycle] or seen[cycle] not in "01"]
        if bool(wrong) != (verdict == "FAIL"):
            raise BenchError(f"key {key:08b}: the bench says {verdict} for y {seen} against {expected}")
        if wrong:
            failures.append(f"key {key:08b} FAIL: y {seen}, expected {expected}, "
                            f"wrong at {cycle_names(wrong)}")

    passed = len(traces) - len(failures)
    functions = len({seen[:VECTORS] for seen, _, _ in traces.values()})
    if summary != (passed, len(traces), len(failures), functions):
        raise BenchError(f"the bench counts {summary[0]} of {summary[1]} keys passed, {summary[2]} failed and "
                         f"{summary[3]} functions, its key lines {passed} of {len(traces)}, {len(failures)} and {functions}")
    return failures, passed, len(failures), functions


def main(argv=None):
    parser = argparse.ArgumentParser(description="every key of the keyed match block against its reference model")
    parser.add_argument("--block", type=Path, default=Path("block/keyed_match.v"))
    parser.add_argument("--reference", type=Path, default=Path("block/reference.v"))
    parser.add_argument("--bench", type=Path, default=Path("block/testbench.v"))
    parser.add_argument("--models", type=Path, default=Path("cells"))
    parser.add_argument("--work", type=Path, default=Path("build/block-sim"))
    parser.add_argument("--keys", type=key_number, nargs="+", default=list(range(KEYS)),
                        help="keys of eight bits, gate 8 first; every key by default")
    parser.add_argument("--iverilog", default="iverilog")
    parser.add_argument("--vvp", default="vvp")
    arguments = parser.parse_args(argv)
    keys = sorted(set(arguments.keys))

    try:
        sources = [*icarus.models(arguments.models, icarus.library_cells()), arguments.block,
                   arguments.reference, arguments.bench]
        output = icarus.simulate(sources, TOP, arguments.work, {"KEYS": mask(keys)},
                                 arguments.iverilog, arguments.vvp)
        failures, passed, failed, functions = judge(output, keys)
    except (icarus.SimulationError, BenchError) as error:
        print(f"block-sim: {error}", file=sys.stderr)
        return 1

    for failure in failures:
        print(f"block-sim: {failure}")
    print(f"block-sim: {passed} of {len(keys)} keys passed, {failed} failed, {functions} distinct functions of a, b, c, d")
    return 0 if passed == len(keys) and not failed else 1


if __name__ == "__main__":
    sys.exit(main())
