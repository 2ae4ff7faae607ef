import fnmatch
import os
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = ROOT / "signoff" / "pavise.toml"
PENDING = ROOT / "signoff" / "pending"
SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")


class ConfigurationError(Exception):
    pass


def cores():
    """The cores this process may run on, as nproc counts them; os.cpu_count() ignores taskset."""
    return len(os.sched_getaffinity(0))


def load(path=CONFIGURATION):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConfigurationError(f"cannot read {path}: {error}")


def cells(path=CONFIGURATION):
    """The library's cells, in the order signoff lists them."""
    names = load(path).get("library", {}).get("cells")
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
        raise ConfigurationError(f"{path}: [library] cells is no list of names")
    return names


def liberty_corners(path=CONFIGURATION):
    """Names of the corners that carry Liberty."""
    corners = load(path).get("corner")
    if not isinstance(corners, list) or not all(isinstance(corner, dict) and "lib" in corner for corner in corners):
        raise ConfigurationError(f"{path}: [[corner]] entries without lib")
    return [corner["name"] for corner in corners]


def spice_options(path=CONFIGURATION):
    """The option line of every deck, as signoff's own runs get it from [spice] options."""
    options = load(path).get("spice", {}).get("options")
    if not isinstance(options, str) or not options.strip():
        raise ConfigurationError(f"{path}: no [spice] options")
    return f".option {options.strip()}"


def pins(cell, path=CONFIGURATION):
    """Ports of a cell in order, and the direction of each, from its CDL."""
    pattern = load(path).get("library", {}).get("schematic")
    if not isinstance(pattern, str):
        raise ConfigurationError(f"{path}: no [library] schematic")
    schematic = ROOT / pattern.format(cell=cell)
    try:
        text = schematic.read_text()
    except OSError as error:
        raise ConfigurationError(f"cannot read the schematic of {cell}: {error}")
    ports = subckt_ports(text, cell, schematic)
    info = re.search(r"^\*\.PININFO((?:[ \t]+\S+)*)[ \t]*$", text, flags=re.M)
    if not info:
        raise ConfigurationError(f"{schematic}: no *.PININFO line")
    directions = {}
    for item in info.group(1).split():
        pin, _, direction = item.partition(":")
        if direction not in ("I", "O", "B"):
            raise ConfigurationError(f"{schematic}: unparsed pin {item!r} in *.PININFO")
        directions[pin] = direction
    if sorted(directions) != sorted(ports):
        raise ConfigurationError(f"{schematic}: *.PININFO names {' '.join(directions)}, the ports are {' '.join(ports)}")
    return ports, directions


def subckt_ports(text, cell, where):
    """Ports of a netlist's .subckt of this cell, in order."""
    found = re.search(r"^\.subckt\s+" + re.escape(cell) + r"((?:[ \t]+\S+)*)[ \t]*$", text, flags=re.M | re.I)
    if not found:
        raise ConfigurationError(f"{where}: no .subckt {cell}")
    return found.group(1).split()


def logic_pins(cell, path=CONFIGURATION):
    ports, _ = pins(cell, path)
    return [port for port in ports if port not in SUPPLY_PINS]


def personalities(stick):
    """Names of a stick's personalities, first first."""
    try:
        return [entry["name"] for entry in tomllib.loads(Path(stick).read_text())["personality"]]
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise ConfigurationError(f"{stick}: cannot read its personalities ({error})")


def camouflaged(folder=ROOT / "cells"):
    """Personalities of each stick that has more than one."""
    groups = [tuple(personalities(stick)) for stick in sorted(Path(folder).glob("*/*.stick"))]
    return [group for group in groups if len(group) > 1]


def pending_reason(key, path=PENDING):
    """Reason of the first pending row whose key covers this one, or None."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ConfigurationError(f"cannot read {path}: {error}")
    for line in lines:
        fields = line.split(None, 1)
        if len(fields) == 2 and fnmatch.fnmatchcase(key, fields[0]):
            return fields[1].strip()
    return None
