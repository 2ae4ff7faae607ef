import argparse
import re
import sys
from pathlib import Path

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBoOdDhH][0-9a-fA-FxXzZ_]+|\d+|\S")
DIRECTIONS = ("input", "output", "inout")


class NetlistError(Exception):
    pass


class Netlist:
    def __init__(self):
        self.ports = {}
        self.instances = {}
        self.merged = {}

    def net(self, name):
        while self.merged.get(name, name) != name:
            name = self.merged[name]
        return name

    def join(self, first, second):
        first, second = self.net(first), self.net(second)
        if first != second:
            self.merged[second] = first

    def groups(self):
        """Each net as the set of instance pins and ports on it, nets without either left out."""
        found = {}
        for port in self.ports:
            found.setdefault(self.net(port), set()).add(("port", port))
        for instance, (_, pins) in self.instances.items():
            for pin, net in pins.items():
                found.setdefault(self.net(net), set()).add((instance, pin))
        return {frozenset(members) for members in found.values()}


def identifier(token):
    return token[1:] if token.startswith("\\") else token


def statements(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    current = []
    for token in TOKEN.findall(text):
        current.append(token)
        if token == ";" or token == "endmodule":
            yield current
            current = []
    if any(token.strip() for token in current):
        raise NetlistError(f"statement without an end: {' '.join(current[:8])}")


def signal(tokens, start):
    """A net name, with its bit select, and the index after it."""
    if start >= len(tokens) or tokens[start] in ("(", ")", ",", ";", "=", "."):
        raise NetlistError(f"a net name is missing near {' '.join(tokens[:6])}")
    name = identifier(tokens[start])
    index = start + 1
    if index < len(tokens) and tokens[index] == "[":
        close = tokens.index("]", index)
        name += "[" + "".join(tokens[index + 1:close]) + "]"
        index = close + 1
    return name, index


def declarations(netlist, tokens):
    """Ports named after a direction, in a module header or a declaration of their own."""
    direction = None
    for token in tokens:
        if token in DIRECTIONS:
            direction = token
        elif direction and (token[0].isalpha() or token[0] in "_\\") and token not in ("wire", "reg", "signed"):
            netlist.ports[identifier(token)] = direction


def instance(netlist, tokens):
    master, name = identifier(tokens[0]), identifier(tokens[1])
    if tokens[2] != "(" or tokens[-2:] != [")", ";"]:
        raise NetlistError(f"instance {name}: unparsed connection list")
    body = tokens[3:-2]
    pins = {}
    index = 0
    while index < len(body):
        if body[index] != "." or body[index + 2] != "(":
            raise NetlistError(f"instance {name}: connections must be named")
        pin = identifier(body[index + 1])
        index += 3
        if body[index] != ")":
            pins[pin], index = signal(body, index)
        if body[index] != ")":
            raise NetlistError(f"instance {name}: pin {pin} holds more than one net")
        index += 1
        if index < len(body):
            if body[index] != ",":
                raise NetlistError(f"instance {name}: unparsed connection list")
            index += 1
    if name in netlist.instances:
        raise NetlistError(f"instance {name} appears twice")
    netlist.instances[name] = (master, pins)


def read(path, top):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}")
    netlist = None
    try:
        for tokens in statements(text):
            keyword = tokens[0]
            if netlist is None:
                if keyword == "module" and identifier(tokens[1]) == top:
                    netlist = Netlist()
                    declarations(netlist, tokens)
            elif keyword == "endmodule":
                break
            elif keyword == "module":
                raise NetlistError(f"module {top} has no end")
            elif keyword in DIRECTIONS:
                declarations(netlist, tokens)
            elif keyword in ("wire", "supply0", "supply1"):
                continue
            elif keyword == "assign":
                left, index = signal(tokens, 1)
                if tokens[index] != "=":
                    raise NetlistError(f"unparsed assign to {left}")
                right, _ = signal(tokens, index + 1)
                netlist.join(left, right)
            else:
                instance(netlist, tokens)
    except (IndexError, ValueError):
        raise NetlistError(f"{path}: unparsed statement")
    except NetlistError as error:
        raise NetlistError(f"{path}: {error}")
    if netlist is None:
        raise NetlistError(f"{path}: no module {top}")
    if not netlist.instances:
        raise NetlistError(f"{path}: module {top} holds no instance")
    return netlist


def describe(members):
    return ", ".join(sorted(name if kind == "port" else f"{kind}/{name}" for kind, name in members))


def compare(mapped, routed):
    """Every way in which the routed netlist is not the mapped one."""
    problems = []
    for port in sorted(set(mapped.ports) | set(routed.ports)):
        if mapped.ports.get(port) != routed.ports.get(port):
            problems.append(f"port {port}: {mapped.ports.get(port, 'absent')} in the mapped netlist, "
                            f"{routed.ports.get(port, 'absent')} in the routed one")
    for name in sorted(set(mapped.instances) | set(routed.instances)):
        before = mapped.instances.get(name, ("absent",))[0]
        after = routed.instances.get(name, ("absent",))[0]
        if before != after:
            problems.append(f"instance {name}: {before} in the mapped netlist, {after} in the routed one")
    if problems:
        return problems
    for members in sorted(mapped.groups() - routed.groups(), key=describe):
        problems.append(f"net of {describe(members)} is split or joined in the routed netlist")
    for members in sorted(routed.groups() - mapped.groups(), key=describe):
        problems.append(f"routed net of {describe(members)} is not in the mapped netlist")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m checks.block_netlist")
    parser.add_argument("mapped", type=Path)
    parser.add_argument("routed", type=Path)
    parser.add_argument("--top", default="keyed_match")
    arguments = parser.parse_args(argv)
    try:
        mapped, routed = read(arguments.mapped, arguments.top), read(arguments.routed, arguments.top)
    except NetlistError as error:
        print(f"block-netlist: {error}", file=sys.stderr)
        return 1
    problems = compare(mapped, routed)
    for problem in problems:
        print(f"block-netlist: {problem}", file=sys.stderr)
    if problems:
        print(f"block-netlist: FAIL, {len(problems)} difference(s) between {arguments.mapped} and {arguments.routed}",
              file=sys.stderr)
        return 1
    print(f"block-netlist: {len(routed.instances)} instances and {len(routed.groups())} nets as mapped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
