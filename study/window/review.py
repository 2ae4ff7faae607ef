"""The review's cases on a candidate's schematic at every point of the window: inputs that arrive around CLK
and on slow edges, the supply current with the inputs late, and the precharge operating point against a
settled precharge."""

import argparse
import pathlib
import sys

from checks import window
from pavise import configuration, kit
from study.window import candidates

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]

# the late input's time after CLK and the inputs' edges, in ns
ARRIVALS_NS = (-0.2, -0.1, -0.05, 0.0, 0.05, 0.1, 0.2)
EDGES_NS = (0.5, 2.0)
LATE_NS = 36
EDGE_NS = 0.1
CLOCK_NS = 10
EVALUATE_NS = 500

EVALUATE_FIGURES = ("camo2_and_ua", "camo2_or_ua", "camo2_max_ua", "camo2_worst_cell", "camo2_worst_vector")
VECTORS = ("00", "10", "01", "11")
PRECHARGE_FIGURES = tuple(f"vector{vector}_{cell}_{kind}_na" for vector in range(4) for cell in ("and", "or")
                          for kind in ("op", "settled"))

# each vector solved at DC with CLK low, and again late in a 2 ms precharge that follows an evaluate of the
# same vector. A node between two off devices settles on leakage over a millisecond, and the supply current
# rings from step to step at 10 us steps, so the figure is the mean from 1 ms to 1.9 ms, as in the characteriser
PRECHARGE_DECK = """camouflaged pair: precharge operating point against a settled precharge
* each personality on its own supply; vectors 0 to 3 are AB 00, 10, 01, 11

.csparam supply={vdd}

vand_supply VPWR_AND 0 {vdd}
vor_supply VPWR_OR 0 {vdd}
vclk CLK 0 pwl(0 0 1 0)
va A 0 pwl(0 0 1 0)
vb B 0 pwl(0 0 1 0)

xand A B CLK 0 0 VPWR_AND VPWR_AND yand pavise_camo_and2_1
xor A B CLK 0 0 VPWR_OR VPWR_OR yor pavise_camo_or2_1
cand yand 0 5f
cor yor 0 5f

.control
set num_threads=1
let hold_end = 2e-3
let mean_from = 1e-3
let mean_to = 1.9e-3
foreach vector 0 1 2 3
  let a_level = 0
  let b_level = 0
  if $vector eq 1
    let a_level = supply
  end
  if $vector eq 2
    let b_level = supply
  end
  if $vector eq 3
    let a_level = supply
    let b_level = supply
  end

  * operating point
  alter @vclk[pwl] = [ 0 0 1 0 ]
  alter @va[pwl] = [ 0 $&a_level 1 $&a_level ]
  alter @vb[pwl] = [ 0 $&b_level 1 $&b_level ]
  op
  let and_op = -i(vand_supply)*1e9
  let or_op = -i(vor_supply)*1e9
  echo "vector{$vector}_and_op_na = $&and_op"
  echo "vector{$vector}_or_op_na = $&or_op"
  destroy all

  * an evaluate from 10 ns to 60 ns, then precharge
  alter @vclk[pwl] = [ 0 0 10n 0 10.1n $&supply 60n $&supply 60.1n 0 ]
  alter @va[pwl] = [ 0 0 2n 0 2.1n $&a_level ]
  alter @vb[pwl] = [ 0 0 2n 0 2.1n $&b_level ]
  tran 1n $&hold_end 0 10u
  if vecmax(time) lt hold_end*0.999
    echo "Error: the precharge of vector $vector stopped early"
  else
    meas tran and_current avg i(vand_supply) from=$&mean_from to=$&mean_to
    meas tran or_current avg i(vor_supply) from=$&mean_from to=$&mean_to
    let and_settled = -and_current*1e9
    let or_settled = -or_current*1e9
    echo "vector{$vector}_and_settled_na = $&and_settled"
    echo "vector{$vector}_or_settled_na = $&or_settled"
  end
  destroy all
end
.endc
.end
"""


def substitute(text, old, new, source):
    if text.count(old) != 1:
        raise window.WindowError(f"{source}: no single {old!r} to change")
    return text.replace(old, new)


