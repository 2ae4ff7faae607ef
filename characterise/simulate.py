import re
import subprocess
from pathlib import Path

from pavise import configuration, kit

# kit thresholds: delays at 50%, slews from 20% to 80% of the supply
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
RAMP = SLEW_HIGH - SLEW_LOW


class SimulationError(Exception):
    pass


def header(corner, pdk, title):
    try:
        models = kit.models(corner["process"], pdk)
    except kit.KitError as error:
        raise SimulationError(str(error))
    return "\n".join([
        title,
        models,
        configuration.spice_options(),
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ])


def pwl(events, name):
    """PWL source from (time, level) pairs; time and level are spice expressions."""
    points = " ".join(f"{{{time}}} {{{level}}}" for time, level in events)
    return f"v{name.lower()} {name} 0 pwl({points})"


def run(deck, folder, name):
    """Run one deck in its own folder; stop with the deck named on any failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{path}: ngspice exited {result.returncode}")
    errors = [line for line in output.splitlines() if re.match(r"^\s*(error|.*measure.*failed)", line, flags=re.I)]
    if errors:
        raise SimulationError(f"{path}: {errors[0].strip()}")
    return output


def records(output, path, tag, fields):
    """Lines 'tag a b c' of numbers, as dictionaries of the named fields."""
    found = []
    for line in output.splitlines():
        parts = line.split()
        if not parts or parts[0] != tag:
            continue
        if len(parts) != len(fields) + 1:
            raise SimulationError(f"{path}: unparsed line: {line}")
        try:
            found.append(dict(zip(fields, (float(value) for value in parts[1:]))))
        except ValueError:
            raise SimulationError(f"{path}: unparsed line: {line}")
    return found
