import argparse
import re
import statistics
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pavise import configuration, kit

FIGURES = ("and2_margin_mv", "or2_margin_mv", "camo2_delay_ns", "and2_offset_mv", "or2_offset_mv")
NODES = ("X", "R_AND", "R_OR")


class WindowError(Exception):
    pass


def specification(path):
    """Corners, points, sample count and limits of the window rows."""
    limits = tomllib.loads(Path(path).read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    rows = {row["name"]: row for row in limits["spec"]}
    window, delay, mismatch = rows["window_and2"], rows["stage_delay2"], rows["window_and2_mismatch"]
    at = window["at"]
    sample_corner = corners[mismatch["corners"][0]]
    return {
        "processes": [corner["process"] for corner in corners.values()],
        "temperatures": at["temp"],
        "supplies": at["vdd"],
        "parameters": {key: value for key, value in at.items() if key not in ("temp", "vdd")},
        "and_min": rows["window_and2"]["min"],
        "or_min": rows["window_or2"]["min"],
        "delay_max": delay["max"],
        "samples": mismatch["samples"],
        "sample_corner": sample_corner,
        "sample_parameters": mismatch.get("at", {}),
    }


def split_bench(path):
    text = Path(path).read_text()
    lines = text.splitlines()
    body = lines[1:]
    try:
        start = body.index(".control")
        end = body.index(".endc")
    except ValueError:
        raise WindowError(f"{path}: no .control block")
    return "\n".join(body[:start]), "\n".join(body[start + 1:end])


def bench_cells(circuit, library):
    """The library's cells that the bench instantiates."""
    found = [cell for cell in library if re.search(rf"^x\S*\s.*\b{re.escape(cell)}\s*$", circuit, flags=re.M | re.I)]
    if not found:
        raise WindowError("the bench instantiates no cell of the library")
    return found


def deck(title, models, seed, points, parameters, netlists, cells, circuit, control, options):
    """One ngspice deck that runs the bench at each (temperature, supply) point in turn."""
    first_temperature, first_supply = points[0]
    lines = [
        title,
        models,
        options,
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [
        f".temp {first_temperature}",
        f".param vdd={first_supply} " + " ".join(f"{key}={value}" for key, value in parameters.items()),
    ]
    lines += [f".include {(Path(netlists) / f'{cell}.spice').resolve()}" for cell in cells]
    lines += [circuit, ".control"]
    for index, (temperature, supply) in enumerate(points):
        # reset puts back the deck's temperature, so the option follows it
        lines += [
            f"alterparam vdd={supply}",
            "reset",
            f"option temp={temperature}",
            f"let const.supply = {supply}",
            f'echo "window_point = {index}"',
            control,
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse(output, count, figures=FIGURES):
    """Figures and worst line of each point, in the order run."""
    results = [None] * count
    current = None
    for line in output.splitlines():
        marker = re.match(r"^window_point = (\d+)\s*$", line)
        if marker:
            current = int(marker.group(1))
            if current >= count or results[current] is not None:
                raise WindowError(f"unexpected point marker: {line}")
            results[current] = {}
            continue
        if current is None:
            continue
        figure = re.match(r"^(\w+) = (\S+)\s*$", line)
        if figure and figure.group(1) in figures:
            try:
                results[current][figure.group(1)] = float(figure.group(2))
            except ValueError:
                raise WindowError(f"unparsed figure: {line}")
        elif line.startswith("worst: "):
            results[current]["worst"] = line[len("worst: "):].strip()
        elif re.match(r"^error", line, flags=re.I):
            results[current].setdefault("errors", []).append(line.strip())
    return results


def run_group(folder, text, count, figures=FIGURES):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "window.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "window.log").write_text(output)
    results = parse(output, count, figures)
    for index, point in enumerate(results):
        if point is None:
            results[index] = {"errors": [f"ngspice exited {result.returncode} before the point ran"]}
        elif result.returncode != 0:
            point.setdefault("errors", []).append(f"ngspice exited {result.returncode}")
    return results


def capacitances(netlists, cells):
    """Total extracted capacitance on X, R_AND and R_OR of each cell, in fF."""
    found = {}
    for cell in cells:
        path = Path(netlists) / f"{cell}.spice"
        try:
            text = path.read_text()
        except OSError as error:
            raise WindowError(f"cannot read {path}: {error}")
        totals = dict.fromkeys(NODES, 0.0)
        for line in text.splitlines():
            fields = line.split()
            if len(fields) < 4 or not fields[0].upper().startswith("C"):
                continue
            try:
                value = float(fields[3])
            except ValueError:
                raise WindowError(f"{path}: unparsed capacitor: {line}")
            # magic writes the net names in lower case
            ends = [field.upper() for field in fields[1:3]]
            for node in NODES:
                if node in ends:
                    totals[node] += value * 1e15
        for node, total in totals.items():
            if total <= 0:
                raise WindowError(f"{path}: no capacitance on {node}")
        found[cell] = totals
    return found


def gaps(point, figures=FIGURES):
    """Errors of a point and the figures it lacks, empty if it gave every figure."""
    reasons = list(point.get("errors", []))
    missing = [name for name in figures if name not in point]
    if missing:
        reasons.append("no value for " + ", ".join(missing))
    return reasons


def judge(point, spec):
    """Reasons a point fails, empty if it holds."""
    reasons = gaps(point)
    if any(name not in point for name in FIGURES):
        return reasons
    if point["and2_margin_mv"] < spec["and_min"]:
        reasons.append(f"AND margin {point['and2_margin_mv']:.1f} mV under {spec['and_min']} mV")
    if point["or2_margin_mv"] < spec["or_min"]:
        reasons.append(f"OR margin {point['or2_margin_mv']:.1f} mV under {spec['or_min']} mV")
    if point["camo2_delay_ns"] > spec["delay_max"]:
        reasons.append(f"stage delay {point['camo2_delay_ns']:.2f} ns over {spec['delay_max']} ns")
    return reasons


def summary(samples, key):
    """Worst seed and value, best value, mean, standard deviation and mean less three of one margin."""
    if len(samples) < 2:
        raise WindowError("a spread needs at least two samples")
    values = [point[key] for _, point in samples]
    worst_seed, worst = min(((seed, point[key]) for seed, point in samples), key=lambda item: item[1])
    mean = statistics.fmean(values)
    deviation = statistics.stdev(values)
    return {"worst_seed": worst_seed, "worst": worst, "best": max(values), "mean": mean,
            "deviation": deviation, "bound": mean - 3 * deviation}


def point_groups(processes, temperatures, supplies, parameters):
    """One ngspice process for each point. Loading the models takes under a second against half a minute for
    a point, and the third supply of a grouped run has failed to start its transient where the same point
    run alone did not."""
    return [(f"{process}_{temperature}_{supply}", process, None, [(temperature, supply)], parameters)
            for process in processes for temperature in temperatures for supply in supplies]


def run_groups(groups, title, netlists, cells, circuit, control, options, out, jobs, figures=FIGURES):
    """Results of every group, each in a folder of its own under out."""
    models = {section: kit.models(section) for section in {group[1] for group in groups}}

    def work(group):
        name, section, seed, points, parameters = group
        text = deck(title, models[section], seed, points, parameters, netlists, cells, circuit, control, options)
        return run_group(out / name, text, len(points), figures)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(work, groups))


def main(argv=None):
    parser = argparse.ArgumentParser(description="the whole switching window table of the camouflaged pair")
    parser.add_argument("--limits", type=Path, default=Path("signoff/pavise.limits.toml"))
    parser.add_argument("--bench", type=Path, default=Path("benches/window.sp"))
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    parser.add_argument("--out", type=Path, default=Path("build/window"))
    parser.add_argument("--jobs", type=int, default=configuration.cores())
    parser.add_argument("--processes", nargs="*", help="only these processes")
    parser.add_argument("--temperatures", type=float, nargs="*", help="only these temperatures")
    parser.add_argument("--supplies", type=float, nargs="*", help="only these supplies")
    parser.add_argument("--samples", type=int, help="mismatch samples, default the specification's")
    arguments = parser.parse_args(argv)
    start = time.monotonic()

    try:
        spec = specification(arguments.limits)
        circuit, control = split_bench(arguments.bench)
        cells = bench_cells(circuit, configuration.cells())
        options = configuration.spice_options()
        found = capacitances(arguments.netlists, cells)
    except (WindowError, configuration.ConfigurationError, OSError, KeyError, IndexError, TypeError,
            tomllib.TOMLDecodeError) as error:
        print(f"window: {error}", file=sys.stderr)
        return 1
    title = "camouflaged pair: switching window table"

    processes = arguments.processes or spec["processes"]
    temperatures = [value for value in spec["temperatures"]
                    if arguments.temperatures is None or value in arguments.temperatures]
    supplies = [value for value in spec["supplies"] if arguments.supplies is None or value in arguments.supplies]
    samples = spec["samples"] if arguments.samples is None else arguments.samples
    groups = point_groups(processes, temperatures, supplies, spec["parameters"])
    if not groups and not samples:
        print("window: no point to run", file=sys.stderr)
        return 1
    # samples last, so that they fill the cores at the end
    sample_corner = spec["sample_corner"]
    for seed in range(1, samples + 1):
        points = [(sample_corner["temp"], sample_corner["vdd"])]
        groups.append((f"sample_{seed}", f"{sample_corner['process']}_mm", seed, points, spec["sample_parameters"]))

    try:
        outcomes = run_groups(groups, title, arguments.netlists, cells, circuit, control, options, arguments.out,
                              arguments.jobs)
    except kit.KitError as error:
        print(f"window: {error}", file=sys.stderr)
        return 1

    failures = 0
    print("| process | temp (C) | vdd (V) | AND margin (mV) | OR margin (mV) | AND offset (mV) | OR offset (mV) "
          "| delay (ns) | worst | result |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    sample_points = []
    for (name, section, seed, points, _), results in zip(groups, outcomes):
        for (temperature, supply), point in zip(points, results):
            if seed is not None:
                sample_points.append((seed, point))
                continue
            reasons = judge(point, spec)
            failures += bool(reasons)
            values = [f"{point[key]:.1f}" if key in point else "-" for key in
                      ("and2_margin_mv", "or2_margin_mv", "and2_offset_mv", "or2_offset_mv")]
            delay = f"{point['camo2_delay_ns']:.2f}" if "camo2_delay_ns" in point else "-"
            result = "; ".join(reasons) if reasons else "holds"
            print(f"| {section} | {temperature} | {supply:.2f} | {' | '.join(values[:2])} | {' | '.join(values[2:])} "
                  f"| {delay} | {point.get('worst', '-')} | {result} |")

    if sample_points:
        print()
        print(f"mismatch at {sample_corner['name']}, seeds 1 to {len(sample_points)}:")
        missing = [seed for seed, point in sample_points if any(key not in point for key in FIGURES)]
        if missing:
            failures += len(missing)
            print(f"  no value from seeds {', '.join(str(seed) for seed in missing)}")
        else:
            for key, label in (("and2_margin_mv", "AND"), ("or2_margin_mv", "OR")):
                margin = summary(sample_points, key)
                print(f"  {label} margin: worst {margin['worst']:.1f} mV (seed {margin['worst_seed']}), "
                      f"best {margin['best']:.1f} mV, mean {margin['mean']:.1f} mV, "
                      f"standard deviation {margin['deviation']:.1f} mV, "
                      f"mean less three {margin['bound']:.1f} mV")

    print()
    print("extracted capacitance (fF): " + "; ".join(
        f"{cell} " + ", ".join(f"{node} {value:.2f}" for node, value in totals.items()) for cell, totals in found.items()))
    print(f"window: {failures} failing points; {len(groups)} ngspice processes on {arguments.jobs} jobs in "
          f"{time.monotonic() - start:.0f} s")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