def arrival_bench(text, arrival_ns=LATE_NS, edge_ns=EDGE_NS, source="benches/window.sp"):
    """The window bench with the late input arrival_ns after CLK on edges of edge_ns, late timing only.
    With the input before CLK the bench still counts the sense time and the delay from the input."""
    text = substitute(text, "let late = clock + 36e-9", f"let late = clock + {arrival_ns * 1e3:.1f}e-12", source)
    text = substitute(text, "foreach timing 0 1", "foreach timing 1", source)
    for node in "ab":
        text = substitute(text, f"$&{node}_time 100p 100p", f"$&{node}_time {edge_ns * 1e3:.1f}p {edge_ns * 1e3:.1f}p",
                          source)
    return text


def late_evaluate_bench(text, source="benches/evaluate.sp"):
    """The evaluate bench with the inputs of each vector rising 36 ns after CLK."""
    return substitute(text, "let input_rise = 2e-9", f"let input_rise = {CLOCK_NS + LATE_NS}e-9", source)


def extreme(rows, key, pick):
    """The row of rows (where, point) whose figure key is least (pick=min) or greatest (pick=max)."""
    if not rows:
        raise window.WindowError(f"no point gave {key}")
    return pick(rows, key=lambda row: row[1][key])


def sort_points(name, rows, reasons):
    """Lines naming each point that reasons(values) faults, and the rows that it does not."""
    notes = [f"  {name} {where(point)}: {'; '.join(found)}" for point, values in rows if (found := reasons(values))]
    return notes, [(point, values) for point, values in rows if not reasons(values)]


def where(point):
    process, temperature, supply = point
    return f"{process}, {temperature:g} C, {supply:.2f} V"


