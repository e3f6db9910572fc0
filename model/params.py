#!/usr/bin/env python3
"""Write the model's parameter file from the block runs of benches/model.sh in one folder."""

import cmath
import glob
import math
import os
import re
import sys

# external parts of the ac run (model/ac.sp): crystal shunt and pads
C0_AC = 3e-12
CPAD_AC = 1e-12

NUMBER = r"[-+0-9.eE]+"


class ParamError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ParamError(f"{what}: '{text}' is not a number")
    if not math.isfinite(value):
        raise ParamError(f"{what}: {text} is not finite")
    return value


def read_log(folder, name):
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise ParamError(f"{path} is missing")
    text = open(path).read()
    for line in text.splitlines():
        if re.match(r"\s*(error|fatal)", line, re.IGNORECASE):
            raise ParamError(f"{path}: ngspice reported: {line.strip()}")
    return text


def lines_of(text, key, fields, path):
    rows = []
    for line in text.splitlines():
        parts = line.split()
        if parts and parts[0] == key:
            if len(parts) != fields + 1:
                raise ParamError(f"{path}: line '{line.strip()}' has {len(parts) - 1} fields, not {fields}")
            rows.append(parts[1:])
    return rows


def one(rows, what):
    if len(rows) != 1:
        raise ParamError(f"{what}: expected one line, found {len(rows)}")
    return rows[0]


def pin_network(z11, z21, z12, z22, freq):
    """On-chip pin capacitances and transconductance from the open-circuit impedance matrix."""
    det = z11 * z22 - z12 * z21
    if abs(det) == 0:
        raise ParamError("singular impedance matrix")
    y11, y12, y21, y22 = z22 / det, -z12 / det, -z21 / det, z11 / det
    w = 2 * math.pi * freq
    shunt_in = y11 + y12
    shunt_out = y22 + y12
    bridge = -y12
    return {
        "g1": shunt_in.real,
        "g2": shunt_out.real,
        "gx": bridge.real,
        "c1": shunt_in.imag / w - CPAD_AC,
        "c2": shunt_out.imag / w - CPAD_AC,
        "cx": bridge.imag / w - C0_AC,
        "gm_ac": y21 - y12,
        "rneg": -(z11 - z12 - z21 + z22).real,
    }


def ac_part(folder):
    path = os.path.join(folder, "ac.log")
    text = read_log(folder, "ac.log")
    out = {}
    for r in ("h", "l"):
        rest = [row for row in lines_of(text, "rest", 4, path) if row[0] == r]
        zin = [row for row in lines_of(text, "zin", 6, path) if row[0] == r]
        zout = [row for row in lines_of(text, "zout", 6, path) if row[0] == r]
        vin, vout, idd = (number(x, f"rest {r}") for x in one(rest, f"{path} rest {r}")[1:])
        zi = [number(x, f"zin {r}") for x in one(zin, f"{path} zin {r}")[1:]]
        zo = [number(x, f"zout {r}") for x in one(zout, f"{path} zout {r}")[1:]]
        if zi[0] != zo[0] or zi[0] <= 0:
            raise ParamError(f"{path}: zin and zout of range {r} are not at one frequency")
        net = pin_network(complex(zi[1], zi[2]), complex(zi[3], zi[4]),
                          complex(zo[1], zo[2]), complex(zo[3], zo[4]), zi[0])
        for name in ("c1", "c2"):
            if not 1e-12 < net[name] < 50e-12:
                raise ParamError(f"{path}: {name} of range {r} is {net[name]:.3e} F, not a pin capacitance")
        if net["rneg"] <= 0:
            raise ParamError(f"{path}: range {r} shows no negative resistance ({net['rneg']:.1f} ohm)")
        out[r] = dict(net, fac=zi[0], vin=vin, vout=vout, idd=idd)
    off = one(lines_of(text, "off", 1, path), f"{path} off")
    out["idd_off"] = number(off[0], "off")
    return out


