#!/usr/bin/env python3
import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from doolatch.snm import butterfly
from doolatch.waves import column, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "sizing" / "cell"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

CORNERS = {
    "tt": ("tt", 1.2, 27),
    "ss_cold": ("ss", 1.08, -40),
    "ff_hot": ("ff", 1.32, 85),
    "sf_cold": ("sf", 1.08, -40),
    "fs_hot": ("fs", 1.08, 85),
}

SEED = 1
SWEEP_STEP = 0.002
RAMP_TIME = 1e-5
VSENSE = 0.1
LIFT = 0.3

# candidate sizes in um: access (w, l), driver (w, l), load (w, l)
ACCESS = [(0.15, 1.0), (0.2, 1.3)]
DRIVER_WIDTH = [0.46, 0.5, 0.55, 0.6, 0.65]
DRIVER_LENGTH = 0.22
LOAD = [(0.15, 2.0), (0.15, 3.0), (0.15, 4.0), (0.15, 6.0)]

CHOSEN = {"access": (0.2, 1.3), "driver": (0.6, 0.22), "load": (0.15, 2.0)}


def device(name, drain, gate, source, bulk, model, width, length):
    area = width * 0.34
    perimeter = 2 * (width + 0.34)
    return (f"X{name} {drain} {gate} {source} {bulk} {model} w={width:g}u l={length:g}u"
            f" ad={area:.4g}p as={area:.4g}p pd={perimeter:.4g}u ps={perimeter:.4g}u")


def cell_netlist(sizes):
    return "\n".join([
        ".subckt doolatch_halfcell Q QB WL BL VDDC VSSC VSS",
        device("P", "Q", "QB", "VDDC", "VDDC", "sg13_lv_pmos", *sizes["driver"]),
        device("N", "Q", "QB", "VSSC", "VSS", "sg13_lv_nmos", *sizes["load"]),
        device("A", "BL", "WL", "Q", "VSS", "sg13_lv_nmos", *sizes["access"]),
        ".ends",
        ".subckt doolatch_bitcell WL BL BLB VDDC VSSC VSS",
        "XL Q QB WL BL VDDC VSSC VSS doolatch_halfcell",
        "XR QB Q WL BLB VDDC VSSC VSS doolatch_halfcell",
        ".ends",
    ])


def header(title, process, temp, mismatch):
    section = f"mos_{process}_mismatch" if mismatch else f"mos_{process}"
    lines = [title, f".lib {KIT}/models/cornerMOSlv.lib {section}", f".temp {temp}"]
    if mismatch:
        lines.append(f".option seed={SEED}")
    return lines


def run(folder, name, lines):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    # the kit's .spiceinit finds its OSDI models through $PDK, so pin it to this kit
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|fatal|singular|too small", result.stdout + result.stderr,
                                           re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f"ngspice failed on {deck}, see {name}.log")
    return result.stdout


def printed(text, name):
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if not match:
        raise RuntimeError(f"{name} not printed")
    return float(match.group(1))


def control(*commands):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            *commands, ".endc", ".end"]


# kit corner naming

def kit_corners():
    rows = []
    for process in ["tt", "ss", "ff", "sf", "fs"]:
        lines = header("kit corner check", process, 27, False) + [
            "VDN dn 0 1.2", "VGN gn 0 1.2", "VDP dp 0 0", "VGP gp 0 0", "VSP sp 0 1.2",
            device("N", "dn", "gn", "0", "0", "sg13_lv_nmos", 1.0, 0.13),
            device("P", "dp", "gp", "sp", "sp", "sg13_lv_pmos", 1.0, 0.13),
        ] + control("op", "print -i(vdn) i(vdp)")
        text = run(WORK / "corners", process, lines)
        rows.append({"process": process,
                     "nmos_ua": round(printed(text, "-i(vdn)") * 1e6, 1),
                     "pmos_ua": round(printed(text, "i(vdp)") * 1e6, 1)})
    typical = rows[0]
    for row in rows:
        row["nmos_vs_tt"] = round(row["nmos_ua"] / typical["nmos_ua"], 3)
        row["pmos_vs_tt"] = round(row["pmos_ua"] / typical["pmos_ua"], 3)
    table = {row["process"]: row for row in rows}
    if not (table["sf"]["nmos_vs_tt"] < 1 < table["sf"]["pmos_vs_tt"]
            and table["fs"]["pmos_vs_tt"] < 1 < table["fs"]["nmos_vs_tt"]):
        raise RuntimeError("mos_sf does not weaken the NMOS and strengthen the PMOS")
    return rows


# device beta from the linear region, tt, 27 C

