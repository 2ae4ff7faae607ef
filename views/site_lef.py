import sys
import tomllib
from decimal import Decimal
from pathlib import Path

TEMPLATE = Path(__file__).resolve().parent.parent / "tech" / "template.toml"

# the committed file's command, whatever path this run writes to, so that a
# rebuilt copy compares equal
COMMAND = "python3 views/site_lef.py lef/pavise_site.lef"


def on_grid(value, grid, name):
    # toml floats go through str() so that 0.34 stays 0.34
    exact = Decimal(str(value))
    if exact <= 0 or exact % grid != 0:
        sys.exit(f"{Path(sys.argv[0]).name}: {name} = {value} is not a positive multiple of the grid {grid}")
    return exact.quantize(grid)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: site_lef.py OUTPUT")
    output = Path(sys.argv[1])

    with TEMPLATE.open("rb") as stream:
        template = tomllib.load(stream)
    grid = Decimal(str(template["grid"]))
    site = template["site"]
    row = template["row"]

    width = on_grid(site["width"], grid, "site.width")
    height = on_grid(row["tracks"] * Decimal(str(row["track_pitch"])), grid, "row height")

    lines = [
        f"# generated from tech/template.toml by {COMMAND}; do not edit",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"SITE {site['name']}",
        "  CLASS CORE ;",
        f"  SYMMETRY {site['symmetry']} ;",
        f"  SIZE {width} BY {height} ;",
        f"END {site['name']}",
        "",
        "END LIBRARY",
    ]
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
