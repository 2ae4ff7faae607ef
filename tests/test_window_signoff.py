import csv
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUES = ROOT / "build" / "signoff" / "pavise" / "spec" / "values.csv"
WHERE = "sf_025C_1v80 evaluate_ns=500 sense_ns=10 temp=27 vdd=1.8"
ROWS = {"window_and2": ("and2_margin_mv", 2.0), "window_or2": ("or2_margin_mv", 2.0),
        "stage_delay2": ("camo2_delay_ns", 0.1)}


def signoff_figures():
    with VALUES.open() as stream:
        return {row["row"]: float(row["value"]) for row in csv.DictReader(stream) if row["where"] == WHERE}


class WindowAgainstSignoff(unittest.TestCase):
    """sf, 27 C, 1.80 V from make window's own runs against signoff's spec figure there."""

    stage = "signoff"

    def test_one_point_agrees_with_signoff(self):
        expected = signoff_figures()
        self.assertEqual(set(expected), set(ROWS), f"{VALUES} lacks a row at {WHERE}")

        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, "-m", "checks.window", "--processes", "sf", "--temperatures", "27",
                                     "--supplies", "1.8", "--samples", "0", "--out", folder],
                                    cwd=ROOT, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        lines = [line for line in result.stdout.splitlines() if line.startswith("| sf | 27 | 1.80 |")]
        self.assertEqual(len(lines), 1, result.stdout)
        cells = [cell.strip() for cell in lines[0].strip("|").split("|")]
        table = {"and2_margin_mv": float(cells[3]), "or2_margin_mv": float(cells[4]), "camo2_delay_ns": float(cells[7])}
        for row, (figure, tolerance) in ROWS.items():
            self.assertAlmostEqual(table[figure], expected[row], delta=tolerance, msg=row)


if __name__ == "__main__":
    unittest.main()
