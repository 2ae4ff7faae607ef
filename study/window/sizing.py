"""Run sizing.sp at every corner of the configuration and print the results."""

import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys

from pavise import configuration, kit

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
DECK = HERE / "sizing.sp"

CORNERS = {
    "tt_025C_1v80": ("tt", 25, 1.80),
    "ss_100C_1v60": ("ss", 100, 1.60),
    "ff_n40C_1v95": ("ff", -40, 1.95),
    "sf_025C_1v80": ("sf", 25, 1.80),
    "fs_025C_1v80": ("fs", 25, 1.80),
}

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

FUNCTIONS = {"and": lambda a, b: a & b, "or": lambda a, b: a | b}
VECTORS = ["00", "10", "01", "11"]


def run_corner(name, folder, netlists):
    process, temperature, supply = CORNERS[name]
    pdk = kit.root()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "netlist.spice").write_text("".join(f".include {path}\n" for path in netlists))
    (folder / "corner.spice").write_text(
        f"{kit.models(process, pdk)}\n"
        f"{configuration.spice_options()}\n"
        f".temp {temperature}\n"
        f".param vdd={supply}\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder,
                            capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    return parse(result.stdout, supply)


def parse(text, supply):
    steps = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["vector"] and len(fields) == 16:
            a, b = (int(float(value) > supply / 2) for value in fields[2:4])
            cells = {}
            for offset, cell in ((4, "and"), (10, "or")):
                values = [float(value) for value in fields[offset + 1:offset + 6]]
                cells[cell] = dict(zip(
                    ["precharge", "evaluate", "x", "i_precharge", "i_evaluate"], values))
            steps.append((f"{a}{b}", cells))
    long = re.search(r"^long \S+ (\S+) (\S+)$", text, re.M)
    flip = re.search(r"^long_flip\s*=\s*(\S+)", text, re.M)
    delay = re.search(r"^long_or_delay\s*=\s*(\S+)", text, re.M)
    if len(steps) != 9 or not long:
        return None
    return {
        "steps": steps,
        "long_y_max": float(long.group(1)),
        "long_x": float(long.group(2)),
        "long_flip_ns": float(flip.group(1)) * 1e9 if flip else None,
        "or_delay_ns": float(delay.group(1)) * 1e9 if delay else None,
        "supply": supply,
    }


def judge(result):
    supply = result["supply"]
    verdict = {cell: {vector: True for vector in VECTORS} for cell in FUNCTIONS}
    for vector, cells in result["steps"]:
        a, b = int(vector[0]), int(vector[1])
        for cell, function in FUNCTIONS.items():
            levels = cells[cell]
            low_in_precharge = levels["precharge"] < 0.1 * supply
            if function(a, b):
                correct = levels["evaluate"] > 0.9 * supply
            else:
                correct = levels["evaluate"] < 0.1 * supply
            verdict[cell][vector] &= low_in_precharge and correct
    return verdict


def x_level(result, cell, vector):
    levels = [cells[cell]["x"] for step, cells in result["steps"] if step == vector]
    return max(levels) if cell == "and" else min(levels)


def current(result, cell, phase, vectors=VECTORS):
    return max(cells[cell][phase] for step, cells in result["steps"] if step in vectors)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=list(CORNERS), metavar="corner",
                        help="any of " + ", ".join(CORNERS))
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "sizing")
    parser.add_argument("--extracted", action="store_true",
                        help="simulate build/extracted from signoff extract instead of the CDL")
    arguments = parser.parse_args()
    unknown = set(arguments.corners) - set(CORNERS)
    if unknown:
        parser.error("unknown corner " + ", ".join(sorted(unknown)))

    cells = ["pavise_camo_and2_1", "pavise_camo_or2_1"]
    if arguments.extracted:
        netlists = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in cells]
        arguments.out = arguments.out / "extracted"
    else:
        netlists = [ROOT / "cells" / cell / f"{cell}.cdl" for cell in cells]
    missing = [str(path) for path in netlists if not path.is_file()]
    if missing:
        parser.error("missing " + ", ".join(missing))

    with concurrent.futures.ThreadPoolExecutor(min(len(arguments.corners), configuration.cores())) as pool:
        futures = {name: pool.submit(run_corner, name, arguments.out / name, netlists)
                   for name in arguments.corners}
        results = {name: future.result() for name, future in futures.items()}

    failed = False
    print("| corner | AND 00 10 01 11 | OR 00 10 01 11 | X AND 10 01 11 (V) | X OR 10 01 11 (V) "
          "| OR 10 delay (ns) | precharge 11 AND, OR (nA) | evaluate max AND, OR (uA) "
          "| AND 10 over 500 ns |")
    print("|---|---|---|---|---|---|---|---|---|")
    for name in arguments.corners:
        result = results[name]
        if result is None:
            print(f"| {name} | no result, see {arguments.out / name / 'ngspice.log'} |")
            failed = True
            continue
        verdict = judge(result)
        failed |= not all(all(cell.values()) for cell in verdict.values())
        marks = {cell: " ".join("pass" if verdict[cell][v] else "FAIL" for v in VECTORS)
                 for cell in FUNCTIONS}
        levels = {cell: " ".join(f"{x_level(result, cell, v):.3f}" for v in ["10", "01", "11"])
                  for cell in FUNCTIONS}
        precharge = ", ".join(f"{current(result, cell, 'i_precharge', ['11']) * 1e9:.1f}"
                              for cell in FUNCTIONS)
        evaluate = ", ".join(f"{current(result, cell, 'i_evaluate') * 1e6:.2f}"
                             for cell in FUNCTIONS)
        if result["long_flip_ns"] is None:
            long = f"low, Y max {result['long_y_max']:.3f} V"
        else:
            long = f"rises at {result['long_flip_ns']:.1f} ns"
        long += f", X {result['long_x']:.3f} V at 500 ns"
        delay = result["or_delay_ns"]
        delay = "none" if delay is None else f"{delay:.2f}"
        print(f"| {name} | {marks['and']} | {marks['or']} | {levels['and']} | {levels['or']} "
              f"| {delay} | {precharge} | {evaluate} | {long} |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