def betas(folder, sizes):
    lines = header("cell device beta", "tt", 27, False)
    for key, model in [("driver", "sg13_lv_pmos"), ("load", "sg13_lv_nmos"), ("access", "sg13_lv_nmos")]:
        for index, gate in enumerate([1.2, 1.0]):
            name = f"{key}{index}"
            if model == "sg13_lv_pmos":
                lines += [f"VS{name} s{name} 0 1.2", f"VD{name} d{name} 0 {1.2 - 0.05}",
                          f"VG{name} g{name} 0 {1.2 - gate:g}",
                          device(name, f"d{name}", f"g{name}", f"s{name}", f"s{name}", model, *sizes[key])]
            else:
                lines += [f"VD{name} d{name} 0 0.05", f"VG{name} g{name} 0 {gate:g}",
                          device(name, f"d{name}", f"g{name}", "0", "0", model, *sizes[key])]
    lines += control("op", *[f"print abs(i(vd{key}0)) abs(i(vd{key}1))" for key in ["driver", "load", "access"]])
    text = run(folder, "beta", lines)
    result = {}
    for key in ["driver", "load", "access"]:
        high = printed(text, f"abs(i(vd{key}0))")
        low = printed(text, f"abs(i(vd{key}1))")
        result[key] = (high - low) / (0.2 * 0.05)
    return result


# read snm: open-loop halves with the wordline on; each row of the result holds
# (snm, lobe with Q high, lobe with Q low) for one sample

def butterflies(folder, sizes, corner, samples, bitline_q=0.0, bitline_qb=0.0):
    process, vdd, temp = CORNERS[corner]
    count = max(samples, 1)
    lines = header("cell read snm", process, temp, samples > 0) + [
        cell_netlist(sizes), f"VDD vdd 0 {vdd}", f"VWL wl 0 {vdd}", "VIN in 0 0",
        f"VBLQ blq 0 {bitline_q}", f"VBLQB blqb 0 {bitline_qb}"]
    for index in range(count):
        lines += [f"XQ{index} q{index} in wl blq vdd 0 0 doolatch_halfcell",
                  f"XQB{index} qb{index} in wl blqb vdd 0 0 doolatch_halfcell"]
    vectors = " ".join(f"v(q{index}) v(qb{index})" for index in range(count))
    name = f"snm_{corner}_{samples}_{bitline_q:g}_{bitline_qb:g}"
    run(folder, name, lines + control(f"save {vectors}", f"dc vin 0 {vdd} {SWEEP_STEP}",
                                      f"wrdata {name}.txt {vectors}"))
    waves = read_wrdata(folder / f"{name}.txt")
    vin = next(iter(waves.values()))
    return np.array([butterfly(vin, column(waves, f"v(q{index})"), column(waves, f"v(qb{index})"))
                     for index in range(count)])


def snm(folder, sizes, corner, samples):
    return butterflies(folder, sizes, corner, samples)[:, 0]


# the same with the bitline of the 0 node at the sense input voltage

def snm_sensing(folder, sizes, corner, samples):
    q_high = butterflies(folder, sizes, corner, samples, bitline_qb=VSENSE)[:, 1]
    q_low = butterflies(folder, sizes, corner, samples, bitline_q=VSENSE)[:, 2]
    return np.minimum(q_high, q_low)


# static write trip: BL raised with BLB at ground and the wordline on, cell holding 0 on Q.
# A slow transient ramp is used rather than a DC sweep, because a DC sweep that meets a flip
# restarts from a fresh operating point and drags every other sample of the deck with it.

def write_trip(folder, sizes, corner, samples):
    process, vdd, temp = CORNERS[corner]
    count = max(samples, 1)
    lines = header("cell write trip", process, temp, samples > 0) + [
        cell_netlist(sizes), f"VDD vdd 0 {vdd}", f"VWL wl 0 {vdd}", f"VBL bl 0 pwl(0 0 {RAMP_TIME} {vdd})",
        ".option method=gear reltol=1e-4"]
    for index in range(count):
        lines += [f"XC{index} wl bl 0 vdd 0 0 doolatch_bitcell",
                  f".ic v(xc{index}.q)=0 v(xc{index}.qb)={vdd}"]
    vectors = " ".join(f"v(xc{index}.q) v(xc{index}.qb)" for index in range(count))
    name = f"trip_{corner}_{samples}"
    run(folder, name, lines + control(f"save v(bl) {vectors}", f"tran {RAMP_TIME / 2000:g} {RAMP_TIME}",
                                      f"wrdata {name}.txt v(bl) {vectors}"))
    waves = read_wrdata(folder / f"{name}.txt")
    bitline = column(waves, "v(bl)")
    trips = []
    for index in range(count):
        q = column(waves, f"v(xc{index}.q)")
        qb = column(waves, f"v(xc{index}.qb)")
        if q[0] > qb[0]:
            raise RuntimeError(f"{name}: cell {index} does not start holding 0")
        flipped = np.nonzero(q > qb)[0]
        trips.append(bitline[flipped[0]] if len(flipped) else np.inf)
    return np.array(trips)


