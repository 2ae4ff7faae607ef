from pavise import configuration

SLEWS = [0.01, 0.05, 0.15, 0.5, 1.5]
CONSTRAINT_SLEWS = [0.01, 0.15, 1.5]

# arcs: the related pin ramps at 'at' ns from the level its steps leave it at; steps are (ns, level)
RECIPES = {
    "pavise_inv_8": {
        "functions": {"Y": "(!A)"},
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
        "functions": {"Q": "IQ"},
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
        "functions": {"GCLK": "(CLK*IQ)"},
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


def domino(function, loads):
    """Recipe of a two-input camouflaged gate: the vectors that read 1 and the side state of each input;
    characterise/domino.py sets the times of its decks."""
    reads = {"and": [(1, 1)], "or": [(0, 1), (1, 0), (1, 1)]}[function]
    # the side level at which the input decides Y
    side = 1 if function == "and" else 0
    operator = "&" if function == "and" else "|"
    arcs = []
    for a, b in reads:
        for edge in ("rise", "fall"):
            arcs.append({"pin": "Y", "related": "CLK", "out_edge": edge, "sense": "positive_unate",
                         "type": "combinational", "when": {"A": a, "B": b}})
    for pin, other in (("A", "B"), ("B", "A")):
        arcs.append({"pin": "Y", "related": pin, "out_edge": "rise", "sense": "positive_unate",
                     "type": "combinational", "when": {other: side, "CLK": 1}})
    return {
        "functions": {"Y": f"((A{operator}B)&CLK)"},
        "loads": loads,
        # the personalities differ in function, so no tool may swap one for the other
        "footprint": f"pavise_camo_{function}2",
        "domino": {"clock": "CLK", "sides": {"A": {"B": side}, "B": {"A": side}}},
        "arcs": arcs,
        # inputs during evaluate, CLK with every input high
        "capacitance": {"A": {"B": side, "CLK": 1}, "B": {"A": side, "CLK": 1}, "CLK": {"A": 1, "B": 1}},
        # precharge with each vector, then evaluate with each vector
        "leakage": [{"A": a, "B": b, "CLK": clock} for clock in (0, 1) for a in (0, 1) for b in (0, 1)],
    }


RECIPES["pavise_camo_and2_1"] = domino("and", [0.0005, 0.002, 0.006, 0.02, 0.08])
RECIPES["pavise_camo_or2_1"] = domino("or", [0.0005, 0.002, 0.006, 0.02, 0.08])


class CellError(Exception):
    pass


def library_cells(path=configuration.CONFIGURATION, pending=configuration.PENDING):
    """Each logic cell's recipe with its CDL pins, and the logic cells left out with their pending reason."""
    try:
        names = configuration.cells(path)
        found, left_out = {}, []
        for name in names:
            ports, directions = configuration.pins(name, path)
            logic = [port for port in ports if port not in configuration.SUPPLY_PINS]
            if not logic:
                continue
            if name not in RECIPES:
                reason = configuration.pending_reason(f"pavise:liberty:{name}", pending)
                if reason is None:
                    raise CellError(f"{name} has neither a recipe in characterise/cells.py nor a pending row "
                                    f"pavise:liberty:{name}")
                left_out.append((name, reason))
                continue
            recipe = RECIPES[name]
            outputs = [port for port in logic if directions[port] == "O"]
            if sorted(outputs) != sorted(recipe["functions"]):
                raise CellError(f"{name}: the recipe gives functions of {', '.join(recipe['functions'])}, "
                                f"the CDL's outputs are {', '.join(outputs)}")
            found[name] = dict(recipe, ports=ports,
                               inputs=[port for port in logic if directions[port] == "I"],
                               outputs={port: recipe["functions"][port] for port in outputs})
    except configuration.ConfigurationError as error:
        raise CellError(str(error))
    stale = [name for name in RECIPES if name not in names]
    if stale:
        raise CellError(f"recipes for cells that are not in the library: {', '.join(stale)}")
    return found, left_out
