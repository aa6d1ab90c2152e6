# ==============================================================================
# cdac.py                        CDAC capacitance from the netlist
# ==============================================================================
"""Each bit's capacitance summed over its cap_cmim instances.

A unit contributes CJ w l + CJSW 2 (w + l), with w and l in um, where CJ is
the kit's cap_carea of the corner and CJSW its perimeter term.
"""

import os
import re
import sys
from pathlib import Path

CORNER_LIBRARY = {"tt": "cap_typ", "slow": "cap_wcs", "fast": "cap_bcs"}
INSTANCE = re.compile(r"^x\S+\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$", re.I)
SIZE = re.compile(r"\b([wlm])\s*=\s*([0-9.eE+-]+)(u?)", re.I)


class NetlistError(ValueError):
    """The netlist or the kit's model file cannot give a capacitance."""


# ------------------------------------------------------------------ kit
def kit_models():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def area_coefficient(library, models=None):
    """cap_carea of one .LIB section of cornerCAP.lib, in F/um2."""
    text = ((models or kit_models()) / "cornerCAP.lib").read_text()
    section = re.search(rf"^\.LIB {library}\s*$(.*?)^\.ENDL", text, re.M | re.S)
    if not section:
        raise NetlistError(f"no section {library} in cornerCAP.lib")
    value = re.search(r"cap_carea\s*=\s*([0-9.eE*+-]+)", section.group(1))
    if not value:
        raise NetlistError(f"no cap_carea in section {library}")
    factors = [float(part) for part in value.group(1).split("*")]
    product = 1.0
    for factor in factors:
        product *= factor
    return product


def perimeter_coefficient(models=None):
    """CJSW of the cmim_core model, in F/um."""
    text = ((models or kit_models()) / "capacitors_mod.lib").read_text()
    value = re.search(r"\.model\s+cmim_core\s+C\s*\(.*?CJSW\s*=\s*([0-9.eE+-]+)", text, re.S)
    if not value:
        raise NetlistError("no CJSW for cmim_core in capacitors_mod.lib")
    return float(value.group(1))


# ------------------------------------------------------------------ netlist
def units(netlist_text, subckt="cdac_array"):
    """{bottom net: [(w_um, l_um), ...]} for the top plate's instances."""
    body = re.search(rf"^\.subckt {subckt} (\S+).*?$(.*?)^\.ends", netlist_text, re.M | re.S)
    if not body:
        raise NetlistError(f"no subcircuit {subckt}")
    top = body.group(1)
    bits = {}
    for line in body.group(2).splitlines():
        match = INSTANCE.match(line.strip())
        if not match:
            continue
        plus, minus, parameters = match.groups()
        if plus != top:
            raise NetlistError(f"{line.strip()}: first pin is not the top plate")
        sizes = {}
        for key, value, micro in SIZE.findall(parameters):
            key = key.lower()
            scale = 1.0 if key == "m" or micro else 1e6
            sizes[key] = float(value) * scale
        if sizes.get("m", 1.0) != 1.0:
            raise NetlistError(f"{line.strip()}: a matched unit must not use m")
        if "w" not in sizes or "l" not in sizes:
            raise NetlistError(f"{line.strip()}: no w or l")
        bits.setdefault(minus, []).append((sizes["w"], sizes["l"]))
    if not bits:
        raise NetlistError(f"no cap_cmim in {subckt}")
    return bits


def bit_capacitance(netlist_text, corner, models=None):
    area = area_coefficient(CORNER_LIBRARY[corner], models)
    perimeter = perimeter_coefficient(models)
    return {net: sum(area * w * l + perimeter * 2 * (w + l) for w, l in sizes)
            for net, sizes in units(netlist_text).items()}


def main():
    path = Path(sys.argv[1] if len(sys.argv) > 1 else "build/netlist/cdac_array.spice")
    text = path.read_text()
    for corner in CORNER_LIBRARY:
        bits = bit_capacitance(text, corner)
        counts = {net: len(sizes) for net, sizes in units(text).items()}
        order = sorted(bits, key=lambda net: -counts[net])
        print(f"{corner}: side {sum(bits.values()) * 1e12:.3f} pF, "
              + ", ".join(f"{net} {counts[net]}" for net in order))
    return 0


if __name__ == "__main__":
    sys.exit(main())
