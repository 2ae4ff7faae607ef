from pathlib import Path

from characterise.simulate import RAMP, SimulationError, header, records, run
from characterise.tables import instance

# bisection range and step count, in ns; 12 halvings of 5 ns leave 1.2 ps
LOW_NS = -2.0
HIGH_NS = 3.0
STEPS = 12
# a setup that pushes the output's delay out by more than this share fails, as in the kit
DEGRADE = 0.10
EDGE_NS = 0.02
CLOCK_AT_NS = 6.0
STOP_NS = 16.0


def level_source(name, events, vdd):
    """PWL from (time in ns or a control vector name, level) with fixed edges."""
    points = ["0", f"{events[0][1] * vdd}"]
    level = events[0][1]
    for time, value in events[1:]:
        points += [f"{time}e-9", f"{level * vdd}", f"{time + EDGE_NS}e-9", f"{value * vdd}"]
        level = value
    return f"v{name.lower()} {name} 0 pwl({' '.join(points)})"


def constraint_deck(cell, corner, netlist, kind, data_edge, slews, pdk):
    """Bisect setup or hold of the data pin for each clock and data slew in one process."""
    spec = cell["constraints"]
    clock, data, output = spec["clock"], spec["data"], spec["output"]
    vdd = corner["vdd"]
    clock_rises = spec["edge"] == "rise"
    data_rises = data_edge == "rise"
    old, new = (0, 1) if data_rises else (1, 0)
    latch = clock == "GATE"

    # the clock is open before its edge; the data starts at the old level, stored through the open latch
    clock_before = 0 if clock_rises else 1
    lines = [header(corner, pdk, f"{cell['name']}: {kind} of {data} {data_edge} against {clock}"),
             f".include {Path(netlist).resolve()}",
             "vpwr VPWR 0 {vdd}", "vgnd VGND 0 0",
             f"v{clock.lower()} {clock} 0 pwl(0 {clock_before * vdd} 1 {clock_before * vdd})",
             f"v{data.lower()} {data} 0 pwl(0 {old * vdd} 1 {old * vdd})",
             instance(cell), f"cload {output} 0 {cell['loads'][1]}e-12",
             ".control", "set num_threads=1",
             f"let half = {vdd / 2}", f"let tenth = {vdd / 10}",
             f"let lower = 0", f"let upper = 0", f"let step = 0", f"let reference = 0", f"let verdict = 0"]

    clock_mid = CLOCK_AT_NS
    for clock_slew in slews:
        for data_slew in slews:
            clock_ramp = clock_slew / RAMP
            data_ramp = data_slew / RAMP
            clock_start = clock_mid - clock_ramp / 2
            clock_after = 1 - clock_before
            lines += [
                f"alter @v{clock.lower()}[pwl] = [ 0 {clock_before * vdd} {clock_start}e-9 {clock_before * vdd} "
                f"{clock_start + clock_ramp}e-9 {clock_after * vdd} {STOP_NS}e-9 {clock_after * vdd} ]",
                f"let const.lower = {LOW_NS}",
                f"let const.upper = {HIGH_NS}",
                "let const.step = -1",
                f"while step lt {STEPS}",
                "  let offset = (lower + upper)/2",
                "  if step lt 0",
                "    let offset = upper",
                "  end",
                # setup moves the data ahead of the clock's midpoint, hold after it
                f"  let data_mid = {clock_mid} {'-' if kind == 'setup' else '+'} offset",
                f"  let data_start = (data_mid - {data_ramp / 2})*1e-9",
                f"  let data_end = data_start + {data_ramp}e-9",
                f"  alter @v{data.lower()}[pwl] = [ 0 {old * vdd} $&data_start {old * vdd} $&data_end {new * vdd} "
                f"{STOP_NS}e-9 {new * vdd} ]",
                f"  tran 1p {STOP_NS}e-9 0 20p",
                f"  meas tran final find v({output}) at={STOP_NS * 0.99}e-9",
            ]
            lines += verdict_lines(kind, latch, new, vdd, output, clock, clock_mid, data_rises)
            lines += ["  if step lt 0", "    let const.reference = delay", "  end"]
            lines += search_step("offset", f"{kind} of {data} does not pass at {HIGH_NS} ns, clock slew {clock_slew}")
            lines.append(f'echo "constraint {clock_slew} {data_slew} $&upper"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def search_step(variable, failure):
    """Close one step of a bisection: the first run at the upper end must work, later ones halve the range."""
    return [
        "  if step lt 0",
        "    if verdict eq 0",
        f'      echo "error: {failure}"',
        "    end",
        "  else",
        "    if verdict eq 1",
        f"      let const.upper = {variable}",
        "    else",
        f"      let const.lower = {variable}",
        "    end",
        "  end",
        "  destroy all",
        "  let const.step = step + 1",
        "end",
    ]


def on_time():
    """The reference run works; a later one works if its delay has not grown past the degrade."""
    return ["    if step lt 0", "      let verdict = 1", "    else", f"      if delay le reference*{1 + DEGRADE}",
            "        let verdict = 1", "      end", "    end"]


def verdict_lines(kind, latch, new, vdd, output, clock, clock_mid, data_rises):
    """Set verdict to 1 where the cell works, and delay for the reference run."""
    lines = ["  let delay = 0", "  let verdict = 0"]
    if kind == "setup" and latch:
        # the new level must reach Q, no later than the transparent delay allows
        lines += [
            f"  if abs(final - {new * vdd}) lt tenth",
            f"    meas tran output_time when v({output})=$&half cross=last",
            "    let delay = output_time*1e9 - data_mid",
            *on_time(),
            "  end",
        ]
    elif kind == "setup":
        # a rising enable must give GCLK on time, a falling one must keep GCLK low
        if new == 1:
            lines += [
                f"  meas tran output_peak max v({output}) from={clock_mid - 1}e-9 to={STOP_NS}e-9",
                "  if output_peak gt half",
                f"    meas tran output_time when v({output})=$&half rise=1 from={clock_mid - 1}e-9",
                f"    let delay = output_time*1e9 - {clock_mid}",
                *on_time(),
                "  end",
            ]
        else:
            lines += [
                f"  meas tran output_peak max v({output}) from={clock_mid - 1}e-9 to={STOP_NS}e-9",
                "  if output_peak lt tenth",
                "    let verdict = 1",
                "  end",
            ]
    else:
        # hold: the output keeps its level within a tenth of the supply
        old_level = (1 - new) * vdd
        if latch:
            lines += [
                f"  meas tran output_high max v({output}) from={clock_mid}e-9 to={STOP_NS}e-9",
                f"  meas tran output_low min v({output}) from={clock_mid}e-9 to={STOP_NS}e-9",
                f"  if abs(output_high - {old_level}) lt tenth",
                f"    if abs(output_low - {old_level}) lt tenth",
                "      let verdict = 1",
                "    end",
                "  end",
            ]
        else:
            # the enable held through the high phase: GCLK high for an old high, low for an old low
            lines += [f"  if abs(final - {old_level}) lt tenth"]
            if old_level == 0:
                lines += [f"    meas tran output_peak max v({output}) from={clock_mid - 1}e-9 to={STOP_NS}e-9",
                          "    if output_peak lt tenth", "      let verdict = 1", "    end"]
            else:
                lines += ["    let verdict = 1"]
            lines += ["  end"]
    return lines


def characterise_constraint(cell, corner, netlist, kind, data_edge, slews, folder, pdk):
    deck = constraint_deck(cell, corner, netlist, kind, data_edge, slews, pdk)
    name = f"{kind}_{data_edge}"
    output = run(deck, folder, name)
    path = Path(folder) / f"{name}.sp"
    points = records(output, path, "constraint", ("clock_slew", "data_slew", "value"))
    if len(points) != len(slews) ** 2:
        raise SimulationError(f"{path}: {len(points)} of {len(slews) ** 2} constraints")
    table = {}
    for point in points:
        if point["value"] >= HIGH_NS - 1e-3:
            raise SimulationError(f"{path}: {kind} at the search's upper end")
        table[(point["clock_slew"], point["data_slew"])] = point["value"]
    return table


def pulse_deck(cell, corner, netlist, slews, pdk, stored=0):
    """Bisect the narrowest high pulse of the clock pin that still works, for each of its slews."""
    vdd = corner["vdd"]
    latch = "latch" in cell
    clock = "GATE" if latch else "CLK"
    output = "Q" if latch else "GCLK"
    other = "D" if latch else "GATE"
    start_ns = 4.0
    lines = [header(corner, pdk, f"{cell['name']}: narrowest high pulse of {clock}"),
             f".include {Path(netlist).resolve()}",
             "vpwr VPWR 0 {vdd}", "vgnd VGND 0 0",
             # the latch stores one level first, then D moves to the other while GATE is low;
             # the clock gate's enable is high
             level_source(clock, [(0, 1), (1.0, 0)] if latch else [(0, 0)], vdd),
             level_source(other, [(0, stored), (1.5, 1 - stored)] if latch else [(0, 1)], vdd),
             f"v{clock.lower()}_pulse {clock}_pulse 0 0",
             instance(cell), f"cload {output} 0 {cell['loads'][1]}e-12",
             ".control", "set num_threads=1",
             f"let half = {vdd / 2}", f"let ninetieth = {vdd * 0.9}", f"let tenth = {vdd / 10}",
             "let lower = 0", "let upper = 0", "let step = 0", "let verdict = 0"]
    for slew in slews:
        ramp = slew / RAMP
        lines += [
            "let const.lower = 0",
            f"let const.upper = {HIGH_NS}",
            "let const.step = -1",
            f"while step lt {STEPS}",
            "  let width = (lower + upper)/2",
            "  if step lt 0",
            "    let width = upper",
            "  end",
            # width between the 50% points; a pulse narrower than its ramp is a triangle short of the rail
            f"  let rise_start = {start_ns - ramp / 2}e-9",
            f"  let top = {vdd}",
            f"  let top_start = rise_start + {ramp}e-9",
            "  let top_end = rise_start + width*1e-9",
            f"  if width lt {ramp}",
            f"    let top = {vdd}*(1 + width/{ramp})/2",
            f"    let top_start = rise_start + ({ramp} + width)/2*1e-9",
            "    let top_end = top_start",
            "  end",
            f"  let fall_end = top_end + (top_start - rise_start)",
            f"  alter @v{clock.lower()}[pwl] = [ 0 {vdd if latch else 0} 1e-9 {vdd if latch else 0} "
            f"{1e-9 + EDGE_NS * 1e-9} 0 $&rise_start 0 $&top_start $&top $&top_end $&top $&fall_end 0 "
            f"{STOP_NS}e-9 0 ]",
            f"  tran 1p {STOP_NS}e-9 0 20p",
        ]
        if latch:
            check = "final gt ninetieth" if stored == 0 else "final lt tenth"
            lines += [f"  meas tran final find v({output}) at={STOP_NS * 0.99}e-9",
                      "  let verdict = 0",
                      f"  if {check}", "    let verdict = 1", "  end"]
        else:
            lines += [f"  meas tran output_peak max v({output}) from={start_ns - 1}e-9 to={STOP_NS}e-9",
                      "  let verdict = 0",
                      "  if output_peak gt ninetieth", "    let verdict = 1", "  end"]
        lines += search_step("width", f"a {HIGH_NS} ns pulse of {clock} does not work at slew {slew}")
        lines.append(f'echo "pulse {slew} $&upper"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def characterise_pulse(cell, corner, netlist, slews, folder, pdk):
    """The wider of the pulses that write each level, for each slew."""
    widths = {}
    for stored in ((0, 1) if "latch" in cell else (0,)):
        name = f"pulse_{stored}"
        output = run(pulse_deck(cell, corner, netlist, slews, pdk, stored), folder, name)
        path = Path(folder) / f"{name}.sp"
        points = records(output, path, "pulse", ("slew", "value"))
        if len(points) != len(slews):
            raise SimulationError(f"{path}: {len(points)} of {len(slews)} pulse widths")
        for point in points:
            widths[point["slew"]] = max(widths.get(point["slew"], 0.0), point["value"])
    return widths


def leakage_deck(cell, corner, netlist, pdk):
    """Supply current in each leakage state, after the state has been set up and settled."""
    vdd = corner["vdd"]
    lines = [header(corner, pdk, f"{cell['name']}: leakage states"), f".include {Path(netlist).resolve()}",
             "vpwr VPWR 0 {vdd}", "vgnd VGND 0 0"]
    lines += [level_source(pin, [(0, 0)], vdd) for pin in cell["inputs"]]
    lines += [instance(cell), ".control", "set num_threads=1"]
    for index, state in enumerate(cell["leakage"]):
        events = {pin: [(0, state[pin])] for pin in cell["inputs"]}
        if "Q" in state:
            # store Q through the open latch, close it, then set D
            events["GATE"] = [(0, 1), (2.0, 0)]
            events["D"] = [(0, state["Q"]), (3.0, state["D"])]
        for pin in cell["inputs"]:
            source = level_source(pin, events[pin], vdd)
            values = source[source.index("pwl(") + 4:-1]
            lines.append(f"alter @v{pin.lower()}[pwl] = [ {values} ]")
        # a node between two off devices settles through leakage alone, over a millisecond; steps of up
        # to 10 us carry it there
        lines += ["tran 10e-9 2e-3 0 10e-6",
                  "meas tran current avg i(vpwr) from=1e-3 to=1.9e-3",
                  f"let power = -current*{vdd}*1e9",
                  f'echo "leakage {index} $&power"',
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def characterise_leakage(cell, corner, netlist, folder, pdk):
    return leakage_powers(cell, leakage_deck(cell, corner, netlist, pdk), folder)


def leakage_powers(cell, deck, folder):
    """The supply power of each of the cell's leakage states, in nW, from a deck that echoes them."""
    output = run(deck, folder, "leakage")
    path = Path(folder) / "leakage.sp"
    points = records(output, path, "leakage", ("state", "power"))
    if len(points) != len(cell["leakage"]):
        raise SimulationError(f"{path}: {len(points)} of {len(cell['leakage'])} leakage states")
    return [point["power"] for point in points]
