import argparse
import os
import re
import sys
from pathlib import Path

from pavise import configuration
from reports.area import COUNTERPARTS

COMMAND = "make lib"
KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
SLEW_NS = 0.15

# our main arc and the kit cell's, each as (output pin, related pin) or (output pin, related pin, when);
# the domino cells' is the vector on which both personalities read 1
ARCS = {
    "pavise_inv_8": (("Y", "A"), ("Y", "A")),
    "pavise_latch_high_1": (("Q", "D"), ("Q", "D")),
    "pavise_clock_gate_4": (("GCLK", "CLK"), ("GCLK", "CLK")),
    "pavise_camo_and2_1": (("Y", "CLK", "A&B"), ("X", "A")),
    "pavise_camo_or2_1": (("Y", "CLK", "A&B"), ("X", "A")),
}

# units the report's columns are in; a library that states others is refused
UNITS = {
    "time_unit": (1.0, "ns"),
    "voltage_unit": (1.0, "v"),
    "leakage_power_unit": (1.0, "nw"),
    "capacitive_load_unit": (1.0, "pf"),
}
SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLE = "total_output_net_capacitance"

TOKEN = re.compile(r'"([^"]*)"|([(){}:;,])|([^\s"(){}:;,]+)')
COMMENT = re.compile(r"/\*.*?\*/", re.S)
CONTINUATION = re.compile(r"\\[ \t]*\r?\n")
CELL = re.compile(r'\bcell\s*\(\s*"?([^"\s)]+)"?\s*\)\s*\{')
BRACE = re.compile(r'"[^"]*"|/\*.*?\*/|[{}]', re.S)
UNIT = re.compile(r"([0-9.eE+-]+)\s*([a-zA-Z]+)")


class LibertyError(Exception):
    pass


class Group:
    def __init__(self, kind, arguments):
        self.kind = kind
        self.arguments = arguments
        self.attributes = {}
        self.groups = []

    @property
    def name(self):
        return self.arguments[0] if self.arguments else ""

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


def tokens(text):
    text = CONTINUATION.sub(" ", COMMENT.sub(" ", text))
    found = []
    for match in TOKEN.finditer(text):
        string, punctuation, word = match.groups()
        if string is not None:
            found.append(("string", string))
        elif punctuation is not None:
            found.append(("punctuation", punctuation))
        else:
            found.append(("word", word))
    return found


def find(items, position, wanted, where):
    for index in range(position, len(items)):
        if items[index] == ("punctuation", wanted):
            return index
        if items[index] in (("punctuation", "{"), ("punctuation", "}")):
            break
    raise LibertyError(f"{where}: missing {wanted!r} after {items[position - 1][1]!r}")


def fill(group, items, position, where):
    while position < len(items):
        kind, text = items[position]
        if (kind, text) == ("punctuation", "}"):
            return position
        if (kind, text) == ("punctuation", ";"):
            position += 1
            continue
        following = items[position + 1] if position + 1 < len(items) else None
        if kind != "word" or following not in (("punctuation", ":"), ("punctuation", "(")):
            raise LibertyError(f"{where}: cannot read {text!r} in {group.kind or 'the file'} {group.name}".rstrip())

        # simple attribute
        if following == ("punctuation", ":"):
            end = find(items, position + 2, ";", where)
            group.attributes[text] = " ".join(value for _, value in items[position + 2:end])
            position = end + 1
            continue

        # complex attribute or group
        close = find(items, position + 2, ")", where)
        arguments = [value for item_kind, value in items[position + 2:close] if item_kind != "punctuation"]
        if close + 1 < len(items) and items[close + 1] == ("punctuation", "{"):
            child = Group(text, arguments)
            group.groups.append(child)
            position = fill(child, items, close + 2, where)
            if position >= len(items):
                raise LibertyError(f"{where}: {text} ({', '.join(arguments)}) is not closed")
            position += 1
        else:
            group.attributes[text] = arguments
            position = close + 1
    return position


def parse(text, where):
    items = tokens(text)
    root = Group("", [])
    if fill(root, items, 0, where) != len(items):
        raise LibertyError(f"{where}: unmatched '}}'")
    return root


def number(text, where):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise LibertyError(f"{where}: {text!r} is not a number")


def numbers(text, where):
    return [number(value.strip(), where) for value in text.split(",")]


