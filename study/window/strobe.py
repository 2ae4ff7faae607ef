"""Strobe delay, the replica gap at the strobe against the gap at the sense time, and the latch's kickback,
for the strobed candidate at every point of the window."""

import argparse
import concurrent.futures
import itertools
import pathlib
import re
import subprocess
import sys

from pavise import configuration, kit
from study.window import sizing, strobed

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
TEMPERATURES = [-40, 27, 125]
SUPPLIES = [1.60, 1.80, 1.95]
CLOCK_NS = 10
LATE_NS = 36
SENSE_NS = 10
EVALUATE_NS = 60
FIGURES = ("strobe_ns", "gap_strobe_mv", "gap_sense_mv", "x_sense", "or_sense", "and_sense") + tuple(
    f"{node}_{level}" for node in ("x", "and", "or") for level in ("before", "high", "low"))

# vector 10 with A high before CLK (timing 0) and A rising 36 ns after CLK (timing 1), one cell of each
# personality; the kickback is the largest move of X, R_AND and R_OR in the 1 ns after the strobe
DECK = """strobed candidate: strobe timing and kickback
.include corner.spice
.include netlist.spice
vpwr VPWR 0 {{vdd}}
vclk CLK 0 pwl(0 0 {clock}n 0 {clock_top}n {{vdd}})
va A 0 pwl(0 0 {input}n 0 {input_top}n {{vdd}})
vb B 0 0
xand A B CLK 0 0 VPWR VPWR yand pavise_camo_and2_1
xor A B CLK 0 0 VPWR VPWR yor pavise_camo_or2_1
cand yand 0 5f
cor yor 0 5f
.control
set num_threads=1
tran 2p {end}n 0 20p
let half = {supply}/2
let start = {start}e-9
let sense = start + {sense}e-9
foreach cell and or
  unlet strobe_at until or_strobe and_strobe or_sense and_sense x_sense x_before and_before or_before x_high x_low and_high and_low or_high or_low strobe_ns gap_strobe_mv gap_sense_mv
  meas tran strobe_at when v(x{{$cell}}.strobe_bar)=$&half fall=1
  let until = strobe_at + 1e-9
  meas tran or_strobe find v(x{{$cell}}.r_or) at=$&strobe_at
  meas tran and_strobe find v(x{{$cell}}.r_and) at=$&strobe_at
  meas tran or_sense find v(x{{$cell}}.r_or) at=$&sense
  meas tran and_sense find v(x{{$cell}}.r_and) at=$&sense
  meas tran x_sense find v(x{{$cell}}.x) at=$&sense
  meas tran x_before find v(x{{$cell}}.x) at=$&strobe_at
  meas tran and_before find v(x{{$cell}}.r_and) at=$&strobe_at
  meas tran or_before find v(x{{$cell}}.r_or) at=$&strobe_at
  meas tran x_high max v(x{{$cell}}.x) from=$&strobe_at to=$&until
  meas tran x_low min v(x{{$cell}}.x) from=$&strobe_at to=$&until
  meas tran and_high max v(x{{$cell}}.r_and) from=$&strobe_at to=$&until
  meas tran and_low min v(x{{$cell}}.r_and) from=$&strobe_at to=$&until
  meas tran or_high max v(x{{$cell}}.r_or) from=$&strobe_at to=$&until
  meas tran or_low min v(x{{$cell}}.r_or) from=$&strobe_at to=$&until
  let strobe_ns = (strobe_at - start)*1e9
  let gap_strobe_mv = (or_strobe - and_strobe)*1e3
  let gap_sense_mv = (or_sense - and_sense)*1e3
{echoes}
end
meas tran or_y_max max v(yor) from=0 to={end}n
meas tran and_y_max max v(yand) from=0 to={end}n
echo "or y_max = $&or_y_max"
echo "and y_max = $&and_y_max"
.endc
.end
"""


def run_point(folder, netlist, process, temperature, supply, timing):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "netlist.spice").write_text(netlist)
    (folder / "corner.spice").write_text(f"{kit.models(process)}\n{configuration.spice_options()}\n"
                                         f".temp {temperature}\n.param vdd={supply}\n")
    (folder / ".spiceinit").write_text(sizing.SPICEINIT)
    input_ns = 2 if timing == 0 else CLOCK_NS + LATE_NS
    start = max(CLOCK_NS, input_ns)
    (folder / "run.sp").write_text(DECK.format(clock=CLOCK_NS, clock_top=CLOCK_NS + 0.1, input=input_ns,
                                               input_top=input_ns + 0.1, end=start + EVALUATE_NS, supply=supply,
                                               start=start, sense=SENSE_NS,
                                               echoes="\n".join(f'  echo "$cell {name} = $&{name}"' for name in FIGURES)))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    values = {}
    for cell, name, value in re.findall(r"^(and|or) (\w+) = (\S+)$", result.stdout, flags=re.M):
        values[(cell, name)] = float(value)
    wanted = [(cell, name) for cell in ("and", "or") for name in FIGURES] + [("or", "y_max"), ("and", "y_max")]
    missing = [f"{cell} {name}" for cell, name in wanted if (cell, name) not in values]
    if missing:
        raise RuntimeError(f"{folder}: no {', '.join(missing)}")
    for cell, node in itertools.product(("and", "or"), ("x", "and", "or")):
        before = values[(cell, f"{node}_before")]
        values[(cell, f"kick_{node}_mv")] = max(values[(cell, f"{node}_high")] - before,
                                                before - values[(cell, f"{node}_low")]) * 1e3
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "strobe")
    parser.add_argument("--processes", nargs="*", default=PROCESSES)
    parser.add_argument("--jobs", type=int, default=configuration.cores())
    arguments = parser.parse_args()

    netlist = strobed.netlist("pavise_camo_and2_1", strobed.NFET) + strobed.netlist("pavise_camo_or2_1", strobed.LVT)
    points = list(itertools.product(arguments.processes, TEMPERATURES, SUPPLIES, (0, 1)))
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        futures = {point: pool.submit(run_point, arguments.out / "_".join(map(str, point)), netlist, *point)
                   for point in points}
        results = {point: future.result() for point, future in futures.items()}

    print("| corner | temp (C) | vdd (V) | timing | strobe (ns) | gap at strobe (mV) | gap at sense (mV) | share (%) "
          "| kickback X, R_AND, R_OR (mV) | X less own replica AND, OR (mV) | Y max AND, OR (V) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    worst = None
    for point in points:
        values = results[point]
        process, temperature, supply, timing = point
        share = min(values[(cell, "gap_strobe_mv")] / values[(cell, "gap_sense_mv")] * 100 for cell in ("and", "or"))
        worst = share if worst is None else min(worst, share)
        kick = ", ".join(f"{max(values[('and', name)], values[('or', name)]):.1f}"
                         for name in ("kick_x_mv", "kick_and_mv", "kick_or_mv"))
        print(f"| {process} | {temperature} | {supply:.2f} | {timing} | {values[('or', 'strobe_ns')]:.2f} "
              f"| {values[('or', 'gap_strobe_mv')]:.1f} | {values[('or', 'gap_sense_mv')]:.1f} | {share:.1f} "
              f"| {kick} | {(values[('and', 'x_sense')] - values[('and', 'and_sense')]) * 1e3:.1f}, "
              f"{(values[('or', 'x_sense')] - values[('or', 'or_sense')]) * 1e3:.1f} "
              f"| {values[('and', 'y_max')]:.2f}, {values[('or', 'y_max')]:.2f} |")
    print(f"least share of the gap at the strobe: {worst:.1f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
