#!/usr/bin/env python3
# ============================================================================
#  spice_netlist.py    Yosys JSON netlist to a SPICE subcircuit
# ============================================================================
"""Write a mapped Yosys netlist as a SPICE subcircuit of kit standard cells.

Each instance lists its nets in the port order of the kit's own SPICE cell.
VPWR and VPB go to VDD, VGND and VNB to VSS.
"""

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLY_NETS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
LINE_WIDTH = 78


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
#  Kit cells
# ----------------------------------------------------------------------------
def read_cell_ports(spice_path):
    """Return {cell: [ports]} from the .subckt lines of a SPICE library."""
    text = Path(spice_path).read_text()
    joined = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in joined.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = [f for f in fields[2:] if "=" not in f]
    if not ports:
        raise NetlistError(f"no .subckt found in {spice_path}")
    return ports


# ----------------------------------------------------------------------------
#  Net names
# ----------------------------------------------------------------------------
def clean_name(name):
    name = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
    return name.strip("_") or "net"


def bit_names(module):
    """Map every bit number to one SPICE net name, ports first."""
    names = {}
    taken = {"VDD", "VSS", "0"}

    def claim(bit, wanted):
        name = wanted
        suffix = 1
        while name in taken:
            name = f"{wanted}_{suffix}"
            suffix += 1
        taken.add(name)
        names[bit] = name

    for port, info in module["ports"].items():
        bits = info["bits"]
        if len(bits) != 1:
            raise NetlistError(f"port {port} has {len(bits)} bits; split ports first")
        bit = bits[0]
        if not isinstance(bit, int):
            raise NetlistError(f"port {port} is tied to constant {bit}")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {port} share one net")
        if port in taken:
            raise NetlistError(f"port name {port} clashes with a supply name")
        taken.add(port)
        names[bit] = port

    # Public names before the ones Yosys made up, each group sorted for a
    # stable netlist.
    netnames = sorted(module["netnames"].items(),
                      key=lambda item: (item[1].get("hide_name", 0), item[0]))
    for netname, info in netnames:
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            if info.get("hide_name", 0):
                claim(bit, f"n{bit}")
            else:
                base = clean_name(netname)
                claim(bit, base if len(bits) == 1 else f"{base}_{index}")
    return names


# ----------------------------------------------------------------------------
#  Netlist
# ----------------------------------------------------------------------------
def pick_top(modules, top):
    if top is not None:
        if top not in modules:
            raise NetlistError(f"module {top} not found in the JSON netlist")
        return top
    tops = [name for name, module in modules.items()
            if str(module.get("attributes", {}).get("top", "0")).strip("0") != ""]
    if len(tops) != 1:
        raise NetlistError(f"cannot tell the top module ({len(tops)} marked); give --top")
    return tops[0]


def wrap(words):
    lines = []
    current = words[0]
    for word in words[1:]:
        if len(current) + 1 + len(word) > LINE_WIDTH:
            lines.append(current)
            current = "+ " + word
        else:
            current += " " + word
    lines.append(current)
    return lines


def build_netlist(design, cell_ports, top=None, source="", script="scripts/spice_netlist.py"):
    modules = design.get("modules")
    if not isinstance(modules, dict) or not modules:
        raise NetlistError("no modules in the JSON netlist")
    top = pick_top(modules, top)
    module = modules[top]
    names = bit_names(module)

    instances = []
    used_instance_names = set()
    for index, (cell_name, cell) in enumerate(module["cells"].items(), start=1):
        cell_type = cell["type"]
        if cell_type not in cell_ports:
            raise NetlistError(f"cell {cell_name} has type {cell_type}, which is not a kit cell")
        connections = cell["connections"]
        unknown = set(connections) - set(cell_ports[cell_type])
        if unknown:
            raise NetlistError(f"cell {cell_name} ({cell_type}) has pins {sorted(unknown)} "
                               "that the kit cell lacks")

        if cell.get("hide_name", 0):
            instance = f"X{index}"
        else:
            instance = "X" + clean_name(cell_name)
        if instance in used_instance_names:
            instance = f"{instance}_{index}"
        used_instance_names.add(instance)

        nets = []
        for port in cell_ports[cell_type]:
            if port in SUPPLY_NETS:
                nets.append(SUPPLY_NETS[port])
                continue
            bits = connections.get(port)
            if bits is None or len(bits) == 0:
                # An unused output, such as the spare side of a tie cell
                nets.append(f"unconnected_{instance[1:]}_{port}")
                continue
            if len(bits) != 1:
                raise NetlistError(f"pin {port} of {cell_name} has {len(bits)} bits")
            bit = bits[0]
            if not isinstance(bit, int):
                raise NetlistError(f"pin {port} of {cell_name} is tied to constant '{bit}'; "
                                   "map constants to tie cells first")
            nets.append(names[bit])
        instances.append(wrap([instance] + nets + [cell_type]))

    ports = list(module["ports"]) + ["VDD", "VSS"]
    title = f"{top}.spice"
    lines = [
        "* " + "=" * 76,
        f"*  {title:<16} generated by {script}, do not edit",
        "* " + "=" * 76,
    ]
    if source:
        lines.append(f"* Source: {source}, {len(instances)} cells")
    lines.append("")
    lines += wrap([".subckt", top] + ports)
    for instance in instances:
        lines += instance
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("json", help="Yosys JSON netlist (write_json)")
    parser.add_argument("--cells", required=True, help="kit standard-cell SPICE library")
    parser.add_argument("--top", help="module to write (default: the one marked top)")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    args = parser.parse_args(argv)

    try:
        with open(args.json) as handle:
            design = json.load(handle)
        netlist = build_netlist(design, read_cell_ports(args.cells), args.top,
                                source=Path(args.json).name)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"spice_netlist: {error}", file=sys.stderr)
        return 1

    Path(args.output).write_text(netlist)
    return 0


if __name__ == "__main__":
    sys.exit(main())