def ascending(values, where):
    if len(values) < 2 or any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise LibertyError(f"{where}: index {values} is not two or more ascending points")
    return values


class Table:
    def __init__(self, slews, loads, values):
        self.slews = slews
        self.loads = loads
        self.values = values

    # outside the grid the end segments extrapolate, as timers do
    def at(self, slew, load):
        row = segment(self.slews, slew)
        column = segment(self.loads, load)
        across = (slew - self.slews[row]) / (self.slews[row + 1] - self.slews[row])
        down = (load - self.loads[column]) / (self.loads[column + 1] - self.loads[column])
        corners = [self.values[row + i][column + j] for i in (0, 1) for j in (0, 1)]
        return ((1 - across) * (1 - down) * corners[0] + (1 - across) * down * corners[1]
                + across * (1 - down) * corners[2] + across * down * corners[3])


def segment(points, value):
    for index in range(len(points) - 2):
        if value < points[index + 1]:
            return index
    return len(points) - 2


class Library:
    def __init__(self, path):
        self.path = path
        try:
            self.text = Path(path).read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise LibertyError(f"cannot read {path}: {error}")

        # header up to the first cell
        first = CELL.search(self.text)
        header = self.text[:first.start()] + "}" if first else self.text
        libraries = parse(header, path).children("library")
        if not libraries:
            raise LibertyError(f"{path}: no library group")
        library = libraries[0]
        self.templates = {kind: {group.name: group for group in library.children(kind)}
                          for kind in ("lu_table_template", "power_lut_template")}
        self.check_units(library)
        self.cells = {}

    def check_units(self, library):
        for attribute, (scale, unit) in UNITS.items():
            value = library.attributes.get(attribute)
            if value is None:
                continue
            stated = "".join(value) if isinstance(value, list) else value
            match = UNIT.fullmatch(stated.strip())
            if not match or abs(float(match.group(1)) - scale) > 1e-12 or match.group(2).lower() != unit:
                raise LibertyError(f"{self.path}: {attribute} is {stated!r}, not 1{unit}")

    def names(self):
        return [match.group(1) for match in CELL.finditer(self.text)]

    def cell(self, name):
        if name in self.cells:
            return self.cells[name]
        opening = re.search(r'\bcell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', self.text)
        if not opening:
            raise LibertyError(f"{self.path}: no cell {name}")
        depth = 0
        for match in BRACE.finditer(self.text, opening.end() - 1):
            if match.group() == "{":
                depth += 1
            elif match.group() == "}":
                depth -= 1
                if depth == 0:
                    break
        else:
            raise LibertyError(f"{self.path}: cell {name} is not closed")
        where = f"{self.path}: cell {name}"
        self.cells[name] = parse(self.text[opening.start():match.end()], where).children("cell")[0]
        return self.cells[name]

    def attribute(self, name, attribute):
        value = self.cell(name).attributes.get(attribute)
        if value is None:
            raise LibertyError(f"{self.path}: cell {name} has no {attribute}")
        return number(value, f"{self.path}: cell {name} {attribute}")

    def arc_group(self, name, arc, kind):
        pin, related = arc[:2]
        condition = arc[2] if len(arc) > 2 else None
        where = f"{self.path}: cell {name} pin {pin}"
        pins = [group for group in self.cell(name).children("pin") if pin in group.arguments]
        if len(pins) != 1:
            raise LibertyError(f"{self.path}: cell {name} has no pin {pin}")
        found = [group for group in pins[0].children(kind)
                 if related in group.attributes.get("related_pin", "").split()
                 and (condition is None or group.attributes.get("when") == condition)]
        what = f"{kind} groups from {related}" + (f" when {condition}" if condition else "")
        if len(found) != 1:
            raise LibertyError(f"{where}: {len(found)} {what}, not one")
        return found[0], f"{where} {kind} from {related}"

    def leakage_states(self, name):
        """Each leakage_power group's when and value, in the file's order."""
        found = []
        for group in self.cell(name).children("leakage_power"):
            where = f"{self.path}: cell {name} leakage_power"
            if "when" not in group.attributes or "value" not in group.attributes:
                raise LibertyError(f"{where}: a group without when or value")
            found.append((group.attributes["when"], number(group.attributes["value"], where)))
        return found

    def table(self, group, kind, template_kind, where):
        tables = group.children(kind)
        if len(tables) != 1:
            raise LibertyError(f"{where}: {len(tables)} {kind} tables, not one")
        table = tables[0]
        where = f"{where} {kind}"
        template = self.templates[template_kind].get(table.name)
        if template is None and table.name:
            raise LibertyError(f"{where}: no {template_kind} {table.name}")
        template = template or Group(template_kind, [])

        # local index lines override the template's
        indices = []
        for index in ("index_1", "index_2"):
            line = table.attributes.get(index) or template.attributes.get(index)
            if not isinstance(line, list) or len(line) != 1:
                raise LibertyError(f"{where}: no {index}")
            indices.append(ascending(numbers(line[0], f"{where} {index}"), f"{where} {index}"))
        rows = table.attributes.get("values")
        if not isinstance(rows, list):
            raise LibertyError(f"{where}: no values")
        if len(rows) != len(indices[0]):
            raise LibertyError(f"{where}: {len(rows)} rows of values for {len(indices[0])} points of index_1")
        values = [numbers(row, f"{where} values") for row in rows]
        for row in values:
            if len(row) != len(indices[1]):
                raise LibertyError(f"{where}: a row of {len(row)} values for {len(indices[1])} points of index_2")

        variables = (template.attributes.get("variable_1", SLEW_VARIABLES[0]),
                     template.attributes.get("variable_2", LOAD_VARIABLE))
        if variables[0] not in SLEW_VARIABLES or variables[1] != LOAD_VARIABLE:
            raise LibertyError(f"{where}: axes {variables[0]} and {variables[1]} are not slew and load")
        return Table(indices[0], indices[1], values)

    def delay_tables(self, name, arc):
        timing, where = self.arc_group(name, arc, "timing")
        return [self.table(timing, kind, "lu_table_template", where) for kind in ("cell_rise", "cell_fall")]

    def energy_tables(self, name, arc):
        power, where = self.arc_group(name, arc, "internal_power")
        return [self.table(power, kind, "power_lut_template", where) for kind in ("rise_power", "fall_power")]

    def figures(self, name, arc, load):
        rise, fall = self.delay_tables(name, arc)
        rise_energy, fall_energy = self.energy_tables(name, arc)
        return {
            "area": self.attribute(name, "area"),
            "delay": (rise.at(SLEW_NS, load) + fall.at(SLEW_NS, load)) / 2,
            "energy": rise_energy.at(SLEW_NS, load) + fall_energy.at(SLEW_NS, load),
            "leakage": self.attribute(name, "cell_leakage_power"),
        }


