"""The third circuit of the camouflaged pair: a latch fired once by a strobe, and a both-high node with its keeper."""

NFET = "sky130_fd_pr__nfet_01v8"
LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
HVT = "sky130_fd_pr__pfet_01v8_hvt"

# width of one finger, length and finger count, in um; a folded device has the width of one finger times the count
SIZES = {
    "clock": dict(n=(0.42, 0.15, 1), p=(0.84, 0.15, 1)),
    "header": (1.0, 0.18, 2),
    "cascade": (1.0, 0.5, 2),
    "discharge": (0.42, 0.15, 1),
    "hold": (0.42, 0.15, 1),
    "delay_fast": dict(n=(0.42, 0.15, 1), p=(0.84, 0.15, 1)),
    "delay_slow_fall": dict(n=(0.42, 1.0, 1), p=(0.42, 0.15, 1)),
    "delay_slow_rise": dict(n=(0.42, 0.15, 1), p=(0.42, 1.0, 1)),
    "delay_load": (1.0, 1.0, 1),
    "tail": (0.84, 0.15, 1),
    "pair": (1.0, 0.15, 4),
    "latch": dict(n=(0.84, 0.15, 1), p=(0.84, 0.15, 1)),
    "latch_foot": (0.84, 0.15, 1),
    "reset": (0.42, 0.15, 1),
    "window": dict(n=(0.42, 0.15, 1), p=(0.84, 0.15, 1)),
    "sense": dict(n=(0.84, 0.15, 1), p=(0.42, 0.15, 1)),
    "both": (0.84, 0.15, 1),
    "keeper": (0.42, 1.0, 1),
    "output": dict(n=(0.84, 0.15, 1), p=(0.84, 0.18, 1)),
}


