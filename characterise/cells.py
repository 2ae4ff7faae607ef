SLEWS = [0.01, 0.05, 0.15, 0.5, 1.5]
CONSTRAINT_SLEWS = [0.01, 0.15, 1.5]

# arcs: the related pin ramps at 'at' ns from the level its steps leave it at; steps are (ns, level)
CELLS = {
    "pavise_inv_8": {
        "inputs": ["A"],
        "outputs": {"Y": "(!A)"},
        "ports": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
        "loads": [0.0005, 0.005, 0.02, 0.08, 0.29],
        "footprint": "pavise_inv",
        "arcs": [
            {"pin": "Y", "related": "A", "start": {"A": 0}, "at": 2.0, "out_edge": "fall",
             "sense": "negative_unate", "type": "combinational"},
            {"pin": "Y", "related": "A", "start": {"A": 1}, "at": 2.0, "out_edge": "rise",
             "sense": "negative_unate", "type": "combinational"},
        ],
        "capacitance": {"A": {}},
        "leakage": [{"A": 0}, {"A": 1}],
    },
    "pavise_latch_high_1": {
        "inputs": ["D", "GATE"],
        "outputs": {"Q": "IQ"},
        "ports": ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"],
        "loads": [0.0005, 0.002, 0.006, 0.02, 0.08],
        "footprint": "pavise_latch_high",
        "latch": {"data_in": "D", "enable": "GATE"},
        "arcs": [
            {"pin": "Q", "related": "D", "start": {"D": 0, "GATE": 1}, "at": 3.0, "out_edge": "rise",
             "sense": "positive_unate", "type": "combinational"},
            {"pin": "Q", "related": "D", "start": {"D": 1, "GATE": 1}, "at": 3.0, "out_edge": "fall",
             "sense": "positive_unate", "type": "combinational"},
            {"pin": "Q", "related": "GATE", "start": {"D": 0, "GATE": 1}, "steps": {"GATE": [(1.0, 0)], "D": [(1.5, 1)]},
             "at": 3.0, "out_edge": "rise", "sense": "non_unate", "type": "rising_edge"},
            {"pin": "Q", "related": "GATE", "start": {"D": 1, "GATE": 1}, "steps": {"GATE": [(1.0, 0)], "D": [(1.5, 0)]},
             "at": 3.0, "out_edge": "fall", "sense": "non_unate", "type": "rising_edge"},
        ],
        # the latch closes as GATE falls; D is constrained against that edge
        "constraints": {"clock": "GATE", "edge": "fall", "data": "D", "output": "Q"},
        "pulse": "GATE",
        "capacitance": {"D": {"GATE": 1}, "GATE": {"D": 0}},
        "leakage": [{"D": 0, "GATE": 1}, {"D": 1, "GATE": 1}, {"D": 0, "GATE": 0, "Q": 1}, {"D": 1, "GATE": 0, "Q": 0}],
    },
    "pavise_clock_gate_4": {
        "inputs": ["CLK", "GATE"],
        "outputs": {"GCLK": "(CLK*IQ)"},
        "ports": ["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"],
        "loads": [0.0005, 0.004, 0.015, 0.06, 0.2],
        "footprint": "pavise_clock_gate",
        "clock_gate": True,
        "arcs": [
            {"pin": "GCLK", "related": "CLK", "start": {"CLK": 0, "GATE": 1}, "at": 2.0, "out_edge": "rise",
             "sense": "positive_unate", "type": "combinational"},
            {"pin": "GCLK", "related": "CLK", "start": {"CLK": 0, "GATE": 1}, "steps": {"CLK": [(1.0, 1)]},
             "at": 3.0, "out_edge": "fall", "sense": "positive_unate", "type": "combinational"},
        ],
        # the latch closes as CLK rises; GATE is constrained against that edge
        "constraints": {"clock": "CLK", "edge": "rise", "data": "GATE", "output": "GCLK"},
        "pulse": "CLK",
        "capacitance": {"CLK": {"GATE": 1}, "GATE": {"CLK": 0}},
        "leakage": [{"CLK": 0, "GATE": 0}, {"CLK": 0, "GATE": 1}],
    },
}