def middle_load(library, name, arc):
    loads = library.delay_tables(name, arc)[0].loads
    return loads[len(loads) // 2]


def compare(ours, kit, cells, groups):
    """Rows of the library's logic cells that the Liberty holds, the personality groups it holds whole,
    and the logic cells it lacks."""
    names = ours.names()
    strangers = [name for name in names if name not in cells]
    if strangers:
        raise LibertyError(f"{', '.join(strangers)} in {ours.path} is no logic cell of the library")
    lacking = [name for name in cells if name not in ARCS or name not in COUNTERPARTS]
    if lacking:
        raise LibertyError(f"no kit counterpart or main arc in reports/ for {', '.join(lacking)}")

    rows = []
    for name in cells:
        if name not in names:
            continue
        arc, kit_arc = ARCS[name]
        load = middle_load(ours, name, arc)
        rows.append({"cell": name, "kit_cell": COUNTERPARTS[name], "load": load,
                     "ours": ours.figures(name, arc, load), "kit": kit.figures(COUNTERPARTS[name], kit_arc, load)})

    # every personality at the first one's load, so that only the cell differs
    pairs = []
    for group in groups:
        if all(name in names for name in group):
            load = middle_load(ours, group[0], ARCS[group[0]][0])
            states = [dict(ours.leakage_states(name)) for name in group]
            if any(set(found) != set(states[0]) for found in states):
                raise LibertyError(f"{ours.path}: {listing(list(group))} differ in their leakage states")
            pairs.append({"cells": group, "load": load,
                          "figures": [ours.figures(name, ARCS[name][0], load) for name in group],
                          "states": states})
    missing = [name for name in cells if name not in names]
    return rows, pairs, missing


def power(value):
    return f"{value:,.0f}" if abs(value) >= 1000 else f"{value:#.4g}"


def listing(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def report(rows, pairs, missing, ours_path, kit_path):
    lines = [
        f"<!-- generated by {COMMAND}; do not edit -->",
        "# Cells beside the kit",
        "",
        f"Each cell characterised in `{Path(ours_path).name}` stands beside its counterpart in "
        f"`{Path(kit_path).name}`. Area is the Liberty `area` in um2 and leakage is `cell_leakage_power` in nW. "
        "Delay is the mean of cell_rise and cell_fall of the main arc in ns, and energy is rise_power plus "
        "fall_power of that arc's internal_power in pJ. The main arc is A to Y for the inverter, D to Q for the "
        "latch, CLK to GCLK for the clock gate and CLK to Y with every input high for the domino cells, whose kit "
        "counterparts have no clock and are read from A to X. The domino cells' leakage is the mean of their "
        "states, half of which carry the comparator's current through evaluate.",
        "",
        f"Delay and energy are read at an input slew of {SLEW_NS:g} ns and at the load in the third column, the "
        "middle index of our cell's delay table, interpolated bilinearly in each library's own index grid.",
        "",
        "| our cell | kit cell | load (pF) | area (um2) | kit area (um2) | delay (ns) | kit delay (ns) "
        "| energy (pJ) | kit energy (pJ) | leakage (nW) | kit leakage (nW) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        cells = [row["cell"], row["kit_cell"], f"{row['load']:g}"]
        for quantity, digits in (("area", 2), ("delay", 4), ("energy", 4), ("leakage", 4)):
            cells += [f"{row['ours'][quantity]:.{digits}f}", f"{row['kit'][quantity]:.{digits}f}"]
        lines.append("| " + " | ".join(cells) + " |")
    if missing:
        verb = "is" if len(missing) == 1 else "are"
        lines += ["", f"{listing(missing)} {verb} not yet characterised and {verb} left out of the table."]

    for pair in pairs:
        first_name, second_name = pair["cells"][:2]
        first, second = pair["figures"][:2]
        lines += [
            "",
            "## Camouflaged pair",
            "",
            f"A difference between the two personalities in delay or energy is a side channel that can tell them "
            f"apart. The table gives both for CLK to Y with every input high, at an input slew of {SLEW_NS:g} ns "
            f"and {pair['load']:g} pF, and the supply power of each leakage state, with the difference of "
            f"{second_name} from {first_name} in %. With CLK high the states carry the comparator's current "
            "through evaluate.",
            "",
            f"| quantity | {first_name} | {second_name} | difference (%) |",
            "|---|---|---|---|",
        ]
        for quantity, unit in (("delay", "ns"), ("energy", "pJ")):
            difference = (second[quantity] - first[quantity]) / abs(first[quantity]) * 100
            lines.append(f"| {quantity} ({unit}) | {first[quantity]:.4f} | {second[quantity]:.4f} "
                         f"| {difference:+.2f} |")
        first_states, second_states = pair["states"][:2]
        for state, value in first_states.items():
            other = second_states[state]
            difference = (other - value) / abs(value) * 100 if value else 0.0
            lines.append(f"| leakage, {state} (nW) | {power(value)} | {power(other)} | {difference:+.2f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="our cells' area, delay, energy and leakage beside the kit's")
    parser.add_argument("--lib", type=Path, default=Path("lib/pavise__tt_025C_1v80.lib"))
    kit_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser.add_argument("--kit", type=Path, default=kit_root / KIT_LIBERTY)
    parser.add_argument("--out", type=Path, default=Path("doc/kit_comparison.md"))
    arguments = parser.parse_args(argv)

    try:
        ours = Library(arguments.lib)
        kit = Library(arguments.kit)
        cells = [name for name in configuration.cells() if configuration.logic_pins(name)]
        rows, pairs, missing = compare(ours, kit, cells, configuration.camouflaged())
        text = report(rows, pairs, missing, arguments.lib, arguments.kit)
        arguments.out.parent.mkdir(parents=True, exist_ok=True)
        arguments.out.write_text(text)
    except (LibertyError, configuration.ConfigurationError, OSError) as error:
        print(f"kit_compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
