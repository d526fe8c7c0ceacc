"""Corner headers for ngspice, read from the locked limits file."""
import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "rxlane.limits.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "asap7" / "models" / "ngspice"
OSDI = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"


def corners(limits=LIMITS):
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def corner(name, wscale=None, limits=LIMITS):
    table = corners(limits)
    if name not in table:
        raise KeyError(f"unknown corner {name!r}; known: {', '.join(table)}")
    entry = dict(table[name])
    params = dict(entry.get("params", {}))
    if wscale is not None:
        params["wscale"] = wscale
    entry["params"] = params
    return entry


def header(name, wscale=None, seed=1):
    """The same lines that signoff writes into $SIGNOFF_HEADER."""
    entry = corner(name, wscale)
    model = MODELS / f"7nm_{entry['process'].upper()}.pm"
    lines = [
        f"* {name}",
        f".include {model}",
        f".option seed={seed}",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]
    for key, value in entry["params"].items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def from_environment():
    """Corner header, netlist and values when run by signoff, else None."""
    head = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not head or not netlist:
        return None
    return {
        "header": Path(head).read_text(),
        "netlist": Path(netlist).read_text(),
        "corner": os.environ.get("SIGNOFF_CORNER", "tt"),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "wscale": float(os.environ.get("SIGNOFF_WSCALE", "1")),
        "dir": Path(os.environ.get("SIGNOFF_DIR", ".")),
    }
