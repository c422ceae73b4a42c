#!/usr/bin/env python3
"""Write a Yosys JSON netlist of kit standard cells as a SPICE subcircuit.

The kit's cells are instantiated by their SPICE subcircuit names, with the
pins in the order of the .subckt lines of the kit's sg13g2_stdcell.spice
(Yosys' write_spice takes its own order).  The cell's supply pins VDD and
VSS go to the subcircuit's vdd and vss ports, which follow the logic ports.
Cells whose kit subcircuit holds no device (fillers) are left out.

Usage: cells_to_spice.py NETLIST.json KIT_STDCELL.spice OUT.sp [--name NAME] [--ports P1,P2,...]
"""

import argparse
import json
import re
import sys

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


def kit_pin_orders(path):
    """Map each .subckt name in the kit file to its list of pins, and list those with no device."""
    orders = {}
    empty = set()
    current = None
    with open(path) as f:
        for line in f:
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                current = words[1]
                orders[current] = words[2:]
                empty.add(current)
            elif words and words[0].lower() == ".ends":
                current = None
            elif current and words and words[0][0] not in "*+.":
                empty.discard(current)
    return orders, empty


def spice_name(name):
    """A net name that SPICE reads as one token."""
    name = name.lstrip("\\")
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "n"


def convert(netlist, orders, empty, top):
    modules = netlist["modules"]
    if top is None:
        tops = [m for m, v in modules.items()
                if v.get("attributes", {}).get("top") and "blackbox" not in v.get("attributes", {})]
        if len(tops) != 1:
            sys.exit(f"cells_to_spice: cannot tell the top module among {sorted(modules)}")
        top = tops[0]
    mod = modules[top]

    # Net names: ports first, then public wires, then a generated name.
    names = {}
    used = set(SUPPLIES.values())
    port_order = []
    for pname, port in mod["ports"].items():
        bits = port["bits"]
        for i, bit in enumerate(bits):
            if isinstance(bit, str):
                sys.exit(f"cells_to_spice: port {pname} is tied to constant {bit}")
            net = spice_name(pname if len(bits) == 1 else f"{pname}_{i}")
            if bit in names:
                sys.exit(f"cells_to_spice: ports {names[bit]} and {net} share a net; buffer one (insbuf)")
            if net in used:
                sys.exit(f"cells_to_spice: port name {net} clashes")
            names[bit] = net
            used.add(net)
            port_order.append(net)
    for wname, wire in sorted(mod["netnames"].items(), key=lambda kv: (kv[1].get("hide_name", 0), kv[0])):
        bits = wire["bits"]
        for i, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            base = f"n{bit}" if wire.get("hide_name") else spice_name(wname if len(bits) == 1 else f"{wname}_{i}")
            net = base
            k = 1
            while net in used:
                net = f"{base}_{k}"
                k += 1
            names[bit] = net
            used.add(net)

    lines = []
    dangling = 0
    counts = {}
    skipped = {}
    index = 0
    for iname, cell in sorted(mod["cells"].items(), key=lambda kv: (kv[1].get("hide_name", 0), kv[1]["type"], kv[0])):
        ctype = cell["type"]
        if ctype not in orders:
            sys.exit(f"cells_to_spice: cell {iname} of type {ctype} is not in the kit's SPICE file")
        if ctype in empty:
            skipped[ctype] = skipped.get(ctype, 0) + 1
            continue
        conns = cell["connections"]
        args = []
        for pin in orders[ctype]:
            if pin in SUPPLIES:
                args.append(SUPPLIES[pin])
                continue
            bits = conns.get(pin)
            if not bits:
                # An output that the logic leaves open (such as an unused Q_N).
                dangling += 1
                args.append(f"open{dangling}")
                continue
            if len(bits) != 1:
                sys.exit(f"cells_to_spice: pin {pin} of {iname} has {len(bits)} bits")
            bit = bits[0]
            if isinstance(bit, str):
                sys.exit(f"cells_to_spice: pin {pin} of {iname} is tied to constant {bit}; map it to a tie cell")
            args.append(names[bit])
        extra = set(conns) - set(orders[ctype])
        if extra:
            sys.exit(f"cells_to_spice: {iname} ({ctype}) has pins {sorted(extra)} that the kit cell lacks")
        if cell.get("hide_name"):
            index += 1
            inst = f"Xc{index}"
        else:
            inst = "X" + spice_name(iname)
        lines.append(f"{inst} {' '.join(args)} {ctype}")
        counts[ctype] = counts.get(ctype, 0) + 1
    return top, port_order, lines, counts, skipped


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("kit_spice")
    ap.add_argument("out")
    ap.add_argument("--top", default=None, help="module to convert (the top one by default)")
    ap.add_argument("--name", default=None, help="subcircuit name (MODULE_cells by default)")
    ap.add_argument("--ports", default=None, help="subcircuit port order, comma-separated (the module's by default)")
    args = ap.parse_args()

    with open(args.netlist) as f:
        netlist = json.load(f)
    orders, empty = kit_pin_orders(args.kit_spice)
    top, ports, lines, counts, skipped = convert(netlist, orders, empty, args.top)
    name = args.name or f"{top}_cells"
    if args.ports:
        wanted = args.ports.split(",")
        if sorted(wanted) != sorted(ports):
            sys.exit(f"cells_to_spice: --ports {wanted} differ from the module's {ports}")
        ports = wanted

    total = sum(counts.values())
    with open(args.out, "w") as f:
        f.write(f"* {name}: {top} as kit standard cells, {total} cells.\n")
        f.write(f"* Generated by scripts/cells_to_spice.py from {args.netlist}; do not edit.\n")
        f.write("* Needs the kit's sg13g2_stdcell.spice and MOS models.\n")
        for ctype in sorted(counts):
            f.write(f"*   {counts[ctype]:3d} {ctype}\n")
        for ctype in sorted(skipped):
            f.write(f"* Left out, no devices: {skipped[ctype]} {ctype}\n")
        f.write(f".subckt {name} {' '.join(ports)} vdd vss\n")
        for line in lines:
            f.write(line + "\n")
        f.write(f".ends {name}\n")
    print(f"cells = {total}")


if __name__ == "__main__":
    main()
