import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "views"

# the kit's technology lef: an li1-to-met1 via's met1 pad and the met1 spacing
PAD_HALF_WIDTH = 0.145
PAD_HALF_HEIGHT = 0.115
MET1_SPACING = 0.14
SITE_OFFSET = 0.23
SITE_WIDTH = 0.46
TRACK_OFFSET = 0.17
TRACK_PITCH = 0.34


def rewrite(case):
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / "out.lef"
        environment = dict(os.environ, LEF_IN=str(CASES / "lef" / case), LEF_OUT=str(out))
        run = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", "/dev/null", str(CASES / "pins.tcl")],
            env=environment, capture_output=True, text=True, timeout=60, stdin=subprocess.DEVNULL,
        )
        return run.returncode, out.read_text() if out.exists() else "", run.stderr


def sections(text):
    """Rectangles by section (pin name or OBS) and layer, and the use of each pin."""
    rects = {}
    uses = {}
    section = layer = None
    for line in text.splitlines():
        line = line.strip()
        if match := re.fullmatch(r"PIN (\S+)", line):
            section = match.group(1)
        elif line == "OBS":
            section = "OBS"
        elif match := re.fullmatch(r"USE (\S+) ;", line):
            uses[section] = match.group(1)
        elif match := re.fullmatch(r"LAYER (\S+) ;", line):
            layer = match.group(1)
        elif line.startswith("RECT"):
            values = tuple(float(value) for value in line.split()[1:5])
            rects.setdefault(section, {}).setdefault(layer, []).append(values)
    return rects, uses


def apart(a, b, spacing):
    return a[0] >= b[2] + spacing or b[0] >= a[2] + spacing or a[1] >= b[3] + spacing or b[1] >= a[3] + spacing


def landings(text):
    """Per signal pin, the track points on its li1 where a via's met1 pad clears every met1 shape."""
    rects, uses = sections(text)
    metal = [rect for layers in rects.values() for rect in layers.get("met1", [])]
    found = {}
    for pin, use in uses.items():
        if use != "SIGNAL":
            continue
        points = []
        for x1, y1, x2, y2 in rects[pin].get("li1", []):
            for column in range(round((x1 - SITE_OFFSET) / SITE_WIDTH) - 1, round((x2 - SITE_OFFSET) / SITE_WIDTH) + 2):
                for row in range(round((y1 - TRACK_OFFSET) / TRACK_PITCH) - 1, round((y2 - TRACK_OFFSET) / TRACK_PITCH) + 2):
                    x = SITE_OFFSET + SITE_WIDTH * column
                    y = TRACK_OFFSET + TRACK_PITCH * row
                    if not (x1 <= x - 0.085 + 1e-6 and x + 0.085 <= x2 + 1e-6 and y1 <= y - 0.085 + 1e-6
                            and y + 0.085 <= y2 + 1e-6):
                        continue
                    pad = (x - PAD_HALF_WIDTH, y - PAD_HALF_HEIGHT, x + PAD_HALF_WIDTH, y + PAD_HALF_HEIGHT)
                    if all(apart(pad, shape, MET1_SPACING - 1e-6) for shape in metal):
                        points.append((round(x, 3), round(y, 3)))
        found[pin] = points
    return found


class SignalMetal(unittest.TestCase):
    def test_signal_met1_moves_to_obstruction(self):
        code, text, errors = rewrite("pin.lef")
        self.assertEqual(code, 0, errors)
        rects, _ = sections(text)
        self.assertNotIn("met1", rects["A"])
        self.assertEqual(rects["A"]["li1"], [(0.145, 1.785, 0.315, 1.955)])
        self.assertEqual(rects["OBS"]["met1"], [(0.13, 1.7, 1.0, 1.84), (0.86, 1.7, 1.0, 3.0)])
        self.assertEqual(rects["OBS"]["li1"], [(0.605, 0.425, 0.775, 1.275)])

    def test_power_pin_keeps_met1(self):
        code, text, errors = rewrite("pin.lef")
        self.assertEqual(code, 0, errors)
        self.assertEqual(sections(text)[0]["VGND"]["met1"], [(0.0, -0.24, 1.38, 0.24)])

    def test_cell_without_obstruction_gets_one(self):
        code, text, errors = rewrite("unobstructed.lef")
        self.assertEqual(code, 0, errors)
        rects, _ = sections(text)
        self.assertEqual(rects["OBS"], {"met1": [(0.13, 1.7, 1.0, 1.84), (0.86, 1.7, 1.0, 3.0)]})
        self.assertRegex(text, r"\n  OBS\n      LAYER met1 ;\n(        RECT .*\n){2}  END\nEND sample\n")

    def test_broken_lef_fails_and_writes_nothing(self):
        cases = {
            "metal_only.lef": "signal pin A has no li1 shape",
            "polygon.lef": "unexpected line in pin A: POLYGON",
            "truncated.lef": "pin A has no end",
            "empty.lef": "no end of a macro",
        }
        for case, message in cases.items():
            with self.subTest(case=case):
                code, text, errors = rewrite(case)
                self.assertEqual((code, text), (1, ""))
                self.assertIn(message, errors)


class Landing(unittest.TestCase):
    def test_pad_just_clear_of_met1_lands(self):
        text = (CASES / "lef" / "pin.lef").read_text().replace("0.130 1.700 1.000 1.840", "0.130 2.125 1.000 2.265")
        self.assertEqual(landings(text)["A"], [(0.23, 1.87)])

    def test_pad_just_inside_met1_spacing_does_not_land(self):
        text = (CASES / "lef" / "pin.lef").read_text().replace("0.130 1.700 1.000 1.840", "0.130 2.120 1.000 2.260")
        self.assertEqual(landings(text)["A"], [])

    def test_every_committed_signal_pin_has_a_landing(self):
        for path in sorted((ROOT / "lef").glob("pavise_*.lef")):
            for pin, points in landings(path.read_text()).items():
                with self.subTest(cell=path.stem, pin=pin):
                    self.assertTrue(points, f"{path.stem} {pin}: no via landing on its li1")


if __name__ == "__main__":
    unittest.main()
