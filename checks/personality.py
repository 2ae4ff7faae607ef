import argparse
import sys
from pathlib import Path

import klayout.db as db

from pavise import configuration

LVTN = (125, 44)


class PersonalityError(Exception):
    pass


def pairs(sticks):
    """Every personality of a camouflaged stick against its first."""
    found = []
    for stick in sticks:
        try:
            names = configuration.personalities(stick)
        except configuration.ConfigurationError as error:
            raise PersonalityError(str(error))
        found.extend((stick, names[0], other) for other in names[1:])
    return found


def top_cell(folder, name):
    path = folder / f"{name}.gds"
    if not path.is_file():
        raise PersonalityError(f"{path}: no GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PersonalityError(f"{path}: unreadable ({error})")
    cell = layout.cell(name)
    if cell is None:
        raise PersonalityError(f"{path}: no cell {name}")
    return layout, cell


def shapes(layout, cell):
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(cell.begin_shapes_rec(index))
        if not region.is_empty():
            found.setdefault((info.layer, info.datatype), db.Region()).insert(region)
    return found


def labels(layout, cell):
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for text in db.Texts(cell.begin_shapes_rec(index)).each():
            found.setdefault((info.layer, info.datatype), set()).add((text.string, text.x, text.y))
    return found


def differences(folder, first, other):
    """(layer, box) of each layer but lvtn on which two personalities differ."""
    first_layout, first_cell = top_cell(folder, first)
    other_layout, other_cell = top_cell(folder, other)
    if first_layout.dbu != other_layout.dbu:
        raise PersonalityError(f"{first} and {other} differ in database unit")
    first_shapes = shapes(first_layout, first_cell)
    other_shapes = shapes(other_layout, other_cell)
    found = []
    for layer in sorted(set(first_shapes) | set(other_shapes)):
        if layer == LVTN:
            continue
        difference = first_shapes.get(layer, db.Region()) ^ other_shapes.get(layer, db.Region())
        if not difference.is_empty():
            box = difference.bbox().to_dtype(first_layout.dbu)
            found.append((layer, box))

    first_labels = labels(first_layout, first_cell)
    other_labels = labels(other_layout, other_cell)
    for layer in sorted(set(first_labels) | set(other_labels)):
        for string, x, y in sorted(first_labels.get(layer, set()) ^ other_labels.get(layer, set())):
            point = db.DPoint(x * first_layout.dbu, y * first_layout.dbu)
            found.append((layer, db.DBox(point, point)))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="XOR of the personalities of every camouflaged cell but lvtn")
    parser.add_argument("--gds", type=Path, default=Path("build/gds"))
    parser.add_argument("sticks", type=Path, nargs="*")
    arguments = parser.parse_args(argv)
    sticks = arguments.sticks or sorted(Path("cells").glob("*/*.stick"))

    try:
        checked = pairs(sticks)
        if not checked:
            raise PersonalityError("no stick with two personalities")
        failed = 0
        for stick, first, other in checked:
            found = differences(arguments.gds, first, other)
            for (layer, datatype), box in found:
                print(f"personality: {first} and {other} differ on {layer}/{datatype} within "
                      f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um")
            if not found:
                print(f"personality: {first} and {other} are equal but for lvtn")
            failed += bool(found)
    except PersonalityError as error:
        print(f"personality: {error}", file=sys.stderr)
        return 1
    print(f"personality: {len(checked) - failed} of {len(checked)} pairs equal but for lvtn")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
