import unittest

from study.window import sizing

SUPPLY = 1.8
ORDER = ["00", "10", "01", "11", "10", "00", "11", "01", "00"]


def output(and_evaluate=None, x_and=(0.5, 0.5), x_or=(0.7, 0.7), vectors=ORDER, precharge=0.0):
    lines = []
    seen = {}
    for index, vector in enumerate(vectors):
        a, b = (int(bit) for bit in vector)
        count = seen.get(vector, 0)
        seen[vector] = count + 1
        and_high = a & b
        or_high = a | b
        and_level = SUPPLY * and_high if and_evaluate is None or vector != "11" else and_evaluate
        x_a = x_and[min(count, 1)] if vector == "10" else 0.3
        x_o = x_or[min(count, 1)] if vector == "10" else 0.8
        lines.append(f"vector {index} {a * SUPPLY} {b * SUPPLY} and {precharge} {and_level} {x_a} 1e-9 1e-6 "
                     f"or {precharge} {or_high * SUPPLY} {x_o} 1e-9 1e-6")
    lines.append(f"long {SUPPLY} 0.01 0.7")
    return "\n".join(lines) + "\n"


class Sizing(unittest.TestCase):
    def test_levels_just_inside_and_outside_ten_percent(self):
        passing = sizing.judge(sizing.parse(output(and_evaluate=0.91 * SUPPLY), SUPPLY))
        failing = sizing.judge(sizing.parse(output(and_evaluate=0.89 * SUPPLY), SUPPLY))
        self.assertTrue(passing["and"]["11"])
        self.assertFalse(failing["and"]["11"])
        self.assertFalse(sizing.judge(sizing.parse(output(precharge=0.11 * SUPPLY), SUPPLY))["or"]["00"])
        self.assertTrue(sizing.judge(sizing.parse(output(precharge=0.09 * SUPPLY), SUPPLY))["or"]["00"])

    def test_x_takes_the_worst_repeat_in_either_order(self):
        for first, second in ((0.5, 0.6), (0.6, 0.5)):
            result = sizing.parse(output(x_and=(first, second), x_or=(first + 0.2, second + 0.2)), SUPPLY)
            self.assertAlmostEqual(sizing.x_level(result, "and", "10"), 0.6)
            self.assertAlmostEqual(sizing.x_level(result, "or", "10"), 0.7)

    def test_missing_or_short_output_gives_no_result(self):
        self.assertIsNone(sizing.parse("", SUPPLY))
        self.assertIsNone(sizing.parse(output(vectors=ORDER[:8]), SUPPLY))
        self.assertIsNone(sizing.parse(output().replace("long ", "lost "), SUPPLY))

    def test_garbled_value_stops_the_run(self):
        with self.assertRaises(ValueError):
            sizing.parse(output().replace("and 0.0", "and nothing", 1), SUPPLY)


if __name__ == "__main__":
    unittest.main()
