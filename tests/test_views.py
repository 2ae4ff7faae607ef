import os
import subprocess
import tempfile
import time
import tomllib
import unittest
from pathlib import Path

import klayout.db as db

from pavise import configuration

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "views"
GDS = Path(os.environ.get("PAVISE_GDS", ROOT / "build" / "gds"))
PAVISE = Path(os.environ.get("PAVISE", ROOT / "build" / "generator" / "pavise"))

with (ROOT / "tech" / "template.toml").open("rb") as stream:
    TEMPLATE = tomllib.load(stream)

IMPLANTS = {"nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvtp": (78, 44)}
BOUNDARY = (235, 4)
ROW_PARTS = {cell for cell in configuration.cells() if not configuration.logic_pins(cell)}
PAIR = {cell for group in configuration.camouflaged() for cell in group}


# lvtn and hvtp cover only their gates, so they lie inside the band rather than fill it;
# the and personality may carry lvtn over low-Vth devices that are not camouflaged
def allowed(cell, band):
    if band == "lvtn":
        return {"inside"} if "_camo_or" in cell else {"none", "inside"}
    if cell in ROW_PARTS:
        # the tap draws its own nsdm and psdm over its taps
        return {"none"} if band == "hvtp" else {"none", "band", "other"}
    return {"inside", "none"} if band == "hvtp" else {"band"}


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def band_faults(gds, cell_name):
    try:
        layout = db.Layout()
        layout.read(str(gds))
    except RuntimeError as error:
        return [f"{gds} does not read: {error}"]
    cell = layout.cell(cell_name)
    if cell is None:
        return [f"{gds} has no cell {cell_name}"]
    boundary = shapes(layout, cell, BOUNDARY)
    if boundary.count() != 1 or not boundary.is_box():
        return [f"{cell_name} has no single boundary box on {BOUNDARY}"]
    edges = boundary.bbox()

    faults = []
    for band_name, band in TEMPLATE["bands"].items():
        clearance = round(band["edge_clearance"] / layout.dbu)
        band_box = db.Box(
            edges.left + clearance,
            edges.bottom + round(band["bottom"] / layout.dbu),
            edges.right - clearance,
            edges.bottom + round(band["top"] / layout.dbu),
        )
        drawn = shapes(layout, cell, IMPLANTS[band_name])
        if drawn.is_empty():
            state = "none"
        elif (drawn ^ db.Region(band_box)).is_empty():
            state = "band"
        elif (drawn - db.Region(band_box)).is_empty() and all(
            polygon.bbox().bottom == band_box.bottom and polygon.bbox().top == band_box.top
            for polygon in drawn.each()
        ):
            state = "inside"
        else:
            state = "other"
        if state not in allowed(cell_name, band_name):
            faults.append(f"{cell_name}: {band_name} is {state} ({drawn.bbox()}), band {band_box}")
    return faults


def write_gds(mag_folder, cell, out):
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    environment = dict(os.environ, CELL=cell, MAG_DIR=str(mag_folder), OUT=str(out))
    run = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(ROOT / "views" / "gds.tcl")],
        env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120,
    )
    return run.returncode, run.stderr


class LibraryHints(unittest.TestCase):
    stage = "views"

    def test_every_cell_carries_its_bands(self):
        cells = sorted(configuration.cells())
        self.assertTrue(PAIR <= set(cells), f"cells/ lacks {PAIR - set(cells)}")
        for cell in cells:
            with self.subTest(cell=cell):
                self.assertEqual(band_faults(GDS / f"{cell}.gds", cell), [])


def lvtn(gds, cell_name):
    layout = db.Layout()
    layout.read(str(gds))
    return shapes(layout, layout.cell(cell_name), IMPLANTS["lvtn"])


# the or personality carries all the lvtn of the and one, and more
def pair_faults(and_gds, and_cell, or_gds, or_cell):
    try:
        plain = lvtn(and_gds, and_cell)
        hinted = lvtn(or_gds, or_cell)
    except (RuntimeError, AttributeError) as error:
        return [f"{and_gds} or {or_gds} does not read: {error}"]
    faults = []
    if not (plain - hinted).is_empty():
        faults.append(f"{and_cell} has lvtn where {or_cell} has none")
    if (hinted - plain).is_empty():
        faults.append(f"{or_cell} adds no lvtn to {and_cell}")
    return faults