def grid_part(folder):
    path = os.path.join(folder, "grid.log")
    text = read_log(folder, "grid.log")
    rfb = number(one(lines_of(text, "rfb", 1, path), f"{path} rfb")[0], "rfb")
    if not 1e5 < rfb < 1e7:
        raise ParamError(f"{path}: rfb {rfb:.3e} ohm is not the feedback resistor")
    planes = {"h": [], "l": []}
    for rg, k, ibp in lines_of(text, "plane", 3, path):
        r = {"1": "h", "0": "l"}.get(rg)
        if r is None:
            raise ParamError(f"{path}: unknown range {rg}")
        planes[r].append((int(k), number(ibp, "plane")))
    grids = {}
    for r, rg in (("h", 1), ("l", 0)):
        if not planes[r]:
            raise ParamError(f"{path}: no planes for range {r}")
        planes[r].sort()
        if [k for k, _ in planes[r]] != list(range(len(planes[r]))):
            raise ParamError(f"{path}: planes of range {r} are not 0..n-1")
        ibps = [ibp for _, ibp in planes[r]]
        if ibps[0] != 0 or any(b <= a for a, b in zip(ibps, ibps[1:])):
            raise ParamError(f"{path}: IBP values of range {r} do not start at 0 and rise")
        iout, iddgm, axes = [], [], None
        for k, ibp in planes[r]:
            vi, vo, io, ig = read_plane(os.path.join(folder, f"grid_{rg}_{k}.dat"))
            if axes is None:
                axes = (vi, vo)
            elif axes != (vi, vo):
                raise ParamError(f"grid_{rg}_{k}.dat: its grid differs from plane 0")
            # the meter carries the diode side's IBP too, which the loop takes from VDD anyway
            iout.append(io)
            iddgm.append([[x - ibp for x in row] for row in ig])
        grids[r] = {"ibp": ibps, "iout": iout, "iddgm": iddgm, "vi": axes[0], "vo": axes[1]}
    if (grids["h"]["vi"], grids["h"]["vo"]) != (grids["l"]["vi"], grids["l"]["vo"]):
        raise ParamError("the grids of the two ranges differ")
    return rfb, grids


def read_plane(path):
    """One wrdata file of a nested dc sweep, XIN inner: XIN, iout, XIN, idd, XIN, XOUT."""
    if not os.path.isfile(path):
        raise ParamError(f"{path} is missing")
    rows = []
    for n, line in enumerate(open(path), 1):
        parts = line.split()
        if not parts:
            continue
        if len(parts) != 6:
            raise ParamError(f"{path}:{n}: {len(parts)} columns, not 6")
        rows.append([number(x, f"{path}:{n}") for x in parts])
    if not rows:
        raise ParamError(f"{path} is empty")
    vi = []
    for row in rows:
        if vi and abs(row[0] - vi[0]) < 1e-9:
            break
        vi.append(row[0])
    count_vi = len(vi)
    if count_vi < 3 or len(rows) % count_vi:
        raise ParamError(f"{path}: {len(rows)} rows are not whole sweeps of {count_vi} XIN values")
    count_vo = len(rows) // count_vi
    step = vi[1] - vi[0]
    if any(abs(b - a - step) > 1e-6 for a, b in zip(vi, vi[1:])):
        raise ParamError(f"{path}: XIN steps are not even")
    vo = []
    for m in range(count_vo):
        block = rows[m * count_vi:(m + 1) * count_vi]
        if any(abs(row[0] - x) > 1e-9 for row, x in zip(block, vi)):
            raise ParamError(f"{path}: XOUT sweep {m} has other XIN values")
        if any(abs(row[5] - block[0][5]) > 1e-9 for row in block):
            raise ParamError(f"{path}: XOUT moves within sweep {m}")
        vo.append(block[0][5])
    vo_step = vo[1] - vo[0] if count_vo > 1 else 0
    if count_vo < 3 or any(abs(b - a - vo_step) > 1e-6 for a, b in zip(vo, vo[1:])):
        raise ParamError(f"{path}: XOUT steps are not even")
    iout = [[rows[m * count_vi + n][1] for n in range(count_vi)] for m in range(count_vo)]
    idd = [[rows[m * count_vi + n][3] for n in range(count_vi)] for m in range(count_vo)]
    return (round(vi[0], 9), round(step, 9), count_vi), (round(vo[0], 9), round(vo_step, 9), count_vo), iout, idd


