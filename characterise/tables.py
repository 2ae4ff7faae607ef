from pathlib import Path

from characterise.simulate import RAMP, SLEW_HIGH, SLEW_LOW, SimulationError, header, pwl, records, run

# fixed edges of the inputs that set up a state, and settling after the arc's own edge
SETUP_EDGE_NS = 0.02
SETTLE_NS = 10

FIELDS = ("slew", "load", "delay", "transition", "energy", "charge")


def settled_level(pin, arc):
    steps = arc.get("steps", {}).get(pin, [])
    return steps[-1][1] if steps else arc["start"][pin]


def stimulus(pin, arc, vdd):
    """PWL of one input: its fixed steps, and the ramp of the related pin at the arc's time."""
    level = arc["start"][pin]
    events = [("0", level * vdd)]
    for time, value in arc.get("steps", {}).get(pin, []):
        events.append((f"{time}e-9", level * vdd))
        events.append((f"{time + SETUP_EDGE_NS}e-9", value * vdd))
        level = value
    if pin == arc["related"]:
        end = 1 - level
        events.append((f"{arc['at']}e-9", level * vdd))
        events.append((f"{arc['at']}e-9+slew/{RAMP}", end * vdd))
    return pwl(events, pin)


def instance(cell):
    """The cell with its wells on the rails."""
    ties = {"VNB": "VGND", "VPB": "VPWR"}
    return f"xdut {' '.join(ties.get(port, port) for port in cell['ports'])} {cell['name']}"


def table_deck(cell, arc, corner, netlist, slews, loads, pdk):
    vdd = corner["vdd"]
    output = arc["pin"]
    related = arc["related"]
    at = arc["at"]
    stop = at + max(slews) / RAMP + SETTLE_NS
    rising_in = settled_level(related, arc) == 0
    rising_out = arc["out_edge"] == "rise"

    lines = [header(corner, pdk, f"{cell['name']}: {related} to {output}, {arc['out_edge']}"),
             f".param slew={slews[0]}e-9 load={loads[0]}e-12",
             f".include {Path(netlist).resolve()}",
             "vpwr VPWR 0 {vdd}",
             "vgnd VGND 0 0"]
    lines += [stimulus(pin, arc, vdd) for pin in cell["inputs"]]
    lines += [instance(cell), f"cload {output} 0 {{load}}", ".control", "set num_threads=1"]

    half, low, high = vdd / 2, SLEW_LOW * vdd, SLEW_HIGH * vdd
    edge_in = "rise" if rising_in else "fall"
    edge_out = arc["out_edge"]
    start = f"{at * 0.999}e-9"
    for slew in slews:
        for load in loads:
            lines += [
                f"alterparam slew={slew}e-9",
                f"alterparam load={load}e-12",
                "reset",
                f"tran 1p {stop}e-9 0 20p",
                f"meas tran input_time when v({related})={half} {edge_in}=1 from={start}",
                f"meas tran output_time when v({output})={half} {edge_out}=1 from={start}",
                f"meas tran output_low when v({output})={low} {edge_out}=1 from={start}",
                f"meas tran output_high when v({output})={high} {edge_out}=1 from={start}",
                f"meas tran supply_charge integ i(vpwr) from={start} to={stop}e-9",
                # the last time point carries a spike of the simulator, so leakage is an average
                f"meas tran supply_end avg i(vpwr) from={stop - 5}e-9 to={stop}e-9",
                f"meas tran input_charge integ i(v{related.lower()}) from={start} to={stop}e-9",
                "let delay = output_time - input_time",
                "let transition = abs(output_high - output_low)",
                # energy from the supply less leakage over the window and, for a rising output, the load's C V^2
                f"let energy = -{vdd}*(supply_charge - supply_end*({stop}e-9 - {start}))"
                + (f" - {load}e-12*{vdd}*{vdd}" if rising_out else ""),
                "let charge = abs(input_charge)",
                f'echo "point {slew} {load} $&delay $&transition $&energy $&charge"',
                "destroy all",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def characterise_table(cell, arc, corner, netlist, slews, loads, folder, pdk):
    deck = table_deck(cell, arc, corner, netlist, slews, loads, pdk)
    name = f"{arc['related']}_{arc['pin']}_{arc['out_edge']}_{arc.get('name', 'arc')}"
    output = run(deck, folder, name)
    points = records(output, Path(folder) / f"{name}.sp", "point", FIELDS)
    if len(points) != len(slews) * len(loads):
        raise SimulationError(f"{Path(folder) / name}.sp: {len(points)} of {len(slews) * len(loads)} points")
    table = {}
    for point in points:
        if point["transition"] <= 0:
            raise SimulationError(f"{Path(folder) / name}.sp: no output edge at slew {point['slew']}, "
                                  f"load {point['load']}")
        table[(point["slew"], point["load"])] = point
    return table


def capacitance_deck(cell, corner, netlist, slew, pdk):
    """Charge into each input over its rise and its fall, with the other inputs at the cell's side state."""
    vdd = corner["vdd"]
    ramp = slew / RAMP
    lines = [header(corner, pdk, f"{cell['name']}: input capacitance"), f".include {Path(netlist).resolve()}",
             "vpwr VPWR 0 {vdd}", "vgnd VGND 0 0"]
    lines += [f"v{pin.lower()} {pin} 0 0" for pin in cell["inputs"]]
    lines += [instance(cell), f"cload {list(cell['outputs'])[0]} 0 {cell['loads'][1]}e-12",
              ".control", "set num_threads=1"]
    for pin in cell["inputs"]:
        side = cell["capacitance"][pin]
        for other in cell["inputs"]:
            if other == pin:
                lines.append(f"alter @v{pin.lower()}[pwl] = [ 0 0 2e-9 0 {2 + ramp}e-9 {vdd} 6e-9 {vdd} "
                             f"{6 + ramp}e-9 0 10e-9 0 ]")
            else:
                lines.append(f"alter @v{other.lower()}[pwl] = [ 0 {side[other] * vdd} 10e-9 {side[other] * vdd} ]")
        lines += ["tran 1p 10e-9 0 20p",
                  f"meas tran rise_charge integ i(v{pin.lower()}) from=1.9e-9 to=5.9e-9",
                  f"meas tran fall_charge integ i(v{pin.lower()}) from=5.9e-9 to=9.9e-9",
                  f"let rise_pf = abs(rise_charge)/{vdd}*1e12",
                  f"let fall_pf = abs(fall_charge)/{vdd}*1e12",
                  f'echo "capacitance {cell["inputs"].index(pin)} $&rise_pf $&fall_pf"',
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def characterise_capacitance(cell, corner, netlist, slew, folder, pdk):
    output = run(capacitance_deck(cell, corner, netlist, slew, pdk), folder, "capacitance")
    path = Path(folder) / "capacitance.sp"
    points = records(output, path, "capacitance", ("pin", "rise", "fall"))
    if len(points) != len(cell["inputs"]):
        raise SimulationError(f"{path}: {len(points)} of {len(cell['inputs'])} pins")
    return {cell["inputs"][int(point["pin"])]: {"rise": point["rise"], "fall": point["fall"]} for point in points}
