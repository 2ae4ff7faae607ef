"""Run the window bench on the schematic of each comparator candidate of the window study."""

import argparse
import pathlib
import re
import shutil
import statistics
import subprocess
import sys

from study.window import strobed

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
CORNERS = ["sf_025C_1v80", "fs_025C_1v80"]
FIGURES = ["and2_margin_mv", "or2_margin_mv", "camo2_delay_ns", "and2_offset_mv", "or2_offset_mv"]

NFET = "sky130_fd_pr__nfet_01v8"
LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"


def pairs(x_drain, tail_gate):
    """X against R_AND and X against R_OR on their own tails, summed crosswise"""
    return f"""Xtail_and tail_and {tail_gate} VPWR VPB {PFET} w=0.42 l=0.18
Xtail_or tail_or {tail_gate} VPWR VPB {PFET} w=0.42 l=0.18
Xpair_and_x {x_drain} X tail_and VPB {PFET} w=1.0 l=0.18
Xpair_and_replica sum_replica R_AND tail_and VPB {PFET} w=1.0 l=0.18
Xpair_or_x {x_drain} X tail_or VPB {PFET} w=1.0 l=0.18
Xpair_or_replica sum_replica R_OR tail_or VPB {PFET} w=1.0 l=0.18
"""


def symmetric_load(source):
    """both sums into diodes, the X side mirrored up into D and the replica side down"""
    return f"""Xdiode_x sum_x sum_x {source} VNB {NFET} w=0.84 l=0.18
Xdiode_replica sum_replica sum_replica {source} VNB {NFET} w=0.84 l=0.18
Xmirror_x pull_up sum_x {source} VNB {NFET} w=0.84 l=0.18
Xpull_up_diode pull_up pull_up VPWR VPB {PFET} w=0.84 l=0.18
Xpull_up D pull_up VPWR VPB {PFET} w=0.84 l=0.18
Xmirror_replica D sum_replica enable VNB {NFET} w=0.84 l=0.18
"""


# comparator of each candidate: devices after the cascades, replicas and discharge devices
COMPARATORS = {
    "single_stage": pairs("D", "clock_bar") + f"""Xload_and VPWR R_AND VPWR VPB {PFET} w=1.0 l=0.18
Xload_or VPWR R_OR VPWR VPB {PFET} w=1.0 l=0.18
Xdiode_replica sum_replica sum_replica enable VNB {NFET} w=0.84 l=0.18
Xmirror_replica D sum_replica enable VNB {NFET} w=0.84 l=0.18
""",
    "symmetric_clocked_tails": pairs("sum_x", "clock_bar") + f"""Xtail_load tail_load clock_bar VPWR VPB {PFET} w=0.42 l=0.18
Xload_and VGND R_AND tail_load VPB {PFET} w=1.0 l=0.18
Xload_or VGND R_OR tail_load VPB {PFET} w=1.0 l=0.18
""" + symmetric_load("VGND"),
    "symmetric": pairs("sum_x", "VGND") + symmetric_load("foot"),
}

# the drawn circuit: header and output pfet at 0.18 um, X, R_AND and R_OR held low until an
# input rises; and the comparator with the two largest input couplings of its first layout
COUPLINGS = "Ccouple_a A R_AND 1.42f\nCcouple_b B X 1.38f"
HOLD = f"""Xhold_clock hold CLK hold_low VNB {NFET} w=0.42 l=0.15
Xhold_a hold_low A VGND VNB {NFET} w=0.42 l=0.15
Xhold_b hold_low B VGND VNB {NFET} w=0.42 l=0.15
Xhold_clock_p hold CLK VPWR VPB {PFET} w=0.42 l=0.15
Xhold_a_p hold_high A VPWR VPB {PFET} w=0.42 l=0.15
Xhold_b_p hold B hold_high VPB {PFET} w=0.42 l=0.15"""

DYNAMIC_NODES = "set dynamic_nodes = ( d )"
WIRING_FF = 10

CANDIDATES = {name: dict(comparator=comparator) for name, comparator in COMPARATORS.items()}
CANDIDATES["chosen"] = dict(comparator=COMPARATORS["symmetric"], length=0.18, extra=HOLD, held=("X", "R_AND", "R_OR"))
CANDIDATES["chosen_coupled"] = dict(comparator=COMPARATORS["symmetric"], length=0.18, extra=COUPLINGS)
CANDIDATES["chosen_coupled_hold"] = dict(comparator=COMPARATORS["symmetric"], length=0.18,
                                         extra=COUPLINGS + "\n" + HOLD, held=("X", "R_AND", "R_OR"))
