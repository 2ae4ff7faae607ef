import argparse
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from characterise import domino, liberty, verilog
from characterise.cells import CONSTRAINT_SLEWS, SLEWS, CellError, library_cells
from characterise.constraints import characterise_constraint, characterise_leakage, characterise_pulse
from characterise.simulate import SimulationError
from characterise.tables import characterise_capacitance, characterise_table
from pavise import configuration, kit

CAPACITANCE_SLEW = 0.15


def lef_area(path):
    text = Path(path).read_text()
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, flags=re.M)
    if not size:
        raise SimulationError(f"{path}: no SIZE")
    return float(size.group(1)) * float(size.group(2))


# the deck instantiates the extracted cell in the CDL's port order
def netlist_ports(path, name, ports):
    try:
        found = configuration.subckt_ports(Path(path).read_text(), name, path)
    except OSError:
        raise SimulationError(f"no extracted netlist {path}")
    except configuration.ConfigurationError as error:
        raise SimulationError(str(error))
    if found != list(ports):
        raise SimulationError(f"{path}: ports {' '.join(found)} against the CDL's {' '.join(ports)}")


def tasks(name, cell, corner, netlist, folder, pdk):
    """Every ngspice process one cell needs at one corner, as (key, function) pairs."""
    cell = dict(cell, name=name)
    if "domino" in cell:
        return domino_tasks(cell, corner, netlist, folder, pdk)
    found = []
    for index, arc in enumerate(cell["arcs"]):
        found.append((("arc", index), lambda arc=arc, index=index: characterise_table(
            cell, arc, corner, netlist, SLEWS, cell["loads"], folder / f"arc{index}", pdk)))
    found.append((("capacitance",), lambda: characterise_capacitance(
        cell, corner, netlist, CAPACITANCE_SLEW, folder / "capacitance", pdk)))
    found.append((("leakage",), lambda: characterise_leakage(cell, corner, netlist, folder / "leakage", pdk)))
    if "constraints" in cell:
        for kind in ("setup", "hold"):
            for edge in ("rise", "fall"):
                found.append((("constraint", kind, edge), lambda kind=kind, edge=edge: characterise_constraint(
                    cell, corner, netlist, kind, edge, CONSTRAINT_SLEWS, folder / f"{kind}_{edge}", pdk)))
    if "pulse" in cell:
        found.append((("pulse",), lambda: characterise_pulse(
            cell, corner, netlist, CONSTRAINT_SLEWS, folder / "pulse", pdk)))
    return found


def domino_tasks(cell, corner, netlist, folder, pdk):
    """A domino cell's processes: CLK's rise and fall together for each vector, each input's rise, the
    falling inputs' setup and hold, capacitance, and the precharge and evaluate currents."""
    clock = cell["domino"]["clock"]
    found = []
    for index, arc in enumerate(cell["arcs"]):
        side = {pin: value for pin, value in arc["when"].items() if pin != clock}
        if arc["related"] == clock and arc["out_edge"] == "rise":
            found.append((("clock", index), lambda side=side: domino.characterise_clock(
                cell, side, corner, netlist, SLEWS, cell["loads"], folder / "clock", pdk)))
        elif arc["related"] != clock:
            found.append((("arc", index), lambda arc=arc, side=side: domino.characterise_input(
                cell, arc["related"], side, corner, netlist, SLEWS, cell["loads"], folder / "inputs", pdk)))
    for pin, side in cell["domino"]["sides"].items():
        for kind in ("setup", "hold"):
            found.append((("constraint", kind, pin), lambda pin=pin, side=side, kind=kind:
                          domino.characterise_constraint(cell, pin, side, kind, corner, netlist, CONSTRAINT_SLEWS,
                                                         folder / "constraints", pdk)))
    found.append((("capacitance",), lambda: characterise_capacitance(
        cell, corner, netlist, CAPACITANCE_SLEW, folder / "capacitance", pdk)))
    found.append((("leakage",), lambda: domino.characterise_leakage(cell, corner, netlist, folder / "leakage", pdk)))
    return found


def timed(function):
    return function(), time.monotonic()


