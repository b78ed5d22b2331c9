#!/usr/bin/env python3
"""Total gate width of the low-voltage NMOS and PMOS under the poptile top level, from the
project's netlists and the kit's standard-cell netlist, for the standby leakage budget."""

import os
import re
import sys

root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
cells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
scale = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}


def micrometres(text):
    match = re.fullmatch(r"([0-9.eE+-]+?)([unpm]?)", text)
    if not match:
        sys.exit(f"device_widths: cannot read the width {text}")
    return float(match.group(1)) * scale[match.group(2)]


def read(path, subcircuits):
    lines = []
    with open(path) as netlist:
        for line in netlist:
            line = line.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    name = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            subcircuits[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0].lower() == "x":
            subcircuits[name].append(words)


def widths(name, subcircuits, memo):
    if name in memo:
        return memo[name]
    total = {"nmos": 0.0, "pmos": 0.0}
    for words in subcircuits[name]:
        options = dict(word.split("=", 1) for word in words if "=" in word)
        positional = [word for word in words if "=" not in word]
        model = positional[-1]
        count = int(float(options.get("m", "1")))
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            total[model[-4:]] += count * micrometres(options["w"])
        elif model in subcircuits:
            inner = widths(model, subcircuits, memo)
            for kind in total:
                total[kind] += count * inner[kind]
        elif not model.startswith(("cap_", "rppd", "rsil", "rhigh")):
            sys.exit(f"device_widths: {name} holds {model}, which is neither a device counted nor a subcircuit read")
    memo[name] = total
    return total


subcircuits = {}
read(cells, subcircuits)
for file in sorted(os.listdir(os.path.join(root, "circuits"))):
    if file.endswith(".sp"):
        read(os.path.join(root, "circuits", file), subcircuits)
total = widths("poptile", subcircuits, {})
print(f"nmos_um = {total['nmos']:.0f}")
print(f"pmos_um = {total['pmos']:.0f}")
