#!/usr/bin/env python3
"""The model bench's figures: the model's runs against the transistors' -R and recorded swings."""

import re
import sys

CRYSTALS = ("h32", "h16", "l8", "l4")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class CompareError(Exception):
    pass


def figures(path):
    values = {}
    try:
        text = open(path).read()
    except OSError as err:
        raise CompareError(f"{path}: {err.strerror}")
    for line in text.splitlines():
        if "=" not in line:
            continue
        match = FIGURE.match(line)
        if not match:
            raise CompareError(f"{path}: unreadable figure line '{line.strip()}'")
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise CompareError(f"{path}: {name} is {value}")
        if number != number or number in (float("inf"), float("-inf")):
            raise CompareError(f"{path}: {name} is {value}")
        if name in values:
            raise CompareError(f"{path}: {name} printed twice")
        values[name] = number
    return values


def params(path):
    values = {}
    try:
        text = open(path).read()
    except OSError as err:
        raise CompareError(f"{path}: {err.strerror}")
    for line in text.splitlines():
        parts = line.split("#")[0].split()
        if len(parts) == 2 and parts[0] in ("rneg_tr_h", "rneg_tr_l", "corner"):
            values[parts[0]] = parts[1]
    for key in ("rneg_tr_h", "rneg_tr_l", "corner"):
        if key not in values:
            raise CompareError(f"{path}: no {key}")
    return values


def recorded_swings(path, corner):
    """Regulated swings of the bench crystals at one corner, from benches/preset.inc."""
    swings = {}
    try:
        text = open(path).read()
    except OSError as err:
        raise CompareError(f"{path}: {err.strerror}")
    for crystal, corner_name, value in re.findall(r"\bvs_([a-z0-9]+?)_(tt|ss_cold|ss_hot|ff_cold|ff_hot)=([-+0-9.eE]+)", text):
        if corner_name == corner:
            swings[crystal] = float(value)
    missing = [c for c in CRYSTALS if c not in swings]
    if missing:
        raise CompareError(f"{path}: no recorded swing of {', '.join(missing)} at corner '{corner}'")
    return swings


def need(values, name):
    if name not in values:
        raise CompareError(f"the model's runs printed no {name}")
    return values[name]


def worst(items):
    """The entry of largest magnitude, as (key, value); the first of equals."""
    key, value = None, None
    for k, v in items:
        if value is None or abs(v) > abs(value):
            key, value = k, v
    if key is None:
        raise CompareError("nothing to compare")
    return key, value


def compare(model, par, swings):
    out = []
    for r, crystal in (("h", "h32"), ("l", "l8")):
        transistors = float(par[f"rneg_tr_{r}"])
        ours = need(model, f"rneg_{crystal}")
        if transistors <= 0:
            raise CompareError(f"transistors' -R of range {r} is {transistors}")
        err = abs(ours / transistors - 1) * 100
        out.append((f"rneg_{r}_model", ours))
        out.append((f"rneg_{r}_transistors", transistors))
        out.append(("rneg_err_pct" if r == "h" else "rneg_l_err_pct", err))

    deviation = []
    for crystal in CRYSTALS:
        swing = need(model, f"swing_{crystal}")
        dev = (swing / swings[crystal] - 1) * 100
        out.append((f"swing_{crystal}_recorded", swings[crystal]))
        out.append((f"swing_{crystal}_dev_pct", dev))
        deviation.append((crystal, dev))
    crystal, dev = worst(deviation)
    out.append(("swing_err_pct", abs(dev)))

    for figure in ("overshoot", "settle"):
        crystal, value = worst((c, need(model, f"{figure}_{c}_pct")) for c in CRYSTALS)
        out.append((f"{figure}_pct", value))
    return out


def main(argv):
    if len(argv) != 5:
        print("usage: compare.py MODEL_FIGURES PARAMS PRESET_INC CORNER", file=sys.stderr)
        return 2
    try:
        model = figures(argv[1])
        par = params(argv[2])
        if par["corner"] != argv[4]:
            raise CompareError(f"{argv[2]} is of corner {par['corner']}, not {argv[4]}")
        swings = recorded_swings(argv[3], argv[4])
        for name, value in compare(model, par, swings):
            print(f"{name} = {value:.6g}")
    except CompareError as err:
        print(f"compare: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