def output_conductance(grid, vin, vout, ibp):
    """-d iout / d vout at a point, from the rows and planes that bracket it."""
    vi0, vistep, vicount = grid["vi"]
    vo0, vostep, vocount = grid["vo"]
    n = (vin - vi0) / vistep
    m = (vout - vo0) / vostep
    if not (0 <= n < vicount - 1 and 0 <= m < vocount - 1):
        raise ParamError(f"the rest point {vin:.3f} V, {vout:.3f} V lies outside the grid")
    ibps = grid["ibp"]
    k = max(i for i in range(len(ibps) - 1) if ibps[i] <= ibp) if ibp >= ibps[0] else 0
    k = min(k, len(ibps) - 2)
    share = (ibp - ibps[k]) / (ibps[k + 1] - ibps[k])
    n0, m0 = int(n), int(m)
    fn = n - n0

    def row(plane, mm):
        values = grid["iout"][plane][mm]
        return values[n0] + fn * (values[n0 + 1] - values[n0])

    slopes = [(row(kk, m0 + 1) - row(kk, m0)) / vostep for kk in (k, k + 1)]
    return -(slopes[0] + share * (slopes[1] - slopes[0]))


def det_part(folder):
    path = os.path.join(folder, "det.log")
    text = read_log(folder, "det.log")
    table = {}
    for j, f, a, filt, ibp in lines_of(text, "det", 5, path):
        table.setdefault(int(j), []).append(
            (number(f, "det"), number(a, "det"), number(filt, "det"), number(ibp, "det")))
    attack = {int(j): number(t, "attack") for j, t in lines_of(text, "attack", 2, path)}
    release = {int(j): number(t, "release") for j, t in lines_of(text, "release", 2, path)}
    if not table or sorted(table) != list(range(len(table))):
        raise ParamError(f"{path}: detector tables missing or not numbered 0..n-1")
    for j, rows in table.items():
        if rows[0][1] != 0 or any(b[1] <= a[1] for a, b in zip(rows, rows[1:])):
            raise ParamError(f"{path}: amplitudes of table {j} do not start at 0 and rise")
        if any(b[2] <= a[2] for a, b in zip(rows, rows[1:])):
            raise ParamError(f"{path}: FILT of table {j} does not rise with the swing")
        if len({row[0] for row in rows}) != 1:
            raise ParamError(f"{path}: table {j} mixes frequencies")
        if not 0 < attack.get(j, -1) < 5e-6:
            raise ParamError(f"{path}: attack time of table {j} missing or out of range")
        if not 0 < release.get(j, -1):
            raise ParamError(f"{path}: release rate of table {j} missing or not positive")
    return table, attack, release


def slicer_part(folder):
    path = os.path.join(folder, "slicer.log")
    text = read_log(folder, "slicer.log")
    out = {}
    for r in ("h", "l"):
        row = one([x for x in lines_of(text, "slicer", 7, path) if x[0] == r], f"{path} slicer {r}")
        freq, threshold, balanced, toggling, latched, clk_late = (number(x, f"slicer {r}") for x in row[1:])
        if not 0 < threshold < 0.3:
            raise ParamError(f"{path}: slicer threshold of range {r} is {threshold} V")
        if clk_late > 0.1:
            raise ParamError(f"{path}: range {r} CLK still moves after the swing stopped")
        out[r] = {"f": freq, "threshold": threshold, "balanced": balanced,
                  "toggling": toggling, "latched": latched}
    return out