class Study:
    def __init__(self, netlists, out, jobs, processes=None, temperatures=None, supplies=None):
        self.spec = window.specification(ROOT / "signoff" / "pavise.limits.toml")
        self.netlists = netlists
        self.out = out
        self.jobs = jobs
        self.options = configuration.spice_options()
        self.processes = processes or self.spec["processes"]
        self.temperatures = [value for value in self.spec["temperatures"] if temperatures is None or value in temperatures]
        self.supplies = [value for value in self.spec["supplies"] if supplies is None or value in supplies]

    def run(self, name, text, parameters, figures):
        """Every point of the window for one bench text, as a list of ((process, temperature, supply), point)."""
        bench = self.out / name / "bench.sp"
        bench.parent.mkdir(parents=True, exist_ok=True)
        bench.write_text(text)
        circuit, control = window.split_bench(bench)
        cells = window.bench_cells(circuit, configuration.cells())
        groups = window.point_groups(self.processes, self.temperatures, self.supplies, parameters)
        outcomes = window.run_groups(groups, text.splitlines()[0], self.netlists, cells, circuit, control,
                                     self.options, self.out / name, self.jobs, figures)
        rows = []
        for (_, process, _, points, _), results in zip(groups, outcomes):
            for (temperature, supply), point in zip(points, results):
                rows.append(((process, temperature, supply), point))
        return rows

    def arrival(self):
        text = (ROOT / "benches" / "window.sp").read_text()
        cases = [(f"arrival_{value:g}", arrival_bench(text, value), f"{value:+g} ns, edge {EDGE_NS:g} ns")
                 for value in ARRIVALS_NS]
        cases += [(f"edge_{value:g}", arrival_bench(text, LATE_NS, value), f"+{LATE_NS} ns, edge {value:g} ns")
                  for value in EDGES_NS]
        print("| late input after CLK | least AND margin (mV) | at | least OR margin (mV) | at "
              "| greatest delay (ns) | at | points failing |")
        print("|---|---|---|---|---|---|---|---|")
        notes = []
        for name, bench, label in cases:
            rows = self.run(name, bench, self.spec["parameters"], window.FIGURES)
            failing, _ = sort_points(name, rows, lambda values: window.judge(values, self.spec))
            _, good = sort_points(name, rows, window.gaps)
            notes += failing
            columns = []
            for key, pick, digits in (("and2_margin_mv", min, 1), ("or2_margin_mv", min, 1),
                                      ("camo2_delay_ns", max, 2)):
                if good:
                    point, values = extreme(good, key, pick)
                    columns += [f"{values[key]:.{digits}f}", where(point)]
                else:
                    columns += ["-", "-"]
            print(f"| {label} | {' | '.join(columns)} | {len(failing)} |")
        for note in notes:
            print(note)
        return len(notes)

    def stall(self):
        text = (ROOT / "benches" / "evaluate.sp").read_text()
        cases = [("stall_early", text, "before CLK"), ("stall_late", late_evaluate_bench(text), f"{LATE_NS} ns after CLK")]
        print("| inputs | cell | greatest mean current (uA) | at |")
        print("|---|---|---|---|")
        notes = []
        failures = 0
        for name, bench, label in cases:
            rows = self.run(name, bench, {"evaluate_ns": EVALUATE_NS}, EVALUATE_FIGURES)
            failing, good = sort_points(name, rows, lambda values: window.gaps(values, EVALUATE_FIGURES))
            failures += len(failing)
            notes += failing
            if not good:
                continue
            for cell, key in (("AND", "camo2_and_ua"), ("OR", "camo2_or_ua")):
                point, values = extreme(good, key, max)
                print(f"| {label} | {cell} | {values[key]:.3f} | {where(point)} |")
            point, values = extreme(good, "camo2_max_ua", max)
            cell = ("AND", "OR")[int(values["camo2_worst_cell"])]
            notes.append(f"greatest of both cells, inputs {label}: {values['camo2_max_ua']:.3f} uA, {cell} cell, "
                         f"AB {VECTORS[int(values['camo2_worst_vector'])]}, {where(point)}")
        for note in notes:
            print(note)
        return failures

    def precharge(self):
        rows = self.run("precharge", PRECHARGE_DECK, {}, PRECHARGE_FIGURES)
        failing, good = sort_points("precharge", rows, lambda values: window.gaps(values, PRECHARGE_FIGURES))
        for note in failing:
            print(note)
        solutions = []
        for point, values in good:
            for vector in range(4):
                for cell in ("and", "or"):
                    operating = values[f"vector{vector}_{cell}_op_na"]
                    settled = values[f"vector{vector}_{cell}_settled_na"]
                    solutions.append(((point, VECTORS[vector], cell.upper()),
                                      dict(op=operating, settled=settled, difference=abs(operating - settled))))
        print("| figure | greatest (nA) | at |")
        print("|---|---|---|")
        for label, key in (("operating point", "op"), ("settled precharge", "settled"),
                           ("operating point less settled precharge", "difference")):
            (point, vector, cell), values = extreme(solutions, key, max)
            print(f"| {label} | {values[key]:.2f} | {where(point)}, {cell} cell, AB {vector} |")
        print(f"{len(solutions)} solutions of each kind")
        return len(failing)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("case", choices=("arrival", "stall", "precharge"))
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--candidate", choices=sorted(candidates.CANDIDATES), default="strobed",
                        help="a candidate's schematic, with the study's wiring on X, R_AND and R_OR")
    source.add_argument("--netlists", type=pathlib.Path, help="the cells' netlists in this folder, such as build/extracted")
    parser.add_argument("--out", type=pathlib.Path)
    parser.add_argument("--jobs", type=int, default=configuration.cores())
    parser.add_argument("--processes", nargs="*", help="only these processes")
    parser.add_argument("--temperatures", type=float, nargs="*", help="only these temperatures")
    parser.add_argument("--supplies", type=float, nargs="*", help="only these supplies")
    arguments = parser.parse_args(argv)
    name = "netlists" if arguments.netlists else arguments.candidate
    out = arguments.out or ROOT / "build" / "review" / name / arguments.case
    try:
        netlists = arguments.netlists
        if netlists is None:
            netlists = out / "netlists"
            candidates.write_netlists(arguments.candidate, netlists)
        study = Study(netlists, out, arguments.jobs, arguments.processes, arguments.temperatures, arguments.supplies)
        failures = getattr(study, arguments.case)()
    except (window.WindowError, configuration.ConfigurationError, kit.KitError, OSError) as error:
        print(f"review: {error}", file=sys.stderr)
        return 1
    print(f"review {arguments.case}: {failures} failing points")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
