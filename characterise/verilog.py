import re
from pathlib import Path

MARK = "// specify block written by make liberty from the tt tables"


def middle(points, slews, loads, key):
    """A table's value at its middle slew and load, in ns."""
    return points[(slews[len(slews) // 2], loads[len(loads) // 2])][key] * 1e9


def specify(cell, result, slews, constraint_slews):
    loads = cell["loads"]
    delays = {}
    # state-dependent arcs give the path their slowest state
    for arc, points in zip(cell["arcs"], result["arcs"]):
        edges = delays.setdefault((arc["related"], arc["type"], arc["pin"]), {})
        edges[arc["out_edge"]] = max(edges.get(arc["out_edge"], 0.0), middle(points, slews, loads, "delay"))
    lines = [f"    {MARK}", "    specify"]
    domino = cell.get("domino")
    for (related, kind, pin), edges in delays.items():
        rise, fall = edges.get("rise"), edges.get("fall")
        if domino and related != domino["clock"] and rise is not None and fall is None:
            # a domino input moves Y only as it rises
            lines.append(f"        ({related} => {pin}) = {rise:.3f};")
            continue
        if rise is None or fall is None:
            raise ValueError(f"{cell['name']}: {related} to {pin} lacks an edge")
        path = f"({related} => {pin})"
        if kind == "rising_edge":
            path = f"(posedge {related} => ({pin} +: {cell['latch']['data_in']}))"
        lines.append(f"        {path} = ({rise:.3f}, {fall:.3f});")
    constraints = cell.get("constraints")
    if constraints:
        middle_slew = constraint_slews[len(constraint_slews) // 2]
        clock_edge = "negedge" if constraints["edge"] == "fall" else "posedge"
        for edge, data_edge in (("rise", "posedge"), ("fall", "negedge")):
            setup = result["constraints"][("setup", edge)][(middle_slew, middle_slew)]
            hold = result["constraints"][("hold", edge)][(middle_slew, middle_slew)]
            lines.append(f"        $setuphold({clock_edge} {constraints['clock']}, {data_edge} {constraints['data']}, "
                         f"{setup:.3f}, {hold:.3f});")
    if domino:
        middle_slew = constraint_slews[len(constraint_slews) // 2]
        for pin in domino["sides"]:
            setup = result["constraints"][("setup", pin)][(middle_slew, middle_slew)]
            hold = result["constraints"][("hold", pin)][(middle_slew, middle_slew)]
            lines.append(f"        $setuphold(posedge {domino['clock']}, negedge {pin}, {setup:.3f}, {hold:.3f});")
    if "pulse" in cell:
        width = result["pulse"][constraint_slews[len(constraint_slews) // 2]]
        lines.append(f"        $width(posedge {cell['pulse']}, {width:.3f});")
    lines.append("    endspecify")
    return lines


def write_specify(source, target, block):
    """The model with the block before endmodule, in place of an earlier one."""
    text = Path(source).read_text()
    pattern = re.compile(r"    " + re.escape(MARK) + r"\n.*?    endspecify\n\n", flags=re.S)
    text = pattern.sub("", text)
    if text.count("\nendmodule") != 1:
        raise ValueError(f"{source}: no single endmodule")
    text = text.replace("\nendmodule", "\n" + "\n".join(block) + "\n\nendmodule", 1)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(text)
