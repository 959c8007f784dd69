#!/usr/bin/env python3
"""Write the synthesised sequencer as a SPICE subcircuit of kit cells."""

import json
import os
import re
import sys

SUPPLY = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def kit_pin_orders(path):
    """Return the port order of every subcircuit in the kit's SPICE file."""
    orders = {}
    with open(path) as handle:
        lines = handle.read().splitlines()
    i = 0
    while i < len(lines):
        line = lines[i]
        if line.lower().startswith(".subckt"):
            words = line.split()
            while i + 1 < len(lines) and lines[i + 1].startswith("+"):
                i += 1
                words += lines[i][1:].split()
            orders[words[1]] = [w for w in words[2:] if "=" not in w]
        i += 1
    return orders


def spice_name(name):
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: to_spice.py NETLIST.json OUT.spice")
    source, target = sys.argv[1], sys.argv[2]
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    orders = kit_pin_orders(os.path.join(pdk_root, KIT_SPICE))

    with open(source) as handle:
        design = json.load(handle)
    modules = design["modules"]
    if "cisar_seq" not in modules:
        sys.exit("to_spice: no module cisar_seq in " + source)
    module = modules["cisar_seq"]

    # name the port bits
    # A port bit that is a constant gets its own tie cell, and one that
    # repeats another port's net gets a buffer, because SPICE can't join two
    # ports without a device.
    names = {}
    ports = ["vdd", "vss"]
    extra = []
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            name = port if len(bits) == 1 else f"{port}_{index}"
            ports.append(name)
            if bit in ("0", "1"):
                extra.append(("sky130_fd_sc_hd__conb_1", {"HI" if bit == "1" else "LO": name}))
            elif not isinstance(bit, int):
                sys.exit(f"to_spice: port bit {name} is undefined ({bit})")
            elif bit in names:
                if info["direction"] != "output":
                    sys.exit(f"to_spice: input {name} shares a net with {names[bit]}")
                extra.append(("sky130_fd_sc_hd__buf_1", {"A": names[bit], "X": name}))
            else:
                names[bit] = name

    # name the internal nets
    taken = set(names.values()) | {"vdd", "vss"}
    for netname, info in sorted(module["netnames"].items(), key=lambda item: item[0]):
        if info.get("hide_name", 0):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            name = spice_name(netname if len(bits) == 1 else f"{netname}_{index}")
            while name in taken:
                name += "_"
            names[bit] = name
            taken.add(name)

    def net(bit):
        if not isinstance(bit, int):
            sys.exit(f"to_spice: constant {bit} on a cell pin; tie it with a cell")
        if bit not in names:
            names[bit] = f"n{bit}"
        return names[bit]

    # write the cells
    body = []
    dangling = 0
    counts = {}
    for cell_name, cell in module["cells"].items():
        kind = cell["type"]
        if kind not in orders:
            sys.exit(f"to_spice: {kind} is not a kit cell")
        pins = []
        for pin in orders[kind]:
            if pin in SUPPLY:
                pins.append(SUPPLY[pin])
            elif pin in cell["connections"]:
                pins.append(net(cell["connections"][pin][0]))
            else:
                dangling += 1
                pins.append(f"open{dangling}")
        if cell_name.startswith("$"):
            instance = f"Xc{len(body)}"
        else:
            instance = "X" + spice_name(cell_name)
        body.append(f"{instance} {' '.join(pins)} {kind}")
        counts[kind] = counts.get(kind, 0) + 1

    for kind, pins in extra:
        wires = []
        for pin in orders[kind]:
            if pin in SUPPLY:
                wires.append(SUPPLY[pin])
            elif pin in pins:
                wires.append(pins[pin])
            else:
                dangling += 1
                wires.append(f"open{dangling}")
        body.append(f"Xc{len(body)} {' '.join(wires)} {kind}")
        counts[kind] = counts.get(kind, 0) + 1

    lines = [
        "* cisar_seq: kit cells from rtl/cisar_seq.sv, written by rtl/synth.ys and rtl/to_spice.py (generated file)",
        "",
    ]
    header = ".subckt cisar_seq"
    for name in ports:
        if len(header) + len(name) > 78:
            lines.append(header)
            header = "+"
        header += " " + name
    lines.append(header)
    lines += body
    lines.append(".ends cisar_seq")
    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")

    flops = sum(n for kind, n in counts.items() if re.search(r"__(df|dl[rx]|sdf|edf)", kind))
    print(f"to_spice: {sum(counts.values())} cells, {flops} flip-flops, written to {target}")


if __name__ == "__main__":
    main()
