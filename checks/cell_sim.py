import argparse
import re
import sys
from pathlib import Path

from checks import icarus
from pavise import configuration

TOP = "domino_testbench"
LEVELS = r"[01xz](?: [01xz])*"

CASE_LINE = re.compile(rf"(\S+) (AB [01]{{2}}, [^:]+): Y ({LEVELS})(?:, expected ({LEVELS}), (FAIL)|, (pass))")
END_LINE = re.compile(r"cell-sim: (\d+) cases run")


class BenchError(Exception):
    pass


def domino_cells():
    """Cells that signoff is told precharge, in the order of the configuration."""
    try:
        entries = configuration.load().get("cell", [])
    except configuration.ConfigurationError as error:
        raise icarus.SimulationError(str(error))
    names = [entry["name"] for entry in entries if isinstance(entry, dict) and "precharge" in entry]
    if not names:
        raise icarus.SimulationError("no [[cell]] with precharge in the configuration")
    return names


def judge(output, cells):
    """Case lines and the number that failed, from the bench's output."""
    cases = []
    failed = 0
    run = None
    for line in output.splitlines():
        if not line.strip():
            continue
        if run is not None:
            raise BenchError(f"a line after the last case: {line!r}")
        found = CASE_LINE.fullmatch(line)
        if found:
            cell, _, seen, expected, fail, _ = found.groups()
            if cell not in cells:
                raise BenchError(f"a case of {cell}, which is no domino cell of the configuration")
            if fail and expected == seen:
                raise BenchError(f"a failure where Y is as expected: {line!r}")
            cases.append((cell, line))
            failed += bool(fail)
            continue
        found = END_LINE.fullmatch(line)
        if found:
            run = int(found.group(1))
            continue
        raise BenchError(f"unparsed line: {line!r}")

    if run is None:
        raise BenchError("no closing line; the bench did not finish")
    if run != len(cases):
        raise BenchError(f"the bench ran {run} cases and printed {len(cases)}")
    counts = {cell: sum(1 for name, _ in cases if name == cell) for cell in cells}
    uncovered = [cell for cell, count in counts.items() if not count]
    if uncovered:
        raise BenchError(f"no case of {', '.join(uncovered)}")
    if len(set(counts.values())) > 1:
        raise BenchError("cells ran unequal numbers of cases: "
                         + ", ".join(f"{cell} {count}" for cell, count in counts.items()))
    return [line for _, line in cases], failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="the domino cells' models in precharge, evaluate and a falling input")
    parser.add_argument("--bench", type=Path, default=Path("block/cell_testbench.v"))
    parser.add_argument("--models", type=Path, default=Path("cells"))
    parser.add_argument("--work", type=Path, default=Path("build/cell-sim"))
    parser.add_argument("--iverilog", default="iverilog")
    parser.add_argument("--vvp", default="vvp")
    arguments = parser.parse_args(argv)

    try:
        cells = domino_cells()
        sources = [*icarus.models(arguments.models, cells), arguments.bench]
        output = icarus.simulate(sources, TOP, arguments.work, iverilog=arguments.iverilog, vvp=arguments.vvp)
        lines, failed = judge(output, cells)
    except (icarus.SimulationError, BenchError) as error:
        print(f"cell-sim: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    if failed:
        print(f"cell-sim: {len(lines) - failed} of {len(lines)} cases pass, {failed} fail")
        return 1
    print(f"cell-sim: {len(lines)} of {len(lines)} cases pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
