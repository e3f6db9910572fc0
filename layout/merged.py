#!/usr/bin/env python3
"""Magic's merged extraction of punkel_gm, made ready to simulate.

Parallel fingers come out of Magic as one device with M=, which ngspice evaluates once, so the
extracted core simulates about as fast as the schematic. The kit scales each device's mismatch
with M, so the statistics stay those of the separate fingers. The subcircuit gets the
schematic's ports in the schematic's order, and capacitors on nets that touch no device
terminal (floating metal) are dropped, since ngspice cannot solve such a net's operating point.
"""
import sys
from collections import Counter

PORTS = "VDD VSS XIN XOUT IBP VCN VCP EN RANGE"
TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rhigh": 3, "cap_cmim": 2}


def device_terminals(fields):
    for model, count in TERMINALS.items():
        if model in fields:
            return fields[1:1 + count]
    raise SystemExit(f"merged: unknown device line: {' '.join(fields)}")


def convert(lines):
    body = []
    header = False
    for line in lines:
        if line.startswith(".subckt punkel_gm"):
            header = True
            continue
        if header and line.startswith("+"):
            continue
        header = False
        body.append(line)
    if not any(line.startswith(".ends") for line in body):
        raise SystemExit("merged: no subcircuit punkel_gm in the extraction")

    used = Counter()
    for line in body:
        fields = line.split()
        if fields and fields[0][0] in "Xx":
            used.update(device_terminals(fields))
    ports = set(PORTS.split())

    out = [f".subckt punkel_gm {PORTS}"]
    dropped = 0
    for line in body:
        fields = line.split()
        if fields and fields[0][0] in "Cc":
            if any(net not in used and net not in ports for net in fields[1:3]):
                dropped += 1
                continue
        if fields and fields[0][0] in "Xx" and "cap_cmim" in fields:
            # Magic writes the MIM's width twice
            seen = set()
            fields = [f for f in fields if not (f.startswith("w=") and f in seen or seen.add(f))]
            line = " ".join(fields)
        out.append(line)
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
