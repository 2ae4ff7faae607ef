import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from pavise import configuration

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "block" / "sta.tcl"
STA = ("sta", "-no_init", "-no_splash", "-exit")

# race, its label and the checks that time it
RACES = {
    "input": ("input latches close before the domino clock rises, by the domino inputs' setup and hold",
              ("setup", "hold")),
    "output": ("output latch closes before a domino output falls, by the output latch's hold", ("hold",)),
}

ANNOTATION = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
SECTION = re.compile(r"^section (\S+)(?: (\S+))?$")
HEADER = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type): (\S.*)$")
COLUMNS = re.compile(r"^\s*(?:Cap\s+)?(?:Slew\s+)?Delay\s+Time\s+Description$")
RULE = re.compile(r"^-+$")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$")
ROW = re.compile(r"^\s*((?:-?\d+\.\d+\s+){1,4})(?:([v^])\s+)?(\S.*)$")
PIN = re.compile(r"^\S+ \([^()\s]+\)$")
STEP = re.compile(r"^(clock \S+ \((rise|fall) edge\)|clock source latency"
                  r"|clock network delay \((ideal|propagated)\)|clock reconvergence pessimism|clock uncertainty"
                  r"|time given to startpoint|time borrowed from endpoint|input external delay|output external delay"
                  r"|data arrival time|data required time|library (setup|hold) time)$")
BORROW = re.compile(r"^\S.*?\s+-?\d+\.\d+$")


class ReportError(Exception):
    pass


@dataclass
class TimedPath:
    race: str
    check: str
    slack: float
    startpoint: str
    endpoint: str
    pins: list

    def name(self):
        return " > ".join(self.pins)


def sections(text):
    """Lines of each section that sta.tcl printed, by race and check; everything before the first is left out."""
    found = {}
    current = None
    ended = False
    for line in text.splitlines():
        match = SECTION.match(line)
        if match:
            if match.group(1) == "end" and match.group(2) is None:
                ended = True
                current = None
                continue
            current = (match.group(1), match.group(2))
            if current in found:
                raise ReportError(f"section {' '.join(current)} is printed twice")
            found[current] = []
        elif current is not None:
            found[current].append(line)
    if not ended:
        raise ReportError("the report stops before its end; sta.tcl did not finish")
    return found


def timed_path(race, check, lines):
    """The one path of a section, as OpenSTA's report_checks writes it in full."""
    if any(line.strip() == "No paths found." for line in lines):
        raise ReportError(f"{race} {check}: STA timed no path, so the race is not checked")

    headers = {}
    pins = []
    edges = []
    slack = None
    check_rows = []
    arrival_done = False
    borrowing = False
    for line in lines:
        if not line.strip() or RULE.match(line.strip()) or COLUMNS.match(line):
            continue
        header = HEADER.match(line)
        if header:
            if header.group(1) in headers:
                raise ReportError(f"{race} {check}: more than one path in the section")
            headers[header.group(1)] = header.group(2)
            continue
        if line.strip() == "Time Borrowing Information":
            borrowing = True
            continue
        if borrowing and BORROW.match(line.strip()):
            continue
        match = SLACK.match(line)
        if match:
            value = float(match.group(1))
            if (match.group(2) == "VIOLATED") != (value < 0):
                raise ReportError(f"{race} {check}: slack {value} marked {match.group(2)}")
            slack = value
            continue
        row = ROW.match(line)
        if not row or not (PIN if row.group(2) else STEP).match(row.group(3)):
            raise ReportError(f"{race} {check}: unparsed line {line.strip()!r}")
        description = row.group(3)
        if description.startswith("library ") and description.endswith(" time"):
            check_rows.append(description)
        if description == "data arrival time":
            arrival_done = True
        elif row.group(2) and not arrival_done:
            pins.append(description.split()[0])
            edges.append(row.group(2))

    for name in ("Startpoint", "Endpoint", "Path Type"):
        if name not in headers:
            raise ReportError(f"{race} {check}: no {name} line")
    if slack is None:
        raise ReportError(f"{race} {check}: no slack line")
    expected = "max" if check == "setup" else "min"
    if headers["Path Type"] != expected:
        raise ReportError(f"{race} {check}: path type {headers['Path Type']}, where {expected} times a {check}")
    if check_rows != [f"library {check} time"]:
        raise ReportError(f"{race} {check}: the path ends in {check_rows or 'no check'}, not a library {check} time")
    if not pins:
        raise ReportError(f"{race} {check}: no pins on the path")
    if edges[-1] != "v":
        raise ReportError(f"{race} {check}: {pins[-1]} rises, where each race ends in a falling signal")
    return TimedPath(race, check, slack, headers["Startpoint"], headers["Endpoint"], pins)