def write(folder, out_path, corner, vdd, temp):
    ac = ac_part(folder)
    rfb, grids = grid_part(folder)
    det, attack, release = det_part(folder)
    slicer = slicer_part(folder)

    lines = [
        f"# punkel model parameters at {corner}, written by model/params.py from the block runs in",
        f"# {os.path.abspath(folder)} (schematic blocks, punkel_gm as the bench's configuration gives it)",
        f"corner {corner}",
        f"vdd {vdd:.6g}",
        f"temp {temp:.6g}",
        f"rfb {rfb:.6e}",
        f"idd_off {ac['idd_off']:.6e}",
        f"ibp_rest {det[0][0][3]:.6e}",
    ]
    for r in ("h", "l"):
        a, s = ac[r], slicer[r]
        # The grid's output conductance is in the describing function already, so the pin's
        # shunt loses it here; the bridge's real part stands for rfb at the crystal's frequency.
        go = output_conductance(grids[r], a["vin"], a["vout"], det[0][0][3])
        # the ac run holds the slicer balanced; at rest it is latched
        idd_rest = a["idd"] - s["balanced"] + s["latched"]
        lines += [
            f"# range {r.upper()}",
            f"c1_{r} {a['c1']:.6e}",
            f"c2_{r} {a['c2']:.6e}",
            f"cx_{r} {a['cx']:.6e}",
            f"g1_{r} {a['g1']:.6e}",
            f"g2_{r} {a['g2'] - go:.6e}",
            f"gx_{r} {a['gx']:.6e}",
            f"fac_{r} {a['fac']:.6e}",
            f"rneg_tr_{r} {a['rneg']:.6f}",
            f"vin_rest_{r} {a['vin']:.6f}",
            f"vout_rest_{r} {a['vout']:.6f}",
            f"idd_rest_{r} {idd_rest:.6e}",
            f"slicer_vth_{r} {s['threshold']:.6e}",
            f"slicer_idd_{r} {s['toggling'] - s['latched']:.6e}",
            f"slicer_f_{r} {s['f']:.6e}",
        ]
    grid = grids["h"]
    vi0, vistep, vicount = grid["vi"]
    vo0, vostep, vocount = grid["vo"]
    lines += [f"grid_vi {vi0:.6g} {vistep:.6g} {vicount}", f"grid_vo {vo0:.6g} {vostep:.6g} {vocount}"]
    for r in ("h", "l"):
        g = grids[r]
        lines.append(f"grid_ibp_{r} {len(g['ibp'])} " + " ".join(f"{x:.6e}" for x in g["ibp"]))
        for key in ("iout", "iddgm"):
            for k, plane in enumerate(g[key]):
                for m, row in enumerate(plane):
                    lines.append(f"{key}_{r} {k} {m} " + " ".join(f"{x:.6e}" for x in row))
    for j in sorted(det):
        for freq, amp, filt, ibp in det[j]:
            lines.append(f"det {j} {freq:.6e} {amp:.6g} {filt:.6f} {ibp:.6e}")
        lines.append(f"attack {j} {attack[j]:.6e}")
        lines.append(f"release {j} {release[j]:.6e}")
    with open(out_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return ac


def main(argv):
    if len(argv) != 6:
        print("usage: params.py RUN_FOLDER OUT_FILE CORNER VDD TEMP", file=sys.stderr)
        return 2
    folder, out_path, corner = argv[1], argv[2], argv[3]
    try:
        vdd = number(argv[4], "vdd")
        temp = number(argv[5], "temp")
        ac = write(folder, out_path, corner, vdd, temp)
    except ParamError as err:
        print(f"params: {err}", file=sys.stderr)
        return 1
    for r in ("h", "l"):
        gm = ac[r]["gm_ac"]
        print(f"params: range {r.upper()} at {ac[r]['fac'] / 1e6:g} MHz: c1 {ac[r]['c1'] * 1e12:.3f} pF, "
              f"c2 {ac[r]['c2'] * 1e12:.3f} pF, cx {ac[r]['cx'] * 1e15:.1f} fF, "
              f"gm {abs(gm) * 1e3:.3f} mS at {math.degrees(cmath.phase(gm)):.2f} deg, -R {ac[r]['rneg']:.1f} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
