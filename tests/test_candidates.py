import re
import shutil
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from checks import window
from pavise import kit
from study.window import candidates, strobed

ROOT = Path(__file__).resolve().parent.parent

FIGURES = "and2_margin_mv = {and_mv}\nor2_margin_mv = {or_mv}\ncamo2_delay_ns = 1.5\nand2_offset_mv = -3\nor2_offset_mv = 4\n"


def write_run(out, point, text):
    folder = out / "spec" / "window" / point
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Doing analysis at TEMP = 27\n" + text)


class ReadRuns(unittest.TestCase):
    def test_point_and_figures(self):
        with tempfile.TemporaryDirectory() as name:
            out = Path(name)
            write_run(out, "fs_025C_1v80_evaluate_ns_500_sense_ns_10_temp_-40_vdd_1.6", FIGURES.format(and_mv=12.5, or_mv=-7))
            [(corner, where, values)] = candidates.read_runs(out)
        self.assertEqual(corner, "fs_025C_1v80")
        self.assertEqual(where, {"temp": "-40", "vdd": "1.6"})
        self.assertEqual(values["and2_margin_mv"], 12.5)
        self.assertEqual(values["or2_margin_mv"], -7)

    def test_missing_figure_names_the_log(self):
        with tempfile.TemporaryDirectory() as name:
            out = Path(name)
            write_run(out, "sf_025C_1v80_evaluate_ns_500_sense_ns_10_temp_27_vdd_1.8",
                      FIGURES.format(and_mv=1, or_mv=2).replace("or2_offset_mv = 4\n", ""))
            with self.assertRaisesRegex(SystemExit, r"run\.log: no or2_offset_mv"):
                candidates.read_runs(out)

    def test_no_run_fails(self):
        with tempfile.TemporaryDirectory() as name:
            with self.assertRaisesRegex(SystemExit, "no runs"):
                candidates.read_runs(Path(name))


class MismatchTable(unittest.TestCase):
    def rows(self, margins):
        return [("tt_025C_1v80", {"sample": str(index)}, {"and2_margin_mv": value, "or2_margin_mv": -value})
                for index, value in enumerate(margins, 1)]

    def test_least_and_three_deviations_in_either_order(self):
        margins = [10.0] * 28 + [40.0, -20.0]
        for order in (margins, list(reversed(margins))):
            table = candidates.mismatch_table(self.rows(order)).splitlines()
            # mean 10; deviations +30 and -30, so sqrt(1800 / 29) = 7.878
            self.assertEqual(table[2], "| and2_margin_mv | 10.0 | 7.9 | -20.0 | -13.6 |")
            self.assertEqual(table[3], "| or2_margin_mv | -10.0 | 7.9 | -40.0 | -33.6 |")

    def test_missing_sample_fails(self):
        with self.assertRaisesRegex(SystemExit, "expected 30 mismatch samples, got 29"):
            candidates.mismatch_table(self.rows([1.0] * 29))


class Netlists(unittest.TestCase):
    def test_chosen_is_the_cells_netlist(self):
        for cell, camo in (("pavise_camo_and2_1", candidates.NFET), ("pavise_camo_or2_1", candidates.LVT)):
            built = candidates.netlist(cell, camo, **candidates.CANDIDATES["chosen"])
            drawn = (ROOT / "cells" / cell / f"{cell}.cdl").read_text()
            devices = lambda text: sorted(line for line in text.splitlines() if line.startswith("X"))
            self.assertEqual(devices(built), devices(drawn), cell)


STROBED = ("strobed", "strobed_long_tails")
PERSONALITIES = (("pavise_camo_and2_1", candidates.NFET), ("pavise_camo_or2_1", candidates.LVT))
PASS_DEVICES = {"pass_a1", "pass_a2", "pass_b1", "pass_b2"}
DEVICE = re.compile(r"X(\w+) (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+)")


