from pathlib import Path

from characterise.constraints import EDGE_NS, leakage_powers
from characterise.simulate import RAMP, SLEW_HIGH, SLEW_LOW, SimulationError, header, records, run
from characterise.tables import instance

# precharge before CLK rises, evaluate after its ramp, and settling after the last edge
CLOCK_NS = 0.5
EVALUATE_NS = 10.0
SETTLE_NS = 6.0
# the evaluate current is averaged from 10 ns after CLK rises to the end of the shortest evaluate, 50 ns;
# a rise's energy covers the 10 ns before
EVALUATE_FROM_NS = 10.0
EVALUATE_TO_NS = 50.0
# constraints: offsets of the fall from CLK's midpoint, earlier for setup and later for hold; half the
# window around each point's prediction, resolution and a cap on runs for each point; Y is watched this
# long after CLK
RANGES_NS = {"setup": (-4.0, 3.0), "hold": (-2.0, 8.0)}
WINDOW_NS = 0.2
RESOLUTION_NS = 0.004
MAX_RUNS = 40
CONSTRAINT_WATCH_NS = 8.0

FIELDS = ("slew", "load", "delay", "transition", "supply", "before", "after")


def level(pin, state, vdd):
    return f"v{pin.lower()} {pin} 0 {state[pin] * vdd}"