def netlist(name, camo, sizes=SIZES, table=None):
    """The cell's subcircuit; table, when given, gets each device's name, model, finger width, length and fingers."""
    def device(name, drain, gate, source, bulk, model, size):
        width, length, fingers = size
        if table is not None:
            table.append((name, model, width, length, fingers))
        return f"X{name} {drain} {gate} {source} {bulk} {model} w={width * fingers:g} l={length:g}"

    n = lambda name, drain, gate, source, size: device(name, drain, gate, source, "VNB", NFET, size)
    p = lambda name, drain, gate, source, size: device(name, drain, gate, source, "VPB", PFET, size)
    # high-Vth pfets where the cell rests with a pfet off across the supply
    h = lambda name, drain, gate, source, size: device(name, drain, gate, source, "VPB", HVT, size)
    lines = [f".subckt {name} A B CLK VGND VNB VPB VPWR Y",
             "*.PININFO A:I B:I CLK:I VGND:I VNB:I VPB:I VPWR:I Y:O",
             "* clock inverter and header",
             n("clock_n", "clock_bar", "CLK", "VGND", sizes["clock"]["n"]),
             p("clock_p", "clock_bar", "CLK", "VPWR", sizes["clock"]["p"]),
             p("header", "header", "clock_bar", "VPWR", sizes["header"]),
             "* hold: low once CLK and an input are high",
             n("hold_clock", "hold", "CLK", "hold_low", sizes["hold"]),
             n("hold_a", "hold_low", "A", "VGND", sizes["hold"]),
             n("hold_b", "hold_low", "B", "VGND", sizes["hold"]),
             p("hold_clock_p", "hold", "CLK", "VPWR", sizes["hold"]),
             p("hold_a_p", "hold_high", "A", "VPWR", sizes["hold"]),
             p("hold_b_p", "hold", "B", "hold_high", sizes["hold"])]

    lines.append("* cascades into X and the replicas")
    for side in "ab":
        for stage, model in (("pass", camo), ("and", NFET), ("or", LVT)):
            inner = f"cascade_{side}" if stage == "pass" else f"{stage}_{side}"
            outer = {"pass": "X", "and": "R_AND", "or": "R_OR"}[stage]
            lines.append(device(f"{stage}_{side}1", inner, side.upper(), "header", "VNB", model, sizes["cascade"]))
            lines.append(device(f"{stage}_{side}2", outer, inner, "header", "VNB", model, sizes["cascade"]))

    lines.append("* discharge")
    for node in ["X", "cascade_a", "cascade_b", "R_AND", "and_a", "and_b", "R_OR", "or_a", "or_b"]:
        gate = "hold" if node in ("X", "R_AND", "R_OR") else "clock_bar"
        lines.append(n(f"discharge_{node.lower()}", node, gate, "VGND", sizes["discharge"]))

    # strobe_bar follows hold; on its fall the second stage falls and the third rises through long devices
    lines.append("* strobe: hold delayed on its fall")
    stages = [("delay_1", "hold", "delay_1", "delay_fast"), ("delay_2", "delay_1", "delay_2", "delay_slow_fall"),
              ("delay_3", "delay_2", "delay_3", "delay_slow_rise"), ("delay_4", "delay_3", "strobe_bar", "delay_fast")]
    for stage, node_in, node_out, kind in stages:
        lines.append(n(f"{stage}_n", node_out, node_in, "VGND", sizes[kind]["n"]))
        lines.append(h(f"{stage}_p", node_out, node_in, "VPWR", sizes[kind]["p"]))
    lines.append(n("delay_load_2", "VGND", "delay_2", "VGND", sizes["delay_load"]))
    lines.append(h("delay_load_3", "VPWR", "delay_3", "VPWR", sizes["delay_load"]))

    # pfet pairs take the low levels of X at fs and ss, -40 C. The tails stay on and the inner nodes rest
    # high, so the pairs carry no current until hold falls and the reset pulls the inner nodes and outputs
    # low: their fall kicks X and the replicas downwards, where the followers recover, where a switched
    # tail would kick them upwards for good. Each replica couples to the other tail through a dummy, as X
    # couples to both. The strobe ends the reset.
    lines.append("* latch: X against R_AND and X against R_OR, summed crosswise")
    lines += [p("tail_and", "tail_and", "VGND", "VPWR", sizes["tail"]),
              p("tail_or", "tail_or", "VGND", "VPWR", sizes["tail"]),
              p("pair_and_x", "inner_x", "X", "tail_and", sizes["pair"]),
              p("pair_and_replica", "inner_replica", "R_AND", "tail_and", sizes["pair"]),
              p("pair_or_x", "inner_x", "X", "tail_or", sizes["pair"]),
              p("pair_or_replica", "inner_replica", "R_OR", "tail_or", sizes["pair"]),
              p("dummy_and", "dummy_and", "R_AND", "tail_or", sizes["pair"]),
              p("dummy_or", "dummy_or", "R_OR", "tail_and", sizes["pair"]),
              p("latch_p_x", "out_x", "out_replica", "inner_x", sizes["latch"]["p"]),
              p("latch_p_replica", "out_replica", "out_x", "inner_replica", sizes["latch"]["p"]),
              n("latch_n_x", "out_x", "out_replica", "latch_foot", sizes["latch"]["n"]),
              n("latch_n_replica", "out_replica", "out_x", "latch_foot", sizes["latch"]["n"]),
              "* the foot stacks the resting latch's leakage in precharge; the outputs rest high, not floating",
              n("latch_foot", "latch_foot", "delay_1", "VGND", sizes["latch_foot"]),
              h("rest_out_x", "out_x", "delay_1", "VPWR", sizes["reset"]),
              h("rest_out_replica", "out_replica", "delay_1", "VPWR", sizes["reset"])]
    lines += ["* reset from the fall of hold to the strobe: NOR of hold and delay_3",
              n("window_hold_n", "window", "hold", "VGND", sizes["window"]["n"]),
              n("window_delay_n", "window", "delay_3", "VGND", sizes["window"]["n"]),
              h("window_hold_p", "window_high", "hold", "VPWR", sizes["window"]["p"]),
              h("window_delay_p", "window", "delay_3", "window_high", sizes["window"]["p"])]
    for node in ("out_x", "out_replica", "inner_x", "inner_replica", "dummy_and", "dummy_or"):
        lines.append(n(f"reset_{node}", node, "window", "VGND", sizes["reset"]))
    lines += ["* D_sense falls once the strobe has come and the replica side has won",
              n("inverter_x_n", "out_x_bar", "out_x", "VGND", sizes["sense"]["n"]),
              h("inverter_x_p", "out_x_bar", "out_x", "VPWR", sizes["sense"]["p"]),
              n("sense_replica_n", "D_sense", "out_replica", "sense_1", sizes["sense"]["n"]),
              n("sense_x_n", "sense_1", "out_x_bar", "sense_2", sizes["sense"]["n"]),
              n("sense_strobe_n", "sense_2", "delay_3", "VGND", sizes["sense"]["n"]),
              h("sense_replica_p", "D_sense", "out_replica", "VPWR", sizes["sense"]["p"]),
              h("sense_x_p", "D_sense", "out_x_bar", "VPWR", sizes["sense"]["p"]),
              h("sense_strobe_p", "D_sense", "delay_3", "VPWR", sizes["sense"]["p"])]

    lines += ["* both-high path and its keeper",
              p("precharge_both", "D_both", "CLK", "VPWR", sizes["both"]),
              n("both_a", "D_both", "A", "both", sizes["both"]),
              n("both_b", "both", "B", "foot", sizes["both"]),
              n("foot", "foot", "CLK", "VGND", sizes["both"]),
              p("keeper", "D_both", "Y", "VPWR", sizes["keeper"]),
              "* output: NAND of D_sense and D_both",
              h("output_sense_p", "Y", "D_sense", "VPWR", sizes["output"]["p"]),
              h("output_both_p", "Y", "D_both", "VPWR", sizes["output"]["p"]),
              n("output_sense_n", "Y", "D_sense", "output_low", sizes["output"]["n"]),
              n("output_both_n", "output_low", "D_both", "VGND", sizes["output"]["n"]),
              ".ends", ""]
    return "\n".join(lines)



def main():
    table = []
    netlist("pavise_camo_and2_1", NFET, table=table)
    print("| device | model | finger W (um) | L (um) | fingers |")
    print("|---|---|---|---|---|")
    for name, model, width, length, fingers in table:
        print(f"| {name} | {model.removeprefix('sky130_fd_pr__')} | {width:g} | {length:g} | {fingers} |")
    area = sum(width * length * fingers for _, _, width, length, fingers in table)
    print(f"{len(table)} devices, {area:.2f} um2 of gate")


if __name__ == "__main__":
    main()