def build(candidate, cell, camo):
    settings = dict(candidates.CANDIDATES[candidate])
    settings.pop("dynamic_nodes")
    return settings.pop("builder")(cell, camo, **settings)


def devices(text):
    """Name to (nets, model, width, length) of each device line; any other line but the frame fails."""
    found = {}
    for line in text.splitlines():
        if not line or line.startswith("*") or line.startswith(".subckt ") or line == ".ends":
            continue
        matched = DEVICE.fullmatch(line)
        if not matched:
            raise ValueError(f"unparsed device line: {line}")
        name, *nets, model, width, length = matched.groups()
        if name in found:
            raise ValueError(f"device {name} twice")
        found[name] = (tuple(nets), model, float(width), float(length))
    return found


def undersized_lvt(found):
    return sorted(name for name, (_, model, width, length) in found.items()
                  if model == candidates.LVT and (width < 0.42 or length < 0.15))


def kit_models():
    names = set()
    for path in re.findall(r"^\.include (\S+)$", kit.models("tt"), flags=re.M):
        names.update(re.findall(r"^\.subckt\s+(\S+)", Path(path).read_text(), flags=re.M | re.I))
    return names


class StrobedNetlists(unittest.TestCase):
    def test_personalities_differ_in_the_pass_devices_alone(self):
        for candidate in STROBED:
            (and_cell, and_camo), (or_cell, or_camo) = PERSONALITIES
            and_text, or_text = build(candidate, and_cell, and_camo), build(candidate, or_cell, or_camo)
            and_devices, or_devices = devices(and_text), devices(or_text)
            self.assertEqual(set(and_devices), set(or_devices), candidate)
            differ = {name for name in and_devices if and_devices[name] != or_devices[name]}
            self.assertEqual(differ, PASS_DEVICES, candidate)
            for name in PASS_DEVICES:
                nets, model, width, length = and_devices[name]
                self.assertEqual(model, candidates.NFET)
                self.assertEqual(or_devices[name], (nets, candidates.LVT, width, length))
            frame = lambda text, cell: [line for line in text.replace(cell, "CELL").splitlines()
                                        if not line.startswith("X")]
            self.assertEqual(frame(and_text, and_cell), frame(or_text, or_cell), candidate)

    def test_lvt_devices_within_the_kit_minimum(self):
        for candidate in STROBED:
            for cell, camo in PERSONALITIES:
                found = devices(build(candidate, cell, camo))
                self.assertEqual(undersized_lvt(found), [], f"{candidate} {cell}")
                self.assertTrue(any(model == candidates.LVT for _, model, _, _ in found.values()))

    def test_lvt_minimum_at_and_just_past_each_limit(self):
        lines = [f"Xat d g s b {candidates.LVT} w=0.42 l=0.15", f"Xnarrow d g s b {candidates.LVT} w=0.41 l=0.15",
                 f"Xshort d g s b {candidates.LVT} w=0.42 l=0.14", f"Xstandard d g s b {candidates.NFET} w=0.3 l=0.1"]
        self.assertEqual(undersized_lvt(devices("\n".join(lines))), ["narrow", "short"])

    def test_every_device_has_a_size_and_a_kit_model(self):
        known = kit_models()
        self.assertIn(candidates.LVT, known)
        for candidate in STROBED:
            for cell, camo in PERSONALITIES:
                found = devices(build(candidate, cell, camo))
                self.assertGreater(len(found), 50)
                for name, (_, model, width, length) in found.items():
                    self.assertIn(model, known, f"{candidate} {cell} {name}")
                    self.assertGreater(width, 0)
                    self.assertGreater(length, 0)

    def test_long_tails_change_the_tails_alone(self):
        cell, camo = PERSONALITIES[0]
        chosen, long = devices(build("strobed", cell, camo)), devices(build("strobed_long_tails", cell, camo))
        self.assertEqual({name for name in chosen if chosen[name] != long[name]}, {"tail_and", "tail_or"})
        self.assertEqual(long["tail_and"][2:], (0.84, 0.5))

    def test_garbled_device_lines_fail(self):
        for line in ("Xbad d g s b model w=1", "Xbad d g s b model w=wide l=0.15", "Rbad a b 1k"):
            with self.assertRaises(ValueError, msg=line):
                devices(line)


