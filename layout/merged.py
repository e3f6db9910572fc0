#!/usr/bin/env python3
"""Magic's merged extraction of punkel_gm, made ready to simulate.

Parallel fingers come out of Magic as one device with M=, which ngspice evaluates once, so the
extracted core simulates about as fast as the schematic. The kit scales each device's mismatch
with M, so the statistics stay those of the separate fingers. The subcircuit gets the
schematic's ports in the schematic's order, and capacitors on nets that touch no device
terminal (floating metal) are dropped, since ngspice cannot solve such a net's operating point.
Magic writes the coupling capacitors in an order and with numbers that change from one run to
the next, and ngspice's figures move with the order by up to a few per cent in the slowest
transients, so the capacitors are written sorted by their nets and numbered again.
"""
import sys

PORTS = "VDD VSS XIN XOUT IBP VCN VCP EN RANGE"
TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rhigh": 3, "cap_cmim": 2}


def device_terminals(fields):
    for model, count in TERMINALS.items():
        if model in fields:
            return fields[1:1 + count]
    raise SystemExit(f"merged: unknown device line: {' '.join(fields)}")


def split_header(lines):
    """The extraction's port names and the lines after its .subckt header."""
    for index, line in enumerate(lines):
        if line.startswith(".subckt punkel_gm"):
            ports = line.split()[2:]
            index += 1
            while index < len(lines) and lines[index].startswith("+"):
                ports += lines[index].split()[1:]
                index += 1
            return ports, lines[index:]
    raise SystemExit("merged: no subcircuit punkel_gm in the extraction")


def convert(lines):
    extracted_ports, body = split_header(lines)
    ports = PORTS.split()
    missing = [port for port in ports if port not in extracted_ports]
    if missing:
        raise SystemExit(f"merged: the extraction has no port {' '.join(missing)}")

    used = set(ports)
    for line in body:
        fields = line.split()
        if fields and fields[0][0] in "Xx":
            used.update(device_terminals(fields))

    out = [f".subckt punkel_gm {PORTS}"]
    capacitors = []
    capacitors_at = None
    dropped = 0
    for line in body:
        fields = line.split()
        if fields and fields[0][0] in "Cc":
            if len(fields) < 4:
                raise SystemExit(f"merged: short capacitor line: {line}")
            if not set(fields[1:3]) <= used:
                dropped += 1
                continue
            if capacitors_at is None:
                capacitors_at = len(out)
            capacitors.append((sorted(fields[1:3]), fields[3:]))
            continue
        if fields and "cap_cmim" in fields:
            # Magic writes the MIM's width twice
            widths = [field for field in fields if field.startswith("w=")]
            if len(widths) > 1:
                fields.remove(widths[0])
                line = " ".join(fields)
        out.append(line)

    # one order whatever Magic's
    capacitors.sort(key=lambda capacitor: (capacitor[0], capacitor[1]))
    lines = [f"C{number} {nodes[0]} {nodes[1]} {' '.join(rest)}"
             for number, (nodes, rest) in enumerate(capacitors)]
    if capacitors_at is None:
        capacitors_at = len(out)
    out[capacitors_at:capacitors_at] = lines
    return out, dropped


def main(source, target):
    try:
        with open(source) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SystemExit(f"merged: {error}")
    out, dropped = convert(lines)
    with open(target, "w") as handle:
        handle.write("* punkel_gm, Magic extraction with parallel devices merged, by layout/merged.py\n")
        handle.write("\n".join(out) + "\n")
    print(f"merged: {target}, {dropped} capacitors on floating nets dropped")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: merged.py MAGIC_NETLIST OUTPUT")
    main(*sys.argv[1:])
