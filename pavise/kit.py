import os
import re
from pathlib import Path

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"


class KitError(Exception):
    pass


def root(pdk=None):
    return Path(pdk or os.environ.get("PDK_ROOT", "/opt/pdk"))


def models(section, pdk=None):
    """The lines of one section of the kit's model library, with its includes made absolute.

    A .lib line makes ngspice read the files of every section, which takes about 10 s of each process;
    the section's own lines load in under a second.
    """
    library = root(pdk) / LIBRARY
    try:
        text = library.read_text()
    except OSError as error:
        raise KitError(f"cannot read the kit's model library: {error}")
    found = re.search(rf"^\.lib\s+{re.escape(section)}\s*\n(.*?)^\.endl\s+{re.escape(section)}\s*$", text,
                      flags=re.M | re.S)
    if not found:
        raise KitError(f"{library}: no section {section}")
    lines = []
    for line in found.group(1).splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        include = re.fullmatch(r"\.include\s+(\S+)", stripped, flags=re.I)
        if include:
            path = library.parent / include.group(1).strip("\"'")
            if not path.is_file():
                raise KitError(f"{library}: section {section} includes {path}, which is missing")
            lines.append(f".include {path}")
        elif re.match(r"\.param\s", stripped, flags=re.I):
            lines.append(stripped)
        else:
            raise KitError(f"{library}: section {section} has a line this reader does not take: {stripped}")
    if not any(line.startswith(".include") for line in lines):
        raise KitError(f"{library}: section {section} includes no model file")
    return "\n".join(lines)