def assemble(cell, outcomes):
    result = {"arcs": [None] * len(cell["arcs"]), "constraints": {}}
    for key, value in outcomes.items():
        if key[0] == "arc":
            result["arcs"][key[1]] = value
        elif key[0] == "clock":
            # a vector's fall arc follows its rise arc
            result["arcs"][key[1]], result["arcs"][key[1] + 1] = value
        elif key[0] == "constraint":
            result["constraints"][(key[1], key[2])] = value
        else:
            result[key[0]] = value
    if "pulse" in cell:
        result["pulse_pin"] = cell["pulse"]
    if "domino" in cell:
        result["arcs"] = domino.energies(cell, result["arcs"], result["leakage"])
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="characterise", description="Liberty of the row cells")
    parser.add_argument("--limits", type=Path, default=Path("signoff/pavise.limits.toml"))
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    parser.add_argument("--lef", type=Path, default=Path("lef"))
    parser.add_argument("--out", type=Path, default=Path("build/lib"))
    parser.add_argument("--verilog", type=Path, default=Path("build/verilog"))
    parser.add_argument("--work", type=Path, default=Path("build/characterise"))
    parser.add_argument("--jobs", type=int, default=configuration.cores())
    parser.add_argument("--corners", nargs="*", help="only these corners")
    parser.add_argument("--cells", nargs="*", help="only these cells")
    arguments = parser.parse_args(argv)
    pdk = kit.root()
    command = "make liberty"

    try:
        cells, left_out = library_cells()
        if arguments.corners is None:
            arguments.corners = configuration.liberty_corners()
        for name, reason in left_out:
            print(f"characterise: {name} left out, as signoff/pending says: {reason}")
        if arguments.cells is None:
            arguments.cells = list(cells)
        unknown = [name for name in arguments.cells if name not in cells]
        if unknown:
            raise SimulationError(f"no recipe for {', '.join(unknown)}")
        limits = tomllib.loads(arguments.limits.read_text())
        corners = {corner["name"]: corner for corner in limits["corner"]}
        areas = {name: lef_area(arguments.lef / f"{name}.lef") for name in arguments.cells}
        for name in arguments.cells:
            netlist_ports(arguments.netlists / f"{name}.spice", name, cells[name]["ports"])
        unknown = [name for name in arguments.corners if name not in corners]
        if unknown:
            raise SimulationError(f"no corner {', '.join(unknown)} in {arguments.limits}")
    except (OSError, KeyError, SimulationError, CellError, configuration.ConfigurationError,
            tomllib.TOMLDecodeError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    # every corner's processes share one pool, so that the long leakage runs overlap
    start = time.monotonic()
    work = []
    for corner_name in arguments.corners:
        corner = dict(corners[corner_name], name=corner_name)
        for name in arguments.cells:
            folder = arguments.work / corner_name / name
            netlist = arguments.netlists / f"{name}.spice"
            work += [(corner_name, name, key, function)
                     for key, function in tasks(name, cells[name], corner, netlist, folder, pdk)]
    outcomes = {}
    errors = {}
    finished = {}
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        futures = [(corner_name, name, key, pool.submit(timed, function))
                   for corner_name, name, key, function in work]
        for corner_name, name, key, future in futures:
            try:
                value, done = future.result()
                outcomes.setdefault(corner_name, {}).setdefault(name, {})[key] = value
                finished[corner_name] = max(finished.get(corner_name, 0.0), done - start)
            except SimulationError as error:
                errors.setdefault(corner_name, []).append(str(error))

    failed = False
    for corner_name in arguments.corners:
        corner = dict(corners[corner_name], name=corner_name)
        count = sum(1 for item in work if item[0] == corner_name)
        print(f"characterise: {corner_name}: {count} ngspice processes, done {finished.get(corner_name, 0):.0f} s "
              f"after the start")
        if errors.get(corner_name):
            for error in errors[corner_name]:
                print(f"characterise: {error}", file=sys.stderr)
            print(f"characterise: {corner_name}: no Liberty written", file=sys.stderr)
            failed = True
            continue
        results = {name: assemble(dict(cells[name], name=name), outcomes[corner_name][name])
                   for name in arguments.cells}
        text = liberty.library(corner, cells, areas, results, SLEWS, CONSTRAINT_SLEWS, command)
        arguments.out.mkdir(parents=True, exist_ok=True)
        target = arguments.out / f"pavise__{corner_name}.lib"
        partial = target.with_suffix(".lib.partial")
        partial.write_text(text)
        partial.replace(target)
        print(f"characterise: wrote {target}")
        if corner_name == "tt_025C_1v80":
            for name, result in results.items():
                block = verilog.specify(dict(cells[name], name=name), result, SLEWS, CONSTRAINT_SLEWS)
                model = arguments.verilog / f"{name}.v"
                verilog.write_specify(Path("cells") / name / f"{name}.v", model, block)
                print(f"characterise: wrote {model}")
    print(f"characterise: {len(work)} ngspice processes on {arguments.jobs} jobs in {time.monotonic() - start:.0f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