def annotation(lines):
    """Fails unless every driver of the netlist has its parasitics from the SPEF."""
    counts = {}
    for line in lines:
        if not line.strip():
            continue
        match = ANNOTATION.match(line.strip())
        if not match or match.group(2) in counts:
            raise ReportError(f"parasitics: unparsed line {line.strip()!r}")
        counts[match.group(2)] = int(match.group(1))
    for kind in ("unannotated", "partially unannotated"):
        if kind not in counts:
            raise ReportError(f"parasitics: no count of {kind} drivers")
        if counts[kind]:
            raise ReportError(f"parasitics: {counts[kind]} {kind} drivers, so the SPEF does not cover the netlist")


def parse(text, spef=False):
    """The worst path of each race in one corner's report; with a SPEF, its annotation is checked too."""
    found = sections(text)
    if spef:
        if ("parasitics", None) not in found:
            raise ReportError("no section parasitics, so the SPEF's annotation is not checked")
        annotation(found.pop(("parasitics", None)))
    expected = {(race, check) for race, (_, checks) in RACES.items() for check in checks}
    unknown = sorted(set(found) - expected)
    if unknown:
        raise ReportError(f"unknown section {' '.join(unknown[0])}")
    worst = {}
    for race, (_, checks) in RACES.items():
        for check in checks:
            if (race, check) not in found:
                raise ReportError(f"no section {race} {check}")
            path = timed_path(race, check, found[(race, check)])
            if race not in worst or path.slack < worst[race].slack:
                worst[race] = path
    return worst


def passes(path):
    return path.slack > 0


def corners():
    """Each Liberty corner of signoff's configuration, with its Liberty files."""
    table = configuration.load().get("corner")
    if not isinstance(table, list) or not table:
        raise configuration.ConfigurationError("signoff/pavise.toml: no [[corner]]")
    found = []
    for corner in table:
        libraries = corner.get("lib") if isinstance(corner, dict) else None
        if not isinstance(libraries, list) or not libraries:
            raise configuration.ConfigurationError(f"signoff/pavise.toml: corner {corner!r} has no lib")
        found.append((corner["name"], [ROOT / library for library in libraries]))
    return found


def run_sta(command, libraries, netlist, spef, sdc, top):
    environment = dict(os.environ, LIBERTY=" ".join(str(library) for library in libraries),
                       NETLIST=str(netlist), SDC=str(sdc), SPEF=str(spef or ""), TOP=top)
    result = subprocess.run([*command, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def main(argv=None):
    parser = argparse.ArgumentParser(prog="block_sta",
                                     description="slack of the block's two races at each Liberty corner")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "block" / "keyed_match.v")
    parser.add_argument("--spef", type=Path)
    parser.add_argument("--sdc", type=Path, default=ROOT / "block" / "block.sdc")
    parser.add_argument("--top", default="keyed_match")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "block" / "sta")
    parser.add_argument("--sta", default=" ".join(STA), help="the OpenSTA command that runs sta.tcl")
    arguments = parser.parse_args(argv)

    if not arguments.netlist.is_file():
        print(f"block-sta: no netlist {arguments.netlist}; make block-netlist writes it")
        return 1
    try:
        corner_list = corners()
    except configuration.ConfigurationError as error:
        print(f"block-sta: {error}")
        return 1

    arguments.out.mkdir(parents=True, exist_ok=True)
    rows = []
    errors = []
    for corner, libraries in corner_list:
        status, text = run_sta(arguments.sta.split(), libraries, arguments.netlist, arguments.spef,
                               arguments.sdc, arguments.top)
        log = arguments.out / f"{corner}.log"
        log.write_text(f"# written by checks/block_sta.py: {arguments.sta} block/sta.tcl on {arguments.netlist}\n"
                       + text)
        try:
            if status != 0:
                last = text.strip().splitlines()[-1] if text.strip() else "no output"
                raise ReportError(f"sta exited {status}: {last}")
            worst = parse(text, spef=arguments.spef is not None)
        except ReportError as error:
            errors.append(f"{corner}: {error} ({log})")
            continue
        rows.extend((corner, path) for path in worst.values())

    for race, (label, _) in RACES.items():
        print(f"{race}: {label}")
    print(f"{'corner':<14}{'race':<8}{'check':<7}{'slack (ns)':>10}  {'verdict':<9}worst path")
    for corner, path in rows:
        verdict = "pass" if passes(path) else "FAIL"
        print(f"{corner:<14}{path.race:<8}{path.check:<7}{path.slack:>10.4f}  {verdict:<9}{path.name()}")
    for error in errors:
        print(f"error: {error}")

    failed = sum(not passes(path) for _, path in rows)
    if errors:
        print(f"block-sta: {len(errors)} of {len(corner_list)} corners not timed; logs in {arguments.out}")
        return 1
    if failed:
        print(f"block-sta: {failed} of {len(rows)} races without positive slack; logs in {arguments.out}")
        return 1
    print(f"block-sta: all {len(rows)} races have positive slack; logs in {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