CANDIDATES["strobed"] = dict(builder=strobed.netlist, dynamic_nodes=("d_sense", "d_both"))
CANDIDATES["strobed_long_tails"] = dict(builder=strobed.netlist, dynamic_nodes=("d_sense", "d_both"),
                                        sizes={**strobed.SIZES, "tail": (0.84, 0.5, 1)})


def netlist(name, camo, comparator, length=0.15, extra="", held=()):
    lines = [f".subckt {name} A B CLK VGND VNB VPB VPWR Y",
             f"Xclock_n clock_bar CLK VGND VNB {NFET} w=0.42 l=0.15",
             f"Xclock_p clock_bar CLK VPWR VPB {PFET} w=0.84 l=0.15",
             f"Xheader header clock_bar VPWR VPB {PFET} w=1.0 l={length}"]
    for side in "ab":
        for stage, model in (("pass", camo), ("and", NFET), ("or", LVT)):
            inner = f"cascade_{side}" if stage == "pass" else f"{stage}_{side}"
            outer = {"pass": "X", "and": "R_AND", "or": "R_OR"}[stage]
            lines.append(f"X{stage}_{side}1 {inner} {side.upper()} header VNB {model} w=0.42 l=0.15")
            lines.append(f"X{stage}_{side}2 {outer} {inner} header VNB {model} w=0.42 l=0.15")
    for node in ["X", "cascade_a", "cascade_b", "R_AND", "and_a", "and_b", "R_OR", "or_a", "or_b"]:
        gate = "hold" if node in held else "clock_bar"
        lines.append(f"Xdischarge_{node.lower()} {node} {gate} VGND VNB {NFET} w=0.42 l=0.15")
    lines.append(comparator.rstrip())
    lines += [f"Xenable_a enable A foot VNB {NFET} w=0.84 l=0.15",
              f"Xenable_b enable B foot VNB {NFET} w=0.84 l=0.15",
              f"Xfoot foot CLK VGND VNB {NFET} w=0.84 l=0.15",
              f"Xboth_a D A both VNB {NFET} w=0.84 l=0.15",
              f"Xboth_b both B foot VNB {NFET} w=0.84 l=0.15",
              f"Xprecharge D CLK VPWR VPB {PFET} w=0.84 l=0.15",
              f"Xoutput_n Y D VGND VNB {NFET} w=0.42 l=0.15",
              f"Xoutput_p Y D VPWR VPB {PFET} w=0.84 l={length}"]
    if extra:
        lines.append(extra)
    lines += [".ends", ""]
    return "\n".join(lines)


def cell_netlists(candidate):
    settings = dict(CANDIDATES[candidate])
    build = settings.pop("builder", netlist)
    settings.pop("dynamic_nodes", None)
    return {cell: build(cell, camo, **settings)
            for cell, camo in (("pavise_camo_and2_1", NFET), ("pavise_camo_or2_1", LVT))}


def workspace(candidate, run="window"):
    folder = ROOT / "build" / "candidates" / candidate / run
    shutil.rmtree(folder, ignore_errors=True)
    for part in ["signoff", "benches", "cells", "lef"]:
        shutil.copytree(ROOT / part, folder / part)
    for cell, text in cell_netlists(candidate).items():
        (folder / "cells" / cell / f"{cell}.cdl").write_text(text)
    nodes = CANDIDATES[candidate].get("dynamic_nodes")
    if nodes:
        keeper = folder / "benches" / "keeper.sp"
        text = keeper.read_text()
        if text.count(DYNAMIC_NODES) != 1:
            sys.exit(f"{keeper}: no single line {DYNAMIC_NODES!r} to name the candidate's dynamic nodes")
        keeper.write_text(text.replace(DYNAMIC_NODES, f"set dynamic_nodes = ( {' '.join(nodes)} )"))
    return folder


def write_netlists(candidate, folder):
    """The candidate's cells as make window reads them, with estimated wiring on X, R_AND and R_OR."""
    folder.mkdir(parents=True, exist_ok=True)
    for cell, text in cell_netlists(candidate).items():
        wiring = "".join(f"Cwire_{node.lower()} {node} VGND {WIRING_FF}e-15\n" for node in ("X", "R_AND", "R_OR"))
        (folder / f"{cell}.spice").write_text(text.replace(".ends", wiring + ".ends"))


def read_runs(out, note=""):
    rows = []
    for log in sorted(out.glob("spec/window/*/run.log")):
        point = log.parent.name
        values = dict(re.findall(r"^(\w+) = ([-0-9.e+]+)$", log.read_text(), flags=re.M))
        missing = [figure for figure in FIGURES if figure not in values]
        if missing:
            sys.exit(f"{log}: no {', '.join(missing)}")
        where = dict(re.findall(r"(temp|vdd|sample)_([-0-9.]+)", point))
        rows.append((point.split("_evaluate")[0], where, {figure: float(values[figure]) for figure in FIGURES}))
    if not rows:
        sys.exit(f"no runs of the window bench in {out}{note}")
    return rows