NODE_LIST = "set dynamic_nodes = ( d )"


class StrobedWorkspace(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.root = Path(folder.name)
        for part in ("signoff", "benches", "cells", "lef"):
            shutil.copytree(ROOT / part, self.root / part)
        patch = mock.patch.object(candidates, "ROOT", self.root)
        patch.start()
        self.addCleanup(patch.stop)
        self.bench = (self.root / "benches" / "keeper.sp").read_text()
        self.assertEqual(self.bench.count(NODE_LIST), 1)

    def test_node_list_names_the_sense_and_both_nodes(self):
        folder = candidates.workspace("strobed", run="keeper")
        self.assertEqual(folder, self.root / "build" / "candidates" / "strobed" / "keeper")
        self.assertEqual((folder / "benches" / "keeper.sp").read_text(),
                         self.bench.replace(NODE_LIST, "set dynamic_nodes = ( d_sense d_both )"))
        for cell, camo in PERSONALITIES:
            self.assertEqual((folder / "cells" / cell / f"{cell}.cdl").read_text(), strobed.netlist(cell, camo))

    def test_candidate_without_nodes_keeps_the_bench(self):
        folder = candidates.workspace("chosen", run="keeper")
        self.assertEqual((folder / "benches" / "keeper.sp").read_text(), self.bench)

    def test_bench_without_one_node_list_fails(self):
        for changed in (self.bench.replace(NODE_LIST, "set dynamic_nodes = ( d x )"),
                        self.bench.replace(NODE_LIST, NODE_LIST + "\n" + NODE_LIST)):
            (self.root / "benches" / "keeper.sp").write_text(changed)
            with self.assertRaisesRegex(SystemExit, r"keeper\.sp: no single line"):
                candidates.workspace("strobed", run="keeper")


def farads(value):
    number, scale = re.fullmatch(r"([-+0-9.eE]+)([fp]?)", value).groups()
    return float(number) * {"": 1, "p": 1e-12, "f": 1e-15}[scale]


class WiringNetlists(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        folder = tempfile.TemporaryDirectory()
        cls.addClassCleanup(folder.cleanup)
        cls.folder = Path(folder.name)
        candidates.write_netlists("strobed", cls.folder)

    def test_one_capacitor_on_each_node_before_the_end(self):
        for cell, camo in PERSONALITIES:
            lines = (self.folder / f"{cell}.spice").read_text().splitlines()
            self.assertEqual(lines.count(".ends"), 1)
            self.assertEqual(lines[-1], ".ends")
            capacitors = [line.split() for line in lines if line.upper().startswith("C")]
            self.assertEqual(len(capacitors), 3, cell)
            for node in ("X", "R_AND", "R_OR"):
                [(_, first, second, value)] = [fields for fields in capacitors if node in fields[1:3]]
                self.assertEqual({first, second}, {node, "VGND"})
                self.assertAlmostEqual(farads(value) * 1e15, 10, places=9)
            self.assertTrue(all(line[0] == "C" for line in lines[-4:-1]))
            self.assertEqual("\n".join(lines[:-4] + [".ends", ""]), strobed.netlist(cell, camo))

    def test_window_check_reads_the_same_wiring(self):
        cells = [cell for cell, _ in PERSONALITIES]
        found = window.capacitances(self.folder, cells)
        for cell in cells:
            for node in ("X", "R_AND", "R_OR"):
                self.assertAlmostEqual(found[cell][node], 10, places=9, msg=f"{cell} {node}")


if __name__ == "__main__":
    unittest.main()
