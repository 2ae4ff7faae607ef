import os
import re
import subprocess
import sys
import tempfile
import tomllib
import unittest
from decimal import Decimal
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "tracks"
TRACKS = ROOT / "tech" / "pavise_tracks.tcl"
TEMPLATE_FILE = ROOT / "tech" / "template.toml"

with TEMPLATE_FILE.open("rb") as stream:
    TEMPLATE = tomllib.load(stream)

DIE_AREA = "0 0 64.4 40.8"
CORE_AREA = "4.6 5.1 59.8 35.7"
ORIENTATIONS = {"R0": ("R0", "MY"), "MX": ("MX", "R180")}


def generate(output, *arguments):
    return subprocess.run([sys.executable, str(ROOT / "views" / "tracks.py"), str(output), *arguments],
                          cwd=ROOT, capture_output=True, text=True)


def track_lines(text):
    tracks = {}
    for line in text.splitlines():
        if line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 10 or fields[0] != "make_tracks":
            raise ValueError(f"unparsed line: {line}")
        options = dict(zip(fields[2::2], (Decimal(value) for value in fields[3::2])))
        tracks[fields[1]] = {
            "x": (options["-x_pitch"], options["-x_offset"]),
            "y": (options["-y_pitch"], options["-y_offset"]),
        }
    return tracks


def template_tracks():
    site, row = TEMPLATE["site"], TEMPLATE["row"]
    return {
        "site": (Decimal(str(site["width"])), Decimal(str(site["track_offset"]))),
        "row": (Decimal(str(row["track_pitch"])), Decimal(str(row["track_offset"]))),
    }