def simulate(folder, arguments):
    out = folder / "sim"
    shutil.rmtree(out, ignore_errors=True)
    result = subprocess.run(["signoff", "sim", "signoff/pavise.toml", "window", "--schematic", "--out", "sim", *arguments],
                            cwd=folder, capture_output=True, text=True)
    return read_runs(out, f":\n{result.stdout[-2000:]}{result.stderr[-2000:]}")


def mismatch_table(rows, count=30):
    samples = [values for _, where, values in rows if "sample" in where]
    if len(samples) != count:
        sys.exit(f"expected {count} mismatch samples, got {len(samples)}")
    lines = ["| figure | mean | standard deviation | least | mean less three deviations |", "|---|---|---|---|---|"]
    for figure in ("and2_margin_mv", "or2_margin_mv"):
        values = [sample[figure] for sample in samples]
        mean, spread = statistics.mean(values), statistics.stdev(values)
        lines.append(f"| {figure} | {mean:.1f} | {spread:.1f} | {min(values):.1f} | {mean - 3 * spread:.1f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("candidate", choices=sorted(CANDIDATES))
    parser.add_argument("--mismatch", action="store_true", help="30 samples at tt_025C_1v80, 27 C, 1.80 V")
    parser.add_argument("--precharge", action="store_true", help="the precharge bench at ff_n40C_1v95, 125 C")
    parser.add_argument("--netlists", type=pathlib.Path,
                        help="write both cells here for make window, with WIRING_FF on X and each replica")
    parser.add_argument("--bench", help="any bench of the configuration, at the corners and points of its rows")
    parser.add_argument("--corner", help="with --bench, this corner only")
    arguments = parser.parse_args()
    if arguments.netlists:
        write_netlists(arguments.candidate, arguments.netlists)
        return
    run = arguments.bench or ("precharge" if arguments.precharge else "mismatch" if arguments.mismatch else "window")
    folder = workspace(arguments.candidate, run)
    if arguments.bench:
        corner = ["--corner", arguments.corner] if arguments.corner else []
        result = subprocess.run(["signoff", "sim", "signoff/pavise.toml", arguments.bench, "--schematic", *corner,
                                 "--out", "sim"], cwd=folder, capture_output=True, text=True)
        logs = sorted((folder / "sim").glob(f"spec/{arguments.bench}/*/run.log"))
        if not logs:
            sys.exit(f"no run of {arguments.bench} in {folder}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        for log in logs:
            values = re.findall(r"^(\w+) = ([-0-9.e+]+)$", log.read_text(), flags=re.M)
            if not values:
                sys.exit(f"{log}: no figure")
            print(f"{log.parent.name}: " + ", ".join(f"{name} = {float(value):g}" for name, value in values))
        return
    if arguments.precharge:
        result = subprocess.run(["signoff", "sim", "signoff/pavise.toml", "precharge", "--schematic",
                                 "--corner", "ff_n40C_1v95", "--out", "sim"], cwd=folder, capture_output=True, text=True)
        logs = list((folder / "sim").glob("spec/precharge/*/run.log"))
        values = dict(re.findall(r"^(\w+) = ([-0-9.e+]+)$", logs[0].read_text(), flags=re.M)) if logs else {}
        if "camo2_max_na" not in values:
            sys.exit(f"no precharge figure from signoff sim in {folder}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        print(f"precharge.camo2_max_na = {float(values['camo2_max_na']):.1f} nA")
        return
    if arguments.mismatch:
        print(mismatch_table(simulate(folder, ["--corner", "tt_025C_1v80", "--samples", "30",
                                               "--at", "temp=27", "--at", "vdd=1.8"])))
        return
    print("| corner | temp (C) | vdd (V) | AND margin (mV) | OR margin (mV) | delay (ns) | offset AND, OR (mV) |")
    print("|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        for name, where, values in sorted(simulate(folder, ["--corner", corner, "--samples", "0"]),
                                          key=lambda row: (float(row[1]["temp"]), float(row[1]["vdd"]))):
            print(f"| {name} | {float(where['temp']):g} | {float(where['vdd']):g} | {values['and2_margin_mv']:.1f} | "
                  f"{values['or2_margin_mv']:.1f} | {values['camo2_delay_ns']:.2f} | "
                  f"{values['and2_offset_mv']:.1f}, {values['or2_offset_mv']:.1f} |")


if __name__ == "__main__":
    main()
