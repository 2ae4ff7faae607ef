import argparse
import os
import re
import sys
from decimal import Decimal
from pathlib import Path

import tomllib

from site_lef import TEMPLATE, on_grid

# the committed file's command, whatever path this run writes to, so that a
# rebuilt copy compares equal
COMMAND = "python3 views/tracks.py tech/pavise_tracks.tcl"

TECHNOLOGY_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"

# tracks that the template's grid fixes: layer, axis, template quantity
GOVERNED = [
    ("li1", "x", "site"),
    ("li1", "y", "row"),
    ("met1", "y", "row"),
    ("met2", "x", "site"),
]


def fail(message):
    sys.exit(f"tracks.py: {message}")


def routing_layers(path):
    """Pitch and offset of each routing layer of a technology LEF, x and y."""
    try:
        text = path.read_text()
    except OSError as error:
        fail(f"cannot read the technology LEF: {error}")

    layers = {}
    for match in re.finditer(r"^\s*LAYER\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        name, body = match.groups()
        if not re.search(r"^\s*TYPE\s+ROUTING\s*;", body, re.M):
            continue
        values = {}
        for key in ("PITCH", "OFFSET"):
            found = re.search(rf"^\s*{key}\s+([-0-9.eE]+)(?:\s+([-0-9.eE]+))?\s*;", body, re.M)
            if not found:
                fail(f"{path}: routing layer {name} has no {key}")
            first, second = found.groups()
            values[key] = (Decimal(first), Decimal(second or first))
        layers[name] = {
            "x": (values["PITCH"][0], values["OFFSET"][0]),
            "y": (values["PITCH"][1], values["OFFSET"][1]),
        }
    if not layers:
        fail(f"{path}: no routing layer")
    return layers


def template_tracks(path):
    try:
        with path.open("rb") as stream:
            template = tomllib.load(stream)
        grid = Decimal(str(template["grid"]))
        site = template["site"]
        row = template["row"]
        return {
            "site": (on_grid(site["width"], grid, "site.width"),
                     on_grid(site["track_offset"], grid, "site.track_offset")),
            "row": (on_grid(row["track_pitch"], grid, "row.track_pitch"),
                    on_grid(row["track_offset"], grid, "row.track_offset")),
        }, grid
    except OSError as error:
        fail(f"cannot read the template: {error}")
    except (KeyError, TypeError, ArithmeticError, tomllib.TOMLDecodeError) as error:
        fail(f"{path}: {error!r}")


def main():
    parser = argparse.ArgumentParser(description="make_tracks commands for an OpenROAD flow")
    parser.add_argument("output", type=Path)
    parser.add_argument("--template", type=Path, default=TEMPLATE)
    parser.add_argument("--technology-lef", type=Path,
                        default=Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / TECHNOLOGY_LEF)
    arguments = parser.parse_args()

    template, grid = template_tracks(arguments.template)
    layers = routing_layers(arguments.technology_lef)

    # the kit's tracks must fall on the template's grid, or pins leave them
    for layer, axis, quantity in GOVERNED:
        if layer not in layers:
            fail(f"{arguments.technology_lef}: no routing layer {layer}")
        kit = layers[layer][axis]
        if kit != template[quantity]:
            fail(f"{layer} {axis} tracks of the kit (pitch {kit[0]}, offset {kit[1]}) are not "
                 f"the template's {quantity} tracks (pitch {template[quantity][0]}, "
                 f"offset {template[quantity][1]})")
        layers[layer][axis] = template[quantity]

    lines = [f"# generated from tech/template.toml and the kit's technology LEF by {COMMAND}; do not edit"]
    for name, tracks in layers.items():
        (x_pitch, x_offset), (y_pitch, y_offset) = tracks["x"], tracks["y"]
        numbers = [value.quantize(grid) for value in (x_offset, x_pitch, y_offset, y_pitch)]
        lines.append("make_tracks {} -x_offset {} -x_pitch {} -y_offset {} -y_pitch {}".format(name, *numbers))
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