# read current into grounded bitlines, cell holding 1 on Q; the wordline is
# swept up so that the solver follows the stored state and cannot settle on the metastable point

def read_current(folder, sizes, corner, samples):
    process, vdd, temp = CORNERS[corner]
    count = max(samples, 1)
    lines = header("cell read current", process, temp, samples > 0) + [
        cell_netlist(sizes), f"VDD vdd 0 {vdd}", "VWL wl 0 0"]
    for index in range(count):
        lines += [f"VBL{index} bl{index} 0 0", f"VBLB{index} blb{index} 0 0",
                  f"XC{index} wl bl{index} blb{index} vdd 0 0 doolatch_bitcell",
                  f".nodeset v(xc{index}.q)={vdd} v(xc{index}.qb)=0"]
    vectors = " ".join(f"i(vbl{index}) i(vblb{index}) v(xc{index}.q) v(xc{index}.qb)" for index in range(count))
    name = f"iread_{corner}_{samples}"
    run(folder, name, lines + control(f"save {vectors}", f"dc vwl 0 {vdd} {SWEEP_STEP * 10}",
                                      f"wrdata {name}.txt {vectors}"))
    waves = read_wrdata(folder / f"{name}.txt")
    currents = []
    for index in range(count):
        if column(waves, f"v(xc{index}.q)")[-1] - column(waves, f"v(xc{index}.qb)")[-1] < vdd / 4:
            raise RuntimeError(f"{name}: cell {index} lost its state")
        currents.append(column(waves, f"i(vbl{index})")[-1] - column(waves, f"i(vblb{index})")[-1])
    return np.array(currents)


# standby leakage from the supply: wordline off, bitlines clamped to ground, cell holding 1 on Q

def hold_leakage(folder, sizes, corner, samples):
    process, vdd, temp = CORNERS[corner]
    count = max(samples, 1)
    lines = header("cell standby leakage", process, temp, samples > 0) + [cell_netlist(sizes)]
    for index in range(count):
        lines += [f"VDD{index} vdd{index} 0 {vdd}", f"XC{index} 0 0 0 vdd{index} 0 0 doolatch_bitcell",
                  f".ic v(xc{index}.q)={vdd} v(xc{index}.qb)=0"]
    vectors = " ".join(f"i(vdd{index}) v(xc{index}.q) v(xc{index}.qb)" for index in range(count))
    name = f"leak_{corner}_{samples}"
    run(folder, name, lines + control(f"save {vectors}", "tran 10p 20n", f"wrdata {name}.txt {vectors}"))
    waves = read_wrdata(folder / f"{name}.txt")
    currents = []
    for index in range(count):
        if column(waves, f"v(xc{index}.q)")[-1] - column(waves, f"v(xc{index}.qb)")[-1] < vdd / 2:
            raise RuntimeError(f"{name}: cell {index} lost its state")
        currents.append(-column(waves, f"i(vdd{index})")[-1])
    return np.array(currents)


def label(sizes):
    return "_".join(f"{width:g}x{length:g}" for width, length in
                    [sizes["access"], sizes["driver"], sizes["load"]])


# name, measurement, scale to its unit, unit, digits, and whether the worst sample is the highest
def measures():
    return [("snm", snm, 1e3, "mv", 1, False),
            ("snm_sensing", snm_sensing, 1e3, "mv", 1, False),
            ("trip", write_trip, 1e3, "mv", 1, True),
            ("iread", read_current, 1e6, "ua", 2, False),
            ("leak", hold_leakage, 1e9, "na", 3, True)]


def figures(row, folder, sizes, samples, corners, tagged):
    for name, measure, scale, unit, digits, highest_worst in measures():
        corner = corners[name]
        suffix = f"_{corner}" if tagged else ""
        row[f"{name}{suffix}_{unit}"] = round(scale * measure(folder, sizes, corner, 0)[0], digits)
        if samples:
            values = measure(folder, sizes, corner, samples)
            row[f"{name}{suffix}_worst_{unit}"] = round(scale * (values.max() if highest_worst else values.min()), digits)
    return row


