import argparse
import json
import os
import re
import sys
import tomllib
from pathlib import Path

from pavise import configuration

KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
KIT_SITE_UM2 = 0.46 * 2.72

COUNTERPARTS = {
    "pavise_camo_and2_1": "sky130_fd_sc_hd__and2_1",
    "pavise_camo_or2_1": "sky130_fd_sc_hd__or2_1",
    "pavise_inv_8": "sky130_fd_sc_hd__inv_8",
    "pavise_latch_high_1": "sky130_fd_sc_hd__dlxtp_1",
    "pavise_clock_gate_4": "sky130_fd_sc_hd__dlclkp_4",
    "pavise_tap_1": "sky130_fd_sc_hd__tapvpwrvgnd_1",
    "pavise_fill_1": "sky130_fd_sc_hd__fill_1",
}


class AreaError(Exception):
    pass


def read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise AreaError(f"cannot read the kit's {what}: {error}")


# the kit's Liberty lists no tap or filler, so their area comes from the LEF's SIZE
def lef_area(text, path, name):
    found = re.search(r"^MACRO\s+" + re.escape(name) + r"\s*$(.*?)^END\s+" + re.escape(name) + r"\s*$",
                      text, flags=re.M | re.S)
    if not found:
        raise AreaError(f"{name} is in neither the kit's Liberty nor {path}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", found.group(1), flags=re.M)
    try:
        return float(size.group(1)) * float(size.group(2))
    except (AttributeError, ValueError):
        raise AreaError(f"{path}: macro {name} has no readable SIZE")


def kit_areas(path, lef, names):
    text = read(path, "Liberty")
    lef_text = None
    areas = {}
    for name in names:
        found = re.search(r'\bcell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', text)
        if not found:
            if lef_text is None:
                lef_text = read(lef, "LEF")
            areas[name] = lef_area(lef_text, lef, name)
            continue
        body = text[found.end():]
        following = re.search(r'\bcell\s*\(', body)
        if following:
            body = body[:following.start()]
        area = re.search(r'^\s*area\s*:\s*([^;]*);', body, flags=re.M)
        if not area:
            raise AreaError(f"{path}: cell {name} has no area")
        try:
            areas[name] = float(area.group(1))
        except ValueError:
            raise AreaError(f"{path}: cell {name} has an area that is no number: {area.group(1).strip()!r}")
    return areas


def signoff_areas(path, cells):
    try:
        figures = json.loads(Path(path).read_text())["figures"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise AreaError(f"cannot read figures from {path}: {error}")
    areas = {}
    for cell in cells:
        value = figures.get(f"{cell}.area_um2")
        if not isinstance(value, (int, float)) or value <= 0:
            raise AreaError(f"{path}: no area figure for {cell}")
        areas[cell] = float(value)
    return areas


def table(cells, areas, kit, site_um2):
    lines = ["| cell | sites | area (um2) | kit cell | kit sites | kit area (um2) | area / kit |",
             "|---|---|---|---|---|---|---|"]
    for cell in cells:
        if cell not in COUNTERPARTS:
            raise AreaError(f"{cell} has no kit counterpart in reports/area.py")
        counterpart = COUNTERPARTS[cell]
        sites = areas[cell] / site_um2
        kit_sites = kit[counterpart] / KIT_SITE_UM2
        for what, value in ((cell, sites), (counterpart, kit_sites)):
            if abs(value - round(value)) > 0.01:
                raise AreaError(f"{what}: area is not a whole number of sites ({value:.3f})")
        lines.append(f"| {cell} | {round(sites)} | {areas[cell]:.2f} | {counterpart} | {round(kit_sites)} | "
                     f"{kit[counterpart]:.2f} | {areas[cell] / kit[counterpart]:.2f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="area of each cell beside its kit counterpart")
    parser.add_argument("--config", type=Path, default=Path("signoff/pavise.toml"))
    parser.add_argument("--template", type=Path, default=Path("tech/template.toml"))
    parser.add_argument("--report", type=Path, default=Path("build/signoff/pavise/report.json"))
    kit_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser.add_argument("--liberty", type=Path, default=kit_root / KIT_LIBERTY)
    parser.add_argument("--lef", type=Path, default=kit_root / KIT_LEF)
    arguments = parser.parse_args(argv)

    try:
        cells = configuration.cells(arguments.config)
        template = tomllib.loads(arguments.template.read_text())
        site_um2 = template["site"]["width"] * template["row"]["tracks"] * template["row"]["track_pitch"]
        missing = [cell for cell in cells if cell not in COUNTERPARTS]
        if missing:
            raise AreaError(f"no kit counterpart in reports/area.py for {', '.join(missing)}")
        areas = signoff_areas(arguments.report, cells)
        kit = kit_areas(arguments.liberty, arguments.lef, sorted({COUNTERPARTS[cell] for cell in cells}))
        print(table(cells, areas, kit, site_um2))
    except (AreaError, configuration.ConfigurationError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
