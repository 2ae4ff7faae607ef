import contextlib
import io
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from characterise import constraints, simulate
from characterise import __main__ as characterise_main
from characterise.__main__ import main
from characterise import cells
from characterise.tables import characterise_table

ROOT = Path(__file__).resolve().parent.parent
CELLS, _ = cells.library_cells()
TT = {"name": "tt_025C_1v80", "process": "tt", "temp": 25, "vdd": 1.8}
INVERTER = dict(CELLS["pavise_inv_8"], name="pavise_inv_8")
SCHEMATIC = ROOT / "cells" / "pavise_inv_8" / "pavise_inv_8.cdl"


class Records(unittest.TestCase):
    def test_lines_become_fields(self):
        found = simulate.records("noise\npoint 1 2.5e-12\n", "deck.sp", "point", ("slew", "delay"))
        self.assertEqual(found, [{"slew": 1.0, "delay": 2.5e-12}])

    def test_short_or_garbled_line_fails(self):
        for text in ("point 1\n", "point 1 two\n"):
            with self.assertRaisesRegex(simulate.SimulationError, "deck.sp: unparsed line"):
                simulate.records(text, "deck.sp", "point", ("slew", "delay"))


class FailedRun(unittest.TestCase):
    def test_failed_deck_is_named(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = "broken\n.include /nonexistent/netlist.spice\n.end\n"
            with self.assertRaisesRegex(simulate.SimulationError, r"broken_deck\.sp"):
                simulate.run(deck, folder, "broken_deck")

    def test_garbled_netlist_stops_the_corner_and_writes_no_liberty(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            netlists = folder / "netlists"
            netlists.mkdir()
            (netlists / "pavise_inv_8.spice").write_text(".subckt pavise_inv_8 A VGND VNB VPB VPWR Y\n"
                                                        "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=garbled\n.ends\n")
            errors = io.StringIO()
            with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
                code = main(["--cells", "pavise_inv_8", "--corners", "tt_025C_1v80", "--netlists", str(netlists),
                             "--out", str(folder / "lib"), "--verilog", str(folder / "verilog"),
                             "--work", str(folder / "work"), "--jobs", "4"])
            self.assertEqual(code, 1)
            self.assertRegex(errors.getvalue(), r"\.sp: ")
            self.assertIn("no Liberty written", errors.getvalue())
            self.assertFalse((folder / "lib").exists())
            self.assertFalse((folder / "verilog").exists())


class LibraryCells(unittest.TestCase):
    """Cells come from signoff's list, pins from the CDL, and a recipe-less logic cell needs a pending row."""

    CONFIGURATION = """[library]
cells = [{names}]
schematic = "{folder}/{{cell}}.cdl"
"""

    def library(self, folder, schematics, names=None, pending=""):
        folder = Path(folder)
        for name, text in schematics.items():
            (folder / f"{name}.cdl").write_text(text)
        names = list(schematics) if names is None else names
        configuration = folder / "pavise.toml"
        configuration.write_text(self.CONFIGURATION.format(names=", ".join(f'"{name}"' for name in names),
                                                           folder=folder))
        (folder / "pending").write_text(pending)
        with mock.patch.dict(cells.RECIPES, {"pavise_inv_8": cells.RECIPES["pavise_inv_8"]}, clear=True):
            return cells.library_cells(configuration, folder / "pending")

    INVERTER_CDL = SCHEMATIC.read_text()
    TAP = ".subckt pavise_tap_1 VGND VPWR\n*.PININFO VGND:I VPWR:I\n.ends\n"
    NAND = ".subckt pavise_nand2_1 A B VGND VNB VPB VPWR Y\n*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O\n.ends\n"

    def test_pins_come_from_the_cdl_and_row_parts_are_skipped(self):
        with tempfile.TemporaryDirectory() as folder:
            found, left_out = self.library(folder, {"pavise_inv_8": self.INVERTER_CDL, "pavise_tap_1": self.TAP})
        self.assertEqual(list(found), ["pavise_inv_8"])
        self.assertEqual(found["pavise_inv_8"]["ports"], ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])
        self.assertEqual(found["pavise_inv_8"]["inputs"], ["A"])
        self.assertEqual(found["pavise_inv_8"]["outputs"], {"Y": "(!A)"})
        self.assertEqual(left_out, [])

    def test_logic_cell_without_recipe_or_pending_row_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(cells.CellError, "pavise_nand2_1 has neither a recipe"):
                self.library(folder, {"pavise_inv_8": self.INVERTER_CDL, "pavise_nand2_1": self.NAND},
                             pending="pavise:liberty:pavise_nor*   not drawn\n")

    def test_logic_cell_with_a_pending_row_is_left_out_with_its_reason(self):
        with tempfile.TemporaryDirectory() as folder:
            found, left_out = self.library(folder, {"pavise_inv_8": self.INVERTER_CDL, "pavise_nand2_1": self.NAND},
                                           pending="pavise:liberty:pavise_nand*   not characterised yet\n")
        self.assertEqual(list(found), ["pavise_inv_8"])
        self.assertEqual(left_out, [("pavise_nand2_1", "not characterised yet")])

    def test_recipe_outputs_against_the_cdl(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(cells.CellError, "the CDL's outputs are Z"):
                self.library(folder, {"pavise_inv_8": self.INVERTER_CDL.replace(" Y", " Z")})

    def test_recipe_of_a_cell_outside_the_library_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(cells.CellError, "not in the library: pavise_inv_8"):
                self.library(folder, {"pavise_tap_1": self.TAP})

    def test_missing_or_garbled_schematic_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(cells.CellError, "cannot read the schematic of pavise_inv_8"):
                self.library(folder, {}, names=["pavise_inv_8"])
            with self.assertRaisesRegex(cells.CellError, "unparsed pin"):
                self.library(folder, {"pavise_inv_8": self.INVERTER_CDL.replace("Y:O", "Y=O")})
            with self.assertRaisesRegex(cells.CellError, "PININFO names"):
                self.library(folder, {"pavise_inv_8": self.INVERTER_CDL.replace(" VPWR:I", "")})


class NetlistPorts(unittest.TestCase):
    def test_ports_out_of_the_cdl_order_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "pavise_inv_8.spice"
            path.write_text(".subckt pavise_inv_8 A VGND VNB VPB VPWR Y\n.ends\n")
            characterise_main.netlist_ports(path, "pavise_inv_8", INVERTER["ports"])
            path.write_text(".subckt pavise_inv_8 Y A VGND VNB VPB VPWR\n.ends\n")
            with self.assertRaisesRegex(simulate.SimulationError, "against the CDL's A VGND"):
                characterise_main.netlist_ports(path, "pavise_inv_8", INVERTER["ports"])
            with self.assertRaisesRegex(simulate.SimulationError, "no extracted netlist"):
                characterise_main.netlist_ports(Path(folder) / "absent.spice", "pavise_inv_8", INVERTER["ports"])


class PulseWidth(unittest.TestCase):
    """The wider of the two stored levels is the figure, in either order."""

    def widths(self, first, second):
        outputs = iter([f"pulse 0.01 {first}\npulse 0.15 0.2\npulse 1.5 0.3\n",
                        f"pulse 0.01 {second}\npulse 0.15 0.1\npulse 1.5 0.4\n"])
        latch = dict(CELLS["pavise_latch_high_1"], name="pavise_latch_high_1")
        with mock.patch.object(constraints, "run", side_effect=lambda *arguments: next(outputs)):
            return constraints.characterise_pulse(latch, TT, SCHEMATIC, [0.01, 0.15, 1.5], "/tmp", "/opt/pdk")

    def test_wider_in_both_orders(self):
        self.assertEqual(self.widths(0.10, 0.12), {0.01: 0.12, 0.15: 0.2, 1.5: 0.4})
        self.assertEqual(self.widths(0.12, 0.10), {0.01: 0.12, 0.15: 0.2, 1.5: 0.4})

    def test_missing_width_fails(self):
        outputs = iter(["pulse 0.01 0.1\n", "pulse 0.01 0.1\n"])
        latch = dict(CELLS["pavise_latch_high_1"], name="pavise_latch_high_1")
        with mock.patch.object(constraints, "run", side_effect=lambda *arguments: next(outputs)):
            with self.assertRaisesRegex(simulate.SimulationError, "1 of 3 pulse widths"):
                constraints.characterise_pulse(latch, TT, SCHEMATIC, [0.01, 0.15, 1.5], "/tmp", "/opt/pdk")


class Energy(unittest.TestCase):
    """Rise plus fall energy of the inverter against one whole cycle in a second deck."""

    SLEW_NS = 0.15
    LOAD_PF = 0.02

    def cycle_energy(self, folder):
        # a rises at 2 ns and falls at 12 ns; supply energy over the cycle less leakage and the load's C V^2
        ramp = self.SLEW_NS / simulate.RAMP
        deck = "\n".join([
            simulate.header(TT, "/opt/pdk", "inverter cycle"),
            f".include {SCHEMATIC}",
            "vpwr VPWR 0 {vdd}", "vgnd VGND 0 0",
            f"va A 0 pwl(0 0 2n 0 {2 + ramp}n 1.8 12n 1.8 {12 + ramp}n 0)",
            "xdut A VGND VGND VPWR VPWR Y pavise_inv_8",
            f"cload Y 0 {self.LOAD_PF}p",
            ".control", "set num_threads=1",
            "tran 1p 40n 0 20p",
            "meas tran charge integ i(vpwr) from=1.9n to=40n",
            "meas tran leak avg i(vpwr) from=35n to=39n",
            f"let energy = -1.8*(charge - leak*38.1e-9) - {self.LOAD_PF}e-12*1.8*1.8",
            'echo "cycle $&energy"',
            ".endc", ".end", ""])
        output = simulate.run(deck, folder, "cycle")
        return simulate.records(output, Path(folder) / "cycle.sp", "cycle", ("energy",))[0]["energy"]

    def test_rise_plus_fall_equals_a_whole_cycle(self):
        with tempfile.TemporaryDirectory() as folder:
            total = 0.0
            for index, arc in enumerate(INVERTER["arcs"]):
                table = characterise_table(INVERTER, arc, TT, SCHEMATIC, [self.SLEW_NS], [self.LOAD_PF],
                                           Path(folder) / f"arc{index}", "/opt/pdk")
                total += table[(self.SLEW_NS, self.LOAD_PF)]["energy"]
            cycle = self.cycle_energy(folder)
        self.assertGreater(cycle, 0)
        self.assertAlmostEqual(total, cycle, delta=0.05 * cycle)


if __name__ == "__main__":
    unittest.main()