def clock_deck(cell, vector, corner, netlist, slews, loads, pdk):
    """CLK rises, Y evaluates the vector, CLK falls and Y precharges, for every slew and load."""
    vdd = corner["vdd"]
    clock = cell["domino"]["clock"]
    others = [pin for pin in cell["inputs"] if pin != clock]
    lines = [header(corner, pdk, f"{cell['name']}: {clock} to Y with {vector}"),
             f".param slew={slews[0]}e-9 load={loads[0]}e-12",
             f".param ramp={{slew/{RAMP}}}",
             f".param rise_start={CLOCK_NS}e-9",
             f".param fall_start={{rise_start + ramp + {EVALUATE_NS}e-9}}",
             f".param stop={{fall_start + ramp + {SETTLE_NS}e-9}}",
             f".include {Path(netlist).resolve()}",
             "vpwr VPWR 0 {vdd}", "vgnd VGND 0 0",
             f"v{clock.lower()} {clock} 0 pwl(0 0 {{rise_start}} 0 {{rise_start + ramp}} {{vdd}} "
             f"{{fall_start}} {{vdd}} {{fall_start + ramp}} 0 {{stop}} 0)"]
    lines += [level(pin, vector, vdd) for pin in others]
    lines += [instance(cell), "cload Y 0 {load}", ".control", "set num_threads=1"]
    half, low, high = vdd / 2, SLEW_LOW * vdd, SLEW_HIGH * vdd
    for slew in slews:
        ramp = slew / RAMP
        rise_start = CLOCK_NS * 0.999
        # the rise's energy ends where the evaluate current starts to be averaged
        rise_end = CLOCK_NS + ramp / 2 + EVALUATE_FROM_NS
        fall_start = (CLOCK_NS + ramp + EVALUATE_NS) * 0.999
        stop = CLOCK_NS + 2 * ramp + EVALUATE_NS + SETTLE_NS
        for load in loads:
            lines += [
                f"alterparam slew={slew}e-9",
                f"alterparam load={load}e-12",
                "reset",
                f"tran 1p {stop}e-9 0 20p",
                f"meas tran clock_rise when v({clock})={half} rise=1",
                f"meas tran clock_fall when v({clock})={half} fall=1",
                f"meas tran y_rise when v(Y)={half} rise=1",
                f"meas tran y_rise_low when v(Y)={low} rise=1",
                f"meas tran y_rise_high when v(Y)={high} rise=1",
                f"meas tran y_fall when v(Y)={half} fall=1 from={fall_start}e-9",
                f"meas tran y_fall_low when v(Y)={low} fall=1 from={fall_start}e-9",
                f"meas tran y_fall_high when v(Y)={high} fall=1 from={fall_start}e-9",
                f"meas tran rise_charge integ i(vpwr) from={rise_start}e-9 to={rise_end}e-9",
                f"meas tran fall_charge integ i(vpwr) from={fall_start}e-9 to={stop}e-9",
                # precharge current before the rise and after the fall
                f"meas tran before avg i(vpwr) from=0 to={rise_start}e-9",
                f"meas tran after avg i(vpwr) from={stop - 2}e-9 to={stop}e-9",
                "let rise_delay = y_rise - clock_rise",
                "let fall_delay = y_fall - clock_fall",
                "let rise_transition = y_rise_high - y_rise_low",
                "let fall_transition = y_fall_low - y_fall_high",
                # supply energy less the precharge current and the load's C V^2; the evaluate current is
                # taken off later, over the time after the rise's midpoint and before the fall's
                f"let rise_energy = -{vdd}*(rise_charge - before*(clock_rise - {rise_start}e-9))"
                f" - {load}e-12*{vdd}*{vdd}",
                f"let rise_after = {rise_end}e-9 - clock_rise",
                f"let fall_energy = -{vdd}*(fall_charge - after*({stop}e-9 - clock_fall))",
                f"let fall_before = clock_fall - {fall_start}e-9",
                f'echo "rise {slew} {load} $&rise_delay $&rise_transition $&rise_energy 0 $&rise_after"',
                f'echo "fall {slew} {load} $&fall_delay $&fall_transition $&fall_energy $&fall_before 0"',
                "destroy all",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def input_deck(cell, pin, side, corner, netlist, slews, loads, pdk):
    """CLK rises with the side inputs set, then the pin rises during evaluate and Y rises."""
    vdd = corner["vdd"]
    clock = cell["domino"]["clock"]
    others = [name for name in cell["inputs"] if name not in (pin, clock)]
    at = CLOCK_NS + EDGE_NS + EVALUATE_NS
    lines = [header(corner, pdk, f"{cell['name']}: {pin} to Y with {side}"),
             f".param slew={slews[0]}e-9 load={loads[0]}e-12",
             f".include {Path(netlist).resolve()}",
             "vpwr VPWR 0 {vdd}", "vgnd VGND 0 0",
             f"v{clock.lower()} {clock} 0 pwl(0 0 {CLOCK_NS}e-9 0 {CLOCK_NS + EDGE_NS}e-9 {vdd})",
             f"v{pin.lower()} {pin} 0 pwl(0 0 {at}e-9 0 {{{at}e-9 + slew/{RAMP}}} {vdd})"]
    lines += [level(name, side, vdd) for name in others]
    lines += [instance(cell), "cload Y 0 {load}", ".control", "set num_threads=1"]
    half, low, high = vdd / 2, SLEW_LOW * vdd, SLEW_HIGH * vdd
    start = at * 0.999
    for slew in slews:
        stop = at + slew / RAMP + SETTLE_NS
        for load in loads:
            lines += [
                f"alterparam slew={slew}e-9",
                f"alterparam load={load}e-12",
                "reset",
                f"tran 1p {stop}e-9 0 20p",
                f"meas tran input_time when v({pin})={half} rise=1",
                f"meas tran y_time when v(Y)={half} rise=1",
                f"meas tran y_low when v(Y)={low} rise=1",
                f"meas tran y_high when v(Y)={high} rise=1",
                f"meas tran charge integ i(vpwr) from={start}e-9 to={stop}e-9",
                "let delay = y_time - input_time",
                "let transition = y_high - y_low",
                # the evaluate currents of the states before and after the input's midpoint are taken off later
                f"let energy = -{vdd}*charge - {load}e-12*{vdd}*{vdd}",
                f"let before = input_time - {start}e-9",
                f"let after = {stop}e-9 - input_time",
                f'echo "rise {slew} {load} $&delay $&transition $&energy $&before $&after"',
                "destroy all",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def table(output, path, tag, slews, loads):
    points = records(output, path, tag, FIELDS)
    if len(points) != len(slews) * len(loads):
        raise SimulationError(f"{path}: {len(points)} of {len(slews) * len(loads)} {tag} points")
    found = {}
    for point in points:
        if point["transition"] <= 0 or point["delay"] <= 0:
            raise SimulationError(f"{path}: no {tag} of Y at slew {point['slew']}, load {point['load']}")
        found[(point["slew"], point["load"])] = point
    return found


def characterise_clock(cell, vector, corner, netlist, slews, loads, folder, pdk):
    """The rise and fall tables of CLK to Y for one vector."""
    name = "clock_" + "".join(f"{pin}{value}" for pin, value in vector.items())
    output = run(clock_deck(cell, vector, corner, netlist, slews, loads, pdk), folder, name)
    path = Path(folder) / f"{name}.sp"
    return table(output, path, "rise", slews, loads), table(output, path, "fall", slews, loads)


def characterise_input(cell, pin, side, corner, netlist, slews, loads, folder, pdk):
    name = f"input_{pin}"
    output = run(input_deck(cell, pin, side, corner, netlist, slews, loads, pdk), folder, name)
    return table(output, Path(folder) / f"{name}.sp", "rise", slews, loads)


def arc_states(cell, arc):
    """The leakage states on either side of an arc's input midpoint: CLK's rise goes from precharge,
    whose current the deck takes off itself, to evaluate; its fall the other way; an input's rise
    from one evaluate state to another."""
    clock = cell["domino"]["clock"]
    vector = {pin: value for pin, value in arc["when"].items() if pin != clock}
    evaluate = dict(vector, **{clock: 1})
    if arc["related"] == clock:
        return (None, evaluate) if arc["out_edge"] == "rise" else (evaluate, None)
    return dict(evaluate, **{arc["related"]: 0}), dict(evaluate, **{arc["related"]: 1})


def energies(cell, arcs, leakage):
    """Each point's energy, less the evaluate current of the states on either side of its midpoint."""
    def power(state):
        if state is None:
            return 0.0
        for known, value in zip(cell["leakage"], leakage):
            if known == state:
                return value * 1e-9
        raise SimulationError(f"{cell['name']}: no leakage state {state}")

    found = []
    for arc, points in zip(cell["arcs"], arcs):
        before, after = (power(state) for state in arc_states(cell, arc))
        found.append({key: dict(point, energy=point["supply"] - before * point["before"] - after * point["after"])
                      for key, point in points.items()})
    return found


def prediction(i, j, slews):
    """Where the search of point (clock slew i, pin slew j) starts, from the points found before it:
    along a row or column from its two neighbours, inside the grid from three; none for the first."""
    if i == 0 and j == 0:
        return None
    if i == 0 or j == 0:
        index, line = (j, "0_{}") if i == 0 else (i, "{}_0")
        last = f"result_{line.format(index - 1)}"
        if index == 1:
            return last
        before = f"result_{line.format(index - 2)}"
        scale = (slews[index] - slews[index - 1]) / (slews[index - 1] - slews[index - 2])
        return f"({last} + ({last} - {before})*{scale:.6g})"
    return f"(result_{i - 1}_{j} + result_{i}_{j - 1} - result_{i - 1}_{j - 1})"


def constraint_deck(cell, pin, side, kind, corner, netlist, slews, pdk):
    """Search setup or hold of a falling pin against the rising CLK, for each clock and pin slew.

    The first point bisects the whole range; each later one starts from a window around its prediction
    and widens the window when an end turns out to be on the wrong side."""
    vdd = corner["vdd"]
    clock = cell["domino"]["clock"]
    others = [name for name in cell["inputs"] if name not in (pin, clock)]
    load = cell["loads"][1]
    low, high = RANGES_NS[kind]
    # the earliest fall starts after time 0
    clock_mid = (high if kind == "setup" else -low) + max(slews) / RAMP / 2 + 0.3
    lines = [header(corner, pdk, f"{cell['name']}: {kind} of a falling {pin} against the rising {clock}"),
             f".include {Path(netlist).resolve()}",
             "vpwr VPWR 0 {vdd}", "vgnd VGND 0 0",
             f"v{clock.lower()} {clock} 0 pwl(0 0 1 0)",
             f"v{pin.lower()} {pin} 0 pwl(0 {vdd} 1 {vdd})"]
    lines += [level(name, side, vdd) for name in others]
    lines += [instance(cell), f"cload Y 0 {load}e-12", ".control", "set num_threads=1",
              f"let tenth = {vdd / 10}", f"let nine_tenths = {vdd * 0.9}",
              "let lower = 0", "let upper = 0", "let lower_known = 0", "let upper_known = 0",
              "let count = 0", "let verdict = 0"]
    for i, clock_slew in enumerate(slews):
        clock_ramp = clock_slew / RAMP
        clock_start = clock_mid - clock_ramp / 2
        stop = clock_mid + clock_ramp / 2 + CONSTRAINT_WATCH_NS
        for j, data_slew in enumerate(slews):
            data_ramp = data_slew / RAMP
            lines += [
                f"alter @v{clock.lower()}[pwl] = [ 0 0 {clock_start}e-9 0 {clock_start + clock_ramp}e-9 {vdd} "
                f"{stop}e-9 {vdd} ]",
                f"let const.lower = {low}",
                f"let const.upper = {high}",
            ]
            centre = prediction(i, j, slews)
            if centre:
                lines += [f"let const.lower = {centre} - {WINDOW_NS}", f"let const.upper = {centre} + {WINDOW_NS}"]
            lines += [
                f"if lower lt {low}",
                f"  let const.lower = {low}",
                "end",
                f"if upper gt {high}",
                f"  let const.upper = {high}",
                "end",
                "let const.lower_known = 0",
                "let const.upper_known = 0",
                "let const.count = 0",
                f"while count lt {MAX_RUNS} and (upper - lower gt {RESOLUTION_NS} or upper_known eq 0 "
                "or lower_known eq 0)",
                "  let offset = (lower + upper)/2",
                f"  if upper - lower le {RESOLUTION_NS}",
                "    if upper_known eq 0",
                "      let offset = upper",
                "    else",
                "      let offset = lower",
                "    end",
                "  end",
                # setup moves the fall ahead of the clock's midpoint, hold after it
                f"  let data_mid = {clock_mid} {'-' if kind == 'setup' else '+'} offset",
                f"  let data_start = (data_mid - {data_ramp / 2})*1e-9",
                f"  let data_end = data_start + {data_ramp}e-9",
                f"  alter @v{pin.lower()}[pwl] = [ 0 {vdd} $&data_start {vdd} $&data_end 0 {stop}e-9 0 ]",
                f"  tran 1p {stop}e-9 0 50p",
                f"  meas tran peak max v(Y) from=0 to={stop}e-9",
                "  let verdict = 0",
                # setup: the cell reads the low input, so Y stays low; hold: it reads the high one, so Y rises
                f"  if peak {'lt tenth' if kind == 'setup' else 'gt nine_tenths'}",
                "    let verdict = 1",
                "  end",
                f"  if upper - lower gt {RESOLUTION_NS}",
                "    if verdict eq 1",
                "      let const.upper = offset",
                "      let const.upper_known = 1",
                "    else",
                "      let const.lower = offset",
                "      let const.lower_known = 1",
                "    end",
                "  else",
                "    if upper_known eq 0",
                "      if verdict eq 1",
                "        let const.upper_known = 1",
                "      else",
                # the boundary lies above the window: widen it upwards
                f"        if upper ge {high}",
                f'          echo "error: {kind} of a falling {pin} does not pass at {high} ns, '
                f'clock slew {clock_slew}, {pin} slew {data_slew}"',
                f"          let const.count = {MAX_RUNS}",
                "        end",
                "        let const.lower = upper",
                "        let const.lower_known = 1",
                f"        let const.upper = upper + 2*{WINDOW_NS}",
                f"        if upper gt {high}",
                f"          let const.upper = {high}",
                "        end",
                "      end",
                "    else",
                "      if verdict eq 0",
                "        let const.lower_known = 1",
                "      else",
                f"        if lower le {low}",
                f'          echo "error: {kind} of a falling {pin} passes at {low} ns, '
                f'clock slew {clock_slew}, {pin} slew {data_slew}"',
                f"          let const.count = {MAX_RUNS}",
                "        end",
                "        let const.upper = lower",
                "        let const.upper_known = 1",
                f"        let const.lower = lower - 2*{WINDOW_NS}",
                f"        if lower lt {low}",
                f"          let const.lower = {low}",
                "        end",
                "      end",
                "    end",
                "  end",
                "  destroy all",
                "  let const.count = count + 1",
                "end",
                f"if count ge {MAX_RUNS}",
                f'  echo "error: {kind} of a falling {pin} not found in {MAX_RUNS} runs, clock slew {clock_slew}, '
                f'{pin} slew {data_slew}"',
                "end",
                f"let result_{i}_{j} = upper",
                f'echo "constraint {clock_slew} {data_slew} $&upper $&count"',
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def characterise_constraint(cell, pin, side, kind, corner, netlist, slews, folder, pdk):
    name = f"{kind}_{pin}"
    output = run(constraint_deck(cell, pin, side, kind, corner, netlist, slews, pdk), folder, name)
    path = Path(folder) / f"{name}.sp"
    points = records(output, path, "constraint", ("clock_slew", "data_slew", "value", "runs"))
    if len(points) != len(slews) ** 2:
        raise SimulationError(f"{path}: {len(points)} of {len(slews) ** 2} constraints")
    return {(point["clock_slew"], point["data_slew"]): point["value"] for point in points}


def leakage_deck(cell, corner, netlist, pdk):
    """Supply current of each state: precharge held long, evaluate over the first 50 ns after a precharge."""
    vdd = corner["vdd"]
    clock = cell["domino"]["clock"]
    lines = [header(corner, pdk, f"{cell['name']}: precharge and evaluate currents"),
             f".include {Path(netlist).resolve()}", "vpwr VPWR 0 {vdd}", "vgnd VGND 0 0"]
    lines += [f"v{pin.lower()} {pin} 0 pwl(0 0 1 0)" for pin in cell["inputs"]]
    lines += [instance(cell), ".control", "set num_threads=1"]
    for index, state in enumerate(cell["leakage"]):
        for pin in cell["inputs"]:
            if pin == clock and state[pin]:
                lines.append(f"alter @v{pin.lower()}[pwl] = [ 0 0 1e-9 0 {1 + EDGE_NS}e-9 {vdd} 1 {vdd} ]")
            else:
                lines.append(f"alter @v{pin.lower()}[pwl] = [ 0 {state[pin] * vdd} 1 {state[pin] * vdd} ]")
        if state[clock]:
            lines += [f"tran 10p {1 + EVALUATE_TO_NS}e-9 0 100p",
                      f"meas tran current avg i(vpwr) from={1 + EVALUATE_FROM_NS}e-9 to={1 + EVALUATE_TO_NS}e-9"]
        else:
            # a node between two off devices settles through leakage alone, over a millisecond
            lines += ["tran 10e-9 2e-3 0 10e-6", "meas tran current avg i(vpwr) from=1e-3 to=1.9e-3"]
        lines += [f"let power = -current*{vdd}*1e9", f'echo "leakage {index} $&power"', "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def characterise_leakage(cell, corner, netlist, folder, pdk):
    return leakage_powers(cell, leakage_deck(cell, corner, netlist, pdk), folder)