class TrackFile(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.output = Path(self.folder.name) / "tracks.tcl"

    def tearDown(self):
        self.folder.cleanup()

    def template_with(self, old, new):
        text = TEMPLATE_FILE.read_text()
        self.assertEqual(text.count(old), 1, old)
        path = Path(self.folder.name) / "template.toml"
        path.write_text(text.replace(old, new))
        return path

    def refused(self, *arguments):
        result = generate(self.output, *arguments)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertFalse(self.output.exists())
        return result.stderr

    def test_template_fixes_the_pin_layers(self):
        result = generate(self.output)
        self.assertEqual(result.returncode, 0, result.stderr)
        tracks = track_lines(self.output.read_text())
        template = template_tracks()
        self.assertEqual(tracks["li1"]["x"], template["site"])
        self.assertEqual(tracks["li1"]["y"], template["row"])
        self.assertEqual(tracks["met1"]["y"], template["row"])
        self.assertEqual(tracks["met2"]["x"], template["site"])
        self.assertEqual(list(tracks), ["li1", "met1", "met2", "met3", "met4", "met5"])

    def test_site_offset_off_the_kit_tracks_fails(self):
        template = self.template_with("track_offset = 0.23\n", "track_offset = 0.235\n")
        self.assertIn("li1 x tracks", self.refused("--template", str(template)))

    def test_row_pitch_off_the_kit_tracks_fails(self):
        template = self.template_with("track_pitch = 0.34\n", "track_pitch = 0.345\n")
        self.assertIn("li1 y tracks", self.refused("--template", str(template)))

    def test_missing_technology_lef_fails(self):
        missing = Path(self.folder.name) / "missing.tlef"
        self.assertIn("cannot read", self.refused("--technology-lef", str(missing)))

    def test_layer_without_pitch_fails(self):
        stderr = self.refused("--technology-lef", str(CASES / "no_pitch.tlef"))
        self.assertIn("met2 has no PITCH", stderr)

    def test_pin_layer_missing_fails(self):
        stderr = self.refused("--technology-lef", str(CASES / "no_met2.tlef"))
        self.assertIn("no routing layer met2", stderr)

    def test_template_width_that_is_no_number_fails(self):
        template = self.template_with("width = 0.46\n", 'width = "wide"\n')
        stderr = self.refused("--template", str(template))
        self.assertNotIn("Traceback", stderr)

    def test_garbled_template_fails(self):
        template = self.template_with("[site]\n", "[site\n")
        self.refused("--template", str(template))


def floorplan(tap_distance):
    environment = dict(os.environ, DIE_AREA=DIE_AREA, CORE_AREA=CORE_AREA, TRACKS=str(TRACKS),
                       TAP_DISTANCE=str(tap_distance))
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    result = subprocess.run(["openroad", "-exit", "-no_init", "tests/tracks.tcl"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"openroad exited {result.returncode}: {result.stdout[-2000:]}{result.stderr}")

    plan = {"rows": [], "tracks": {}, "taps": []}
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["dbu"]:
            plan["dbu"] = int(fields[1])
        elif fields[:1] == ["row"]:
            name, x, y, orient, sites, spacing = fields[1:]
            plan["rows"].append((name, int(x), int(y), orient, int(sites), int(spacing)))
        elif fields[:1] == ["tracks"]:
            if fields[2] == "none":
                raise RuntimeError(f"no tracks on {fields[1]}")
            plan["tracks"].setdefault(fields[1], {})[fields[2]] = [int(value) for value in fields[3:]]
        elif fields[:1] == ["tap"]:
            plan["taps"].append(tuple(int(value) for value in fields[1:]))
    if "dbu" not in plan or not plan["rows"] or not plan["tracks"]:
        raise RuntimeError(f"openroad printed no floorplan: {result.stdout[-2000:]}")
    return plan


def lef_cell(path, dbu):
    text = path.read_text()
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
    width, height = (round(float(value) * dbu) for value in size.groups())
    pins = {}
    for match in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        name, body = match.groups()
        if re.search(r"USE\s+(POWER|GROUND)\s*;", body):
            continue
        layer, rects = None, []
        for line in body.splitlines():
            fields = line.split()
            if fields[:1] == ["LAYER"]:
                layer = fields[1]
            elif fields[:1] == ["RECT"] and layer == "li1":
                rects.append(tuple(round(float(value) * dbu) for value in fields[1:5]))
        pins[name] = rects
    return width, height, pins


def placed(rect, x, y, orient, width, height):
    left, bottom, right, top = rect
    if orient in ("MY", "R180"):
        left, right = width - right, width - left
    if orient in ("MX", "R180"):
        bottom, top = height - top, height - bottom
    return (x + left, y + bottom, x + right, y + top)


def landing(rect, xs, ys, half):
    left, bottom, right, top = rect
    return any(left + half <= x <= right - half for x in xs) and \
        any(bottom + half <= y <= top - half for y in ys)


def pin_faults(plan, cells, shift=(0, 0)):
    """Logic pins with no li1 landing on an li1 track crossing, placed on the first two rows."""
    half = round(TEMPLATE["rules"]["li_width"]["value"] * plan["dbu"] / 2)
    xs, ys = plan["tracks"]["li1"]["x"], plan["tracks"]["li1"]["y"]
    faults, checked = [], 0
    for name, x, y, row_orient, _, site in plan["rows"][:2]:
        for orient in ORIENTATIONS[row_orient]:
            for cell, (width, height, pins) in cells.items():
                for sites in (0, 1):
                    origin_x, origin_y = x + sites * site + shift[0], y + shift[1]
                    for pin, rects in pins.items():
                        checked += 1
                        if not any(landing(placed(rect, origin_x, origin_y, orient, width, height), xs, ys, half)
                                   for rect in rects):
                            faults.append(f"{cell} {pin} in {name} {orient} at site {sites}")
    return faults, checked


def gaps(plan, row):
    """Free sites between neighbouring taps of one row."""
    _, _, y, _, _, site = row
    taps = sorted((x, width) for x, tap_y, width in plan["taps"] if tap_y == y)
    return [(after - (before + width)) // site for (before, width), (after, _) in zip(taps, taps[1:])]


class BlockRows(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.plan = floorplan(14.72)
        cls.platform_plan = floorplan(14)
        dbu = cls.plan["dbu"]
        cls.cells = {path.stem: lef_cell(path, dbu) for path in sorted((ROOT / "lef").glob("pavise_*.lef"))
                     if path.stem != "pavise_site"}

    def test_openroad_makes_the_published_tracks(self):
        published = track_lines(TRACKS.read_text())
        dbu = self.plan["dbu"]
        self.assertEqual(set(self.plan["tracks"]), set(published))
        for layer, axes in published.items():
            for axis, (pitch, offset) in axes.items():
                coordinates = self.plan["tracks"][layer][axis]
                self.assertEqual(coordinates[0], round(offset * dbu), f"{layer} {axis}")
                steps = {after - before for before, after in zip(coordinates, coordinates[1:])}
                self.assertEqual(steps, {round(pitch * dbu)}, f"{layer} {axis}")

    def test_logic_pins_land_on_tracks_in_every_flip(self):
        faults, checked = pin_faults(self.plan, self.cells)
        self.assertEqual(faults, [])
        self.assertGreater(checked, 0)

    def test_one_grid_step_off_a_crossing_is_caught(self):
        square = {"square_pin": lef_cell(CASES / "square_pin.lef", self.plan["dbu"])}
        self.assertEqual(pin_faults(self.plan, square)[0], [])
        step = round(TEMPLATE["grid"] * self.plan["dbu"])
        for shift in ((step, 0), (-step, 0), (0, step), (0, -step)):
            faults, checked = pin_faults(self.plan, square, shift)
            self.assertEqual(len(faults), checked, shift)

    # listed miss: the 61-site camouflaged pair fits no gap between taps of the first and last rows
    # (plan:width rows of signoff/pending)
    @unittest.expectedFailure
    def test_taps_leave_room_for_the_widest_cell(self):
        widest = max(width for width, _, _ in self.cells.values())
        for row in (self.plan["rows"][0], self.plan["rows"][-1]):
            room = gaps(self.plan, row)
            self.assertTrue(room, row[0])
            self.assertGreaterEqual(min(room) * row[5], widest, row[0])

    # the README's section on blocks states these gaps
    def test_tap_gaps_at_both_distances(self):
        for plan, edge_gap, inner_gap in ((self.platform_plan, 29, 59), (self.plan, 31, 63)):
            rows = plan["rows"]
            for row in (rows[0], rows[-1]):
                self.assertEqual(set(gaps(plan, row)), {edge_gap}, row[0])
            inner = [gap for row in rows[1:-1] for gap in gaps(plan, row)]
            self.assertTrue(inner)
            self.assertEqual(set(inner), {inner_gap})

if __name__ == "__main__":
    unittest.main()
