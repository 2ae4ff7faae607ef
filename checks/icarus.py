import subprocess
from pathlib import Path

from pavise import configuration

# Icarus applies the specify path delays but skips $setuphold and $width, which the block's STA covers
FLAGS = ["-g2012", "-gspecify"]

# a guard against a hung simulator, not a limit on the check
GUARD_SECONDS = 600


class SimulationError(Exception):
    pass


def models(folder, cells):
    """The Verilog model of each cell, cells/NAME/NAME.v under the folder."""
    paths = [Path(folder) / cell / f"{cell}.v" for cell in cells]
    for path in paths:
        if not path.is_file():
            raise SimulationError(f"{path}: no model")
    return paths


def library_cells():
    try:
        return configuration.cells()
    except configuration.ConfigurationError as error:
        raise SimulationError(str(error))


def execute(command, log):
    try:
        result = subprocess.run([str(part) for part in command], capture_output=True, text=True,
                                timeout=GUARD_SECONDS)
    except FileNotFoundError:
        raise SimulationError(f"{command[0]} is not on PATH")
    except PermissionError:
        raise SimulationError(f"{command[0]} cannot be run")
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{Path(str(command[0])).name} did not finish within {GUARD_SECONDS} s")
    log.write_text(result.stdout + result.stderr)
    name = Path(str(command[0])).name
    if result.returncode < 0:
        raise SimulationError(f"{name} stopped on signal {-result.returncode}; see {log}")
    if result.returncode:
        errors = [line for line in result.stderr.splitlines() if "Timing checks are not supported" not in line]
        raise SimulationError(f"{name} exited with {result.returncode}: " + " / ".join(errors[-5:] or ["no message"]))
    return result.stdout


def simulate(sources, top, work, parameters=None, iverilog="iverilog", vvp="vvp"):
    """Standard output of one Icarus run of the top module."""
    for source in sources:
        if not Path(source).is_file():
            raise SimulationError(f"{source}: no such file")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{top}.vvp"
    image.unlink(missing_ok=True)

    overrides = [f"-P{top}.{name}={value}" for name, value in (parameters or {}).items()]
    execute([iverilog, *FLAGS, *overrides, "-s", top, "-o", image, *sources], work / "iverilog.log")
    if not image.is_file():
        raise SimulationError(f"{Path(str(iverilog)).name} wrote no {image}")
    return execute([vvp, "-n", image], work / "vvp.log")
