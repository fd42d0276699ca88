"""What the flattened loop deck holds inside the IP: kit devices and estimated wire loads only."""

import re

DEVICE_MODELS = {"sg13g2_lv_nmos_psp", "sg13g2_lv_pmos_psp", "res_rppd"}
CAPACITOR_MODEL = "cmim_core"
WIRE = re.compile(r"^cw(_\w+|\d+)$")

# the extraction ties every net that only resistors reach to ground through 1e15 ohm
FLOAT = re.compile(r"^rfloat\d+$")
FLOAT_OHMS = 1e12
LINE = re.compile(r"^\s*\d+\s*:\s*([a-z])\.(\S+)\s+(.*)$", re.I)


class NetlistError(RuntimeError):
    """A listing that cannot be read as ngspice's expanded deck."""


def foreign_elements(listing, instance="xpll"):
    """Elements under `instance` in ngspice's `listing expand` that are neither kit devices nor wire loads.

    Kit devices are the PSP transistors and rppd resistors (OSDI instances), the cap_cmim core and the
    series resistor inside each cap_cmim. Wire loads are plain capacitors named cw_* (estimated in a
    schematic) or cw followed by a number (extracted from a layout). The extraction's rfloat resistors of
    at least 1e12 ohm are passed too.
    """
    elements = []
    for line in listing.splitlines():
        match = LINE.match(line)
        if match and match.group(2).lower().startswith(instance.lower() + "."):
            # models local to a kit subcircuit are listed as instance:model
            kind, path = match.group(1).lower(), match.group(2).lower()
            rest = [word.rsplit(":", 1)[-1] for word in match.group(3).lower().split()]
            elements.append((kind, path, rest))
    if not elements:
        raise NetlistError(f"the listing holds no element under {instance}")

    capacitor_parents = {path.rsplit(".", 1)[0] for kind, path, rest in elements if kind == "c" and CAPACITOR_MODEL in rest}
    foreign = []
    for kind, path, rest in elements:
        parent, leaf = path.rsplit(".", 1)
        if kind == "n" and DEVICE_MODELS & set(rest):
            continue
        if kind == "c" and (CAPACITOR_MODEL in rest or WIRE.match(leaf)):
            continue
        if kind == "r" and leaf == "r1" and parent in capacitor_parents:
            continue
        if kind == "r" and FLOAT.match(leaf) and _ohms(rest) >= FLOAT_OHMS:
            continue
        foreign.append(f"{kind}.{path}")
    return foreign, len(elements)


def _ohms(words):
    """The value of a plain resistor from its listing words, or 0 when none is readable."""
    for word in reversed(words):
        try:
            return float(word.removeprefix("r=").replace("meg", "e6").rstrip("ohm"))
        except ValueError:
            continue
    return 0.0