def candidate(sizes, samples):
    folder = WORK / label(sizes)
    beta = betas(folder, sizes)
    row = {
        "access_um": "{:g}/{:g}".format(*sizes["access"]),
        "driver_um": "{:g}/{:g}".format(*sizes["driver"]),
        "load_um": "{:g}/{:g}".format(*sizes["load"]),
        "beta_p_over_a": round(beta["driver"] / beta["access"], 2),
        "beta_n_over_a": round(beta["load"] / beta["access"], 2),
    }
    figures(row, folder, sizes, samples,
            {"snm": "fs_hot", "snm_sensing": "fs_hot", "trip": "sf_cold", "iread": "tt", "leak": "ff_hot"},
            tagged=True)
    row["chosen"] = int(sizes == CHOSEN)
    return row


# bitline and wordline load of the generated array: the charge drawn by BL0 rising to the
# write lift with every wordline off, then by WL0 rising to the supply, cells in a checkerboard

def array_loads(folder, corner):
    process, vdd, temp = CORNERS[corner]
    ports = ([f"wl{row}" for row in range(16)] + [f"bl{column}" for column in range(16)]
             + [f"blb{column}" for column in range(16)] + ["vdd"] * 16 + ["0", "0"])
    lines = header("array loads", process, temp, False) + [
        f".include {ROOT}/cells/doolatch_array.spice", "XA " + " ".join(ports) + " doolatch_array",
        f"VDD vdd 0 {vdd}", f"VWL0 wl0 0 pwl(0 0 2n 0 3n {vdd})", f"VBL0 bl0 0 pwl(0 0 0.5n 0 1.5n {LIFT})"]
    lines += [f"VWL{row} wl{row} 0 0" for row in range(1, 16)]
    lines += [f"VBL{column} bl{column} 0 0" for column in range(1, 16)]
    lines += [f"VBLB{column} blb{column} 0 0" for column in range(16)]
    for row in range(16):
        for column in range(16):
            high = (row + column) % 2 == 0
            lines.append(f".ic v(xa.xr{row}c{column}.q)={vdd if high else 0} v(xa.xr{row}c{column}.qb)={0 if high else vdd}")
    text = run(folder, f"loads_{corner}", lines + control(
        "save i(vbl0) i(vwl0)", "tran 10p 4n",
        "meas tran charge_bl integ i(vbl0) from=0 to=2n",
        "meas tran charge_wl integ i(vwl0) from=2n to=4n"))
    return -printed(text, "charge_bl") / LIFT, -printed(text, "charge_wl") / vdd


def committed_cell():
    text = (ROOT / "cells" / "doolatch_halfcell.spice").read_text()
    lines = [re.sub(r"\s\$\s.*$", "", line).strip() for line in text.splitlines() if line.strip()]
    if lines != cell_netlist(CHOSEN).splitlines()[:5]:
        raise RuntimeError("cells/doolatch_halfcell.spice is not the chosen cell of this script")


def chosen(samples):
    committed_cell()
    folder = WORK / ("chosen_" + label(CHOSEN))
    rows = []
    for corner in CORNERS:
        row = figures({"corner": corner}, folder, CHOSEN, samples,
                      dict.fromkeys(["snm", "snm_sensing", "trip", "iread", "leak"], corner), tagged=False)
        bitline, wordline = array_loads(folder, corner)
        row["c_bl_ff"] = round(bitline * 1e15, 1)
        row["c_wl_ff"] = round(wordline * 1e15, 1)
        rows.append(row)
    return rows


def write_table(path, rows, note):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by sizing/cell_sweep.py {note}\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]), lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--stage", choices=["all", "corners", "sweep", "chosen"], default="all")
    arguments = parser.parse_args()
    here = Path(__file__).resolve().parent

    if arguments.stage in ("all", "corners"):
        write_table(here / "cell_corners.csv", kit_corners(),
                    "(kit corners: drain current of 1/0.13 um devices at |Vgs| = |Vds| = 1.2 V and 27 C)")

    if arguments.stage in ("all", "sweep"):
        grid = [{"access": access, "driver": (width, DRIVER_LENGTH), "load": load}
                for access in ACCESS for width in DRIVER_WIDTH for load in LOAD]
        with ThreadPoolExecutor(arguments.jobs) as pool:
            rows = list(pool.map(lambda sizes: candidate(sizes, arguments.samples), grid))
        write_table(here / "cell_sweep.csv", rows,
                    f"(read snm at fs_hot with grounded bitlines and with the sense input; static write trip "
                    f"at sf_cold; read current at tt; standby leakage at ff_hot; nominal and worst of "
                    f"{arguments.samples} mismatch samples with seed {SEED})")

    if arguments.stage in ("all", "chosen"):
        write_table(here / "cell_chosen.csv", chosen(arguments.samples),
                    f"(chosen cell at every corner; nominal and worst of {arguments.samples} mismatch samples "
                    f"with seed {SEED}; read current and standby leakage with grounded bitlines)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