class PairHints(unittest.TestCase):
    stage = "views"

    def test_or_personality_adds_lvtn(self):
        for and_cell in sorted(cell for cell in PAIR if "_camo_and" in cell):
            or_cell = and_cell.replace("_camo_and", "_camo_or")
            with self.subTest(cell=and_cell):
                self.assertEqual(pair_faults(GDS / f"{and_cell}.gds", and_cell, GDS / f"{or_cell}.gds", or_cell), [])


class HintCases(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.work = Path(cls.folder.name)
        generated = subprocess.run(
            [str(PAVISE), "--template", str(ROOT / "tech" / "template.toml"), "--out", str(cls.work),
             str(CASES / "case_camo.stick")],
            capture_output=True, text=True, timeout=60,
        )
        if generated.returncode != 0:
            raise RuntimeError(f"pavise failed on case_camo.stick: {generated.stderr}")
        plain = (cls.work / "case_camo_and.mag").read_text()
        hinted = (cls.work / "case_camo_or.mag").read_text()
        lvtn_hint = next(line for line in hinted.splitlines() if line.startswith("string MASKHINTS_LVTN"))

        # faulty personalities: the or cell without its lvtn hint, the and cell with one
        variants = {
            "case_camo_and": plain,
            "case_camo_or": hinted,
            "case_camo_or_unhinted": hinted.replace(lvtn_hint + "\n", ""),
            "case_camo_and_hinted": plain.replace("<< end >>", lvtn_hint + "\n<< end >>"),
        }
        for name, text in variants.items():
            (cls.work / f"{name}.mag").write_text(text)
        cls.results = {name: write_gds(cls.work, name, cls.work / f"{name}.gds") for name in variants}

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def faults(self, name):
        code, errors = self.results[name]
        self.assertEqual(code, 0, errors)
        return band_faults(self.work / f"{name}.gds", name)

    def pair(self, and_name, or_name):
        for name in (and_name, or_name):
            self.assertEqual(self.results[name][0], 0, self.results[name][1])
        return pair_faults(self.work / f"{and_name}.gds", and_name, self.work / f"{or_name}.gds", or_name)

    def test_personalities_pass(self):
        self.assertEqual(self.faults("case_camo_and"), [])
        self.assertEqual(self.faults("case_camo_or"), [])
        self.assertEqual(self.pair("case_camo_and", "case_camo_or"), [])

    def test_second_reader_of_a_held_mag_writes_the_same_gds(self):
        held, release = self.work / "held", self.work / "release"
        rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
        environment = dict(os.environ, CELL="case_camo_and", MAG_DIR=str(self.work), HELD=str(held),
                           RELEASE=str(release))
        holder = subprocess.Popen(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(CASES / "hold.tcl")],
            env=environment, stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL,
        )
        try:
            for _ in range(1200):
                if held.exists() or holder.poll() is not None:
                    break
                time.sleep(0.05)
            self.assertTrue(held.exists(), "the holding magic did not load case_camo_and")
            code, errors = write_gds(self.work, "case_camo_and", self.work / "second.gds")
        finally:
            release.touch()
            holder.wait(timeout=60)
        self.assertEqual(code, 0, errors)
        self.assertEqual((self.work / "second.gds").read_bytes(), (self.work / "case_camo_and.gds").read_bytes())

    def test_or_without_lvtn_hint_fails(self):
        faults = self.faults("case_camo_or_unhinted")
        self.assertEqual(len(faults), 1)
        self.assertIn("lvtn is other", faults[0])

    def test_and_with_lvtn_hint_fails(self):
        faults = self.pair("case_camo_and_hinted", "case_camo_or")
        self.assertEqual(faults, ["case_camo_or adds no lvtn to case_camo_and_hinted"])

    def test_missing_or_unreadable_gds_fails(self):
        garbage = self.work / "garbage.gds"
        garbage.write_bytes(b"not a stream")
        self.assertIn("does not read", band_faults(self.work / "absent.gds", "absent")[0])
        self.assertIn("does not read", band_faults(garbage, "garbage")[0])

    def test_missing_mag_writes_nothing(self):
        out = self.work / "absent.gds"
        code, errors = write_gds(self.work, "absent", out)
        self.assertNotEqual(code, 0)
        self.assertIn("cannot read", errors)
        self.assertFalse(out.exists())


if __name__ == "__main__":
    unittest.main()
