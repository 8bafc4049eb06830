import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from doolatch import readpath
from doolatch.measure import MeasureError, charge
from doolatch.readout import load_schedule, signoff_environment, supply_from_environment
from doolatch.standby import mean_over, settled
from doolatch.waves import WaveError, column, read_wrdata

# the standby testbench's stored data; the slice takes the first four columns
STORED = "benches/stimulus/array_ic_standby.inc"

BLOCKS = ("colmux", "sense", "write")

# device groups by instance name, first match; a device that matches none goes to "<block>_other"
GROUPS = {
    "colmux": [
        ("colmux_wa_buffer", r"XW[NP]\d"),
        ("colmux_eq_buffers", r"XE[NP]\d[a-z]?"),
        ("colmux_csel_buffers", r"XS[NP]\d[a-z]?"),
        ("colmux_clamps", r"XCLB?\d"),
        ("colmux_pass_gates", r"XP[GP]B?\d"),
        ("colmux_assist_logic", r"XA[NP]\d[a-z]?"),
        ("colmux_headers", r"XH\d"),
        ("colmux_share", r"XA[SRCW]\d?"),
        ("colmux_sleep_gating", r"XSL[NP]\d|XS[HF]"),
    ],
    "sense": [
        ("sense_sae_buffer", r"XB[NP]\d"),
        ("sense_sleep_buffer", r"XSL[NP]\d"),
        ("sense_input_loads", r"XN[12]"),
        ("sense_separating", r"XN[78]"),
        ("sense_flip_flop", r"XN[56]|XP[12]"),
        ("sense_precharge", r"XP[34]"),
        ("sense_isolation", r"XI[NP]\d"),
        ("sense_latch", r"XL[NP]\d"),
        ("sense_q_driver", r"XQ[NP]"),
    ],
    "write": [
        ("write_buffers", r"X[WD][NP]\d"),
        ("write_flip_flop", r"XF[NP]\d"),
        ("write_set", r"XSN\d"),
        ("write_sources", r"XP[5-8]|XP[SW]\d"),
        ("write_hold_downs", r"XN(9|1[0-2])"),
    ],
}

# nets that a group supplies besides its own VDD: the headers feed the column supplies, and the
# sleep header feeds the gated second stages
SUPPLIED = {"colmux": [(r"VDDC\d", "colmux_headers"), (r"vddg", "colmux_sleep_gating")]}

# the group that holds a net that several groups drive; the precharge holds the latch nodes high
# while SAE is low, and so feeds the gates behind them
HOLDERS = {"sense": {"A": "sense_precharge", "B": "sense_precharge"}}

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
# terminals of each part that a slice may hold; the kit's resistors have a body terminal
TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "cap_cmim": 2, "rsil": 3, "rppd": 3, "rhigh": 3}


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    rest: str
    group: str = ""

    @property
    def gate(self):
        return self.nodes[1] if self.model in MOS else None

    @property
    def channel(self):
        """Terminals that carry current through the device: drain and source, or every terminal of a passive."""
        return [self.nodes[0], self.nodes[2]] if self.model in MOS else list(self.nodes)


@dataclass
class Split:
    """A sub-block rewritten with one VDD port a device group and probes on the nets between groups."""
    block: str
    ports: list
    text: str
    groups: list
    # probe name: (group that supplies the net, group whose terminals draw through it, net)
    probes: dict = field(default_factory=dict)


def logical_lines(text):
    """Lines with continuations joined and '$' and '*' comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def parse_subckt(text, name):
    """Ports and devices of one subcircuit; every line inside must be a MOS device or a kit passive."""
    lines = logical_lines(text)
    start = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(start) != 1:
        raise MeasureError(f"subcircuit {name}: found {len(start)} definitions")
    ports = lines[start[0]].split()[2:]
    devices = []
    for line in lines[start[0] + 1:]:
        if line.lower().startswith(".ends"):
            return ports, devices
        fields = line.split()
        plain = [index for index, token in enumerate(fields) if "=" not in token]
        model = fields[plain[-1]] if plain else ""
        count = TERMINALS.get(model)
        if not fields[0].upper().startswith("X") or count is None or plain[-1] != count + 1:
            raise MeasureError(f"subcircuit {name}: cannot split the line '{line}'")
        devices.append(Device(fields[0], fields[1:count + 1], model, " ".join(fields[count + 1:])))
    raise MeasureError(f"subcircuit {name}: no .ends")


def classify(block, devices):
    for device in devices:
        for group, pattern in GROUPS[block]:
            if re.fullmatch(pattern, device.name, re.IGNORECASE):
                device.group = group
                break
        else:
            device.group = f"{block}_other"
    order = [group for group, _ in GROUPS[block]] + [f"{block}_other"]
    return [group for group in order if any(device.group == group for device in devices)]


def split_block(block, text, name=None):
    """Rewrite sub-block `block` (doolatch_<block>) for the split.

    Every VDD terminal of a group goes to its own port vdd_<group>. A net inside the block
    that one group drives and another only loads with gates gets a 0 V probe for each loading
    group, so that gate tunnelling is charged to the device that tunnels and not to its driver.
    A column supply that the headers feed gets a probe for every other group on it.
    """
    name = name or f"doolatch_{block}"
    ports, devices = parse_subckt(text, name)
    groups = classify(block, devices)
    supply = [port for port in ports if port.upper() == "VDD"]
    if len(supply) != 1:
        raise MeasureError(f"{name}: no single VDD port")
    supply = supply[0]

    drivers, loads = {}, {}
    for device in devices:
        for net in device.channel:
            drivers.setdefault(net, []).append(device.group)
        if device.gate is not None:
            loads.setdefault(device.gate, []).append(device.group)

    probes = {}
    rename = {}
    port_set = {port.upper() for port in ports}
    for net, loading in loads.items():
        if net.upper() in port_set or net == supply:
            continue
        owners = [group for group in groups if group in drivers.get(net, [])]
        if not owners:
            continue
        holder = HOLDERS.get(block, {}).get(net)
        if holder in owners:
            owners.remove(holder)
            owners.insert(0, holder)
        for group in sorted(set(loading)):
            if group not in owners:
                probe = f"VP_{net}_{group}"
                probes[probe] = (owners[0], group, net)
                rename[(net, group, "gate")] = f"{net}__{group}"
    for pattern, owner in SUPPLIED.get(block, []):
        for net in drivers:
            if not re.fullmatch(pattern, net, re.IGNORECASE):
                continue
            for group in sorted(set(drivers[net])):
                if group != owner:
                    probe = f"VP_{net}_{group}"
                    probes[probe] = (owner, group, net)
                    rename[(net, group, "channel")] = f"{net}__{group}"

    lines = [f".subckt {name}_split {' '.join(ports)} {' '.join('vdd_' + group for group in groups)}"]
    for device in devices:
        nodes = []
        for index, net in enumerate(device.nodes):
            if net == supply:
                net = f"vdd_{device.group}"
            elif device.model in MOS and index == 1 and (net, device.group, "gate") in rename:
                net = rename[(net, device.group, "gate")]
            elif (device.model not in MOS or index in (0, 2)) and (net, device.group, "channel") in rename:
                net = rename[(net, device.group, "channel")]
            nodes.append(net)
        lines.append(f"{device.name} {' '.join(nodes)} {device.model} {device.rest}")
    for probe, (_, group, net) in probes.items():
        lines.append(f"{probe} {net} {net}__{group} 0")
    lines.append(f".ends {name}_split")
    return Split(block, ports, "\n".join(lines), groups, probes)


def group_currents(supplies, probes, splits, columns):
    """Current of each group in amperes, and the total.

    supplies: group to the mean current that its VDD source delivers; probes: (block, probe) to
    the mean current through it, from the supplying net into the loading group; columns: the
    mean currents that the headers pass into the array's column supplies, which are the array's.
    """
    currents = {}
    for split in splits:
        for group in split.groups:
            if group not in supplies:
                raise MeasureError(f"no supply current for group {group}")
            currents[group] = supplies[group]
    for split in splits:
        for probe, (owner, group, _) in split.probes.items():
            if (split.block, probe) not in probes:
                raise MeasureError(f"no current for probe {probe} of {split.block}")
            # a negative probe current leaves the loading group's own supply through its gate into
            # the driver's pull-down, so that group has paid for it already
            value = max(probes[(split.block, probe)], 0.0)
            currents[owner] -= value
            currents[group] += value
    if "colmux_headers" in currents:
        currents["colmux_headers"] -= sum(columns)
    total = sum(supplies.values()) - sum(columns)
    if abs(sum(currents.values()) - total) > 1e-6 * max(abs(total), 1e-12):
        raise MeasureError("the group currents do not add up to the supplies")
    return currents, total


def block_totals(currents):
    totals = {block: 0.0 for block in BLOCKS}
    for group, value in currents.items():
        block = group.split("_", 1)[0]
        if block not in totals:
            raise MeasureError(f"group {group} belongs to no sub-block")
        totals[block] += value
    return totals


def load_splits(cells):
    cells = Path(cells)
    splits = []
    for block in BLOCKS:
        path = cells / f"doolatch_{block}.spice"
        if not path.is_file():
            raise MeasureError(f"{path}: no such cell")
        splits.append(split_block(block, path.read_text()))
    return splits


COLUMNS = 4
ROWS = 16
SETTLE_WINDOW = 4e-6
SETTLE_TOLERANCE = 0.5e-9
NS = 1e-9


def inline(path):
    """A netlist without its own includes, which would bring leaf cells back in over signoff's netlist."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    return "\n".join(line for line in path.read_text().splitlines() if not line.lower().startswith(".include"))


IC_LINE = re.compile(r"\.ic\s+v\(\S*?xr(\d+)c(\d+)\.q\)=\{(\w+)\}\s+v\(\S*?\.qb\)=\{(\w+)\}", re.IGNORECASE)


def stored_pattern(path, columns=COLUMNS, rows=ROWS):
    """Whether Q of each cell (row, column) of the first columns is stored high, from an array .ic file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such stored pattern")
    pattern = {}
    for match in IC_LINE.finditer(path.read_text()):
        row, col, q, qb = int(match[1]), int(match[2]), match[3].lower(), match[4].lower()
        if {q, qb} != {"vdd", "0"}:
            raise MeasureError(f"{path}: cell r{row}c{col} is not stored as one high and one low node")
        if col < columns and row < rows:
            pattern[(row, col)] = q == "vdd"
    if len(pattern) != rows * columns:
        raise MeasureError(f"{path}: the pattern covers {len(pattern)} of {rows * columns} cells")
    return pattern


def slice_lines(splits):
    """Instances of the three split sub-blocks, each port on the slice's net of the same name.

    The column supplies go to the header side of the array's column probes, and the supply
    and ground ports to VDDA and ground; VDDA itself then feeds no device.
    """
    lines = []
    for split in splits:
        nodes = []
        for port in split.ports:
            upper = port.upper()
            if upper.startswith("VDDC"):
                nodes.append(f"vddc_slice{upper[4:]}")
            elif upper == "VDD":
                nodes.append("VDDA")
            elif upper == "VSS":
                nodes.append("0")
            else:
                nodes.append(upper)
        nodes += [f"vdd_{group}" for group in split.groups]
        lines.append(f"X{split.block} {' '.join(nodes)} doolatch_{split.block}_split")
    return lines


def current_names(splits):
    supplies = {group: f"i(v_{group})" for split in splits for group in split.groups}
    probes = {(split.block, probe): f"i(v.x{split.block}.{probe.lower()})"
              for split in splits for probe in split.probes}
    columns = [f"i(vcolumn{c})" for c in range(COLUMNS)]
    return supplies, probes, columns


def column_lines(pattern):
    """Four columns of 16 cells with the write testbench's wire loads, and their stored data."""
    lines = []
    for row in range(ROWS):
        for c in range(COLUMNS):
            lines.append(f"XR{row}C{c} WL{row} BL{c} BLB{c} vddc{c} VSSC 0 doolatch_bitcell")
    for c in range(COLUMNS):
        lines += [f"VCOLUMN{c} vddc_slice{c} vddc{c} 0", f"CVDDC{c} vddc{c} 0 30f",
                  f"CBL{c} BL{c} 0 27f", f"CBLB{c} BLB{c} 0 27f"]
    for (row, c), high in sorted(pattern.items()):
        q, qb = ("{vdd}", "0") if high else ("0", "{vdd}")
        lines.append(f".ic v(xr{row}c{c}.q)={q} v(xr{row}c{c}.qb)={qb}")
    return lines


def sleep_deck(header, netlist, root, splits, pattern, data):
    """The slice in sleep over four columns of cells, each device group on its own VDDA source.

    The slice holds data on D and on Q, as after a write and a read of that bit; the output
    latch starts in that state, because an operating point may leave it anywhere.
    """
    supplies, probes, columns = current_names(splits)
    lines = ["Doolatch slice in sleep: leakage of each device group from its own VDDA source",
             f".include {header}", f".include {netlist}", f".include {root / 'build/kit_stdcells.spice'}",
             inline(root / "cells/doolatch_bitcell.spice")]
    lines += [split.text for split in splits]
    lines += [".option method=gear reltol=1e-4",
              "* the sleep rail at the top of the clamp window, where the bitlines float highest",
              ".param vssc_sleep=0.6",
              "VVDDA VDDA 0 {vdd}", "VVDDD VDDD 0 {vddd}", "VVSSC VSSC 0 {vssc_sleep}"]
    lines += [f"V_{group} vdd_{group} 0 {{vdd}}" for split in splits for group in split.groups]
    lines.append("* sequencer outputs in sleep, through the kit's buffers")
    for net in ("EQ0", "EQ1", "EQ2", "EQ3", "CSEL0", "CSEL1", "CSEL2", "CSEL3", "WA", "WE", "SAE", "SLEEP_N"):
        lines.append(f"XB{net} {net} 0 VDDD 0 sg13g2_buf_2")
    lines.append(f"XBD D {'VDDD' if data else '0'} VDDD 0 sg13g2_buf_2")
    lines += [f"VWL{row} WL{row} 0 0" for row in range(ROWS)]
    lines += slice_lines(splits)
    lines += column_lines(pattern)
    lines += ["XLQ LQ Q VDDD 0 sg13g2_buf_1", "CQ Q 0 10f"]
    held, heldb = ("{vdd}", "0") if data else ("0", "{vdd}")
    lines.append(f".ic v(xsense.held)={held} v(xsense.heldb)={heldb}")
    saved = list(supplies.values()) + list(probes.values()) + columns
    voltages = [f"v(BL{c})" for c in range(COLUMNS)] + [f"v(BLB{c})" for c in range(COLUMNS)] + ["v(DL)", "v(DLB)", "v(Q)"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saved + voltages),
              "* the floating bitlines charge through nanoamps, so the run is long and its steps large",
              "tran 10n 20u 0 100n",
              "wrdata slice_sleep.txt " + " ".join(saved + voltages), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def stimulus_lines(path):
    """The sequencer sources and the cells' starting states of a testbench's stimulus, and nothing else of it."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such stimulus")
    lines = [line for line in path.read_text().splitlines()
             if line.startswith("VSTIM_") or line.lower().startswith(".ic ")]
    if not any(line.startswith("VSTIM_") for line in lines):
        raise MeasureError(f"{path}: no stimulus sources")
    return lines


def energy_deck(header, netlist, root, splits, stimulus, stop_ns, first_read):
    """The write testbench's stimulus on the split slice at its four columns of cells, awake.

    The output latch starts opposite to the first read's word, so that the read moves Q as
    every read of the macro testbench does.
    """
    supplies, probes, columns = current_names(splits)
    lines = ["Doolatch slice energy: the write testbench's writes and reads, each device group on its own VDDA source",
             f".include {header}", f".include {netlist}", f".include {root / 'build/kit_stdcells.spice'}",
             inline(root / "cells/doolatch_bitcell.spice")]
    lines += stimulus_lines(root / f"{stimulus}.inc")
    lines += [split.text for split in splits]
    lines += [".option method=gear reltol=1e-4",
              "VVDDA VDDA 0 {vdd}", "VVDDD VDDD 0 {vddd}", "VROWDEC VDDA_ROWDEC 0 {vdd}",
              "* the footer holds the sleep rail at ground while awake",
              "VVSSC VSSC 0 0"]
    lines += [f"V_{group} vdd_{group} 0 {{vdd}}" for split in splits for group in split.groups]
    for net in ("A0", "A1", "A2", "A3", "WLEN", "EQ0", "EQ1", "EQ2", "EQ3", "CSEL0", "CSEL1", "CSEL2", "CSEL3",
                "WE", "WA", "D", "SAE"):
        lines.append(f"XB{net} {net} STIM_{net} VDDD 0 sg13g2_buf_2")
    lines.append("XBSLEEP_N SLEEP_N VDDD VDDD 0 sg13g2_buf_2")
    wordlines = " ".join(f"WL{row}" for row in range(ROWS))
    lines.append(f"XROW A0 A1 A2 A3 WLEN SLEEP_N {wordlines} VDDA_ROWDEC 0 doolatch_rowdec")
    lines.append("* wordline load of the other twelve columns, as in the write testbench")
    lines += [f"CWL{row} WL{row} 0 73f" for row in range(ROWS)]
    lines += slice_lines(splits)
    lines += column_lines({})
    lines += ["XLQ LQ Q VDDD 0 sg13g2_buf_1", "CQ Q 0 10f"]
    held, heldb = ("0", "{vdd}") if first_read else ("{vdd}", "0")
    lines.append(f".ic v(xsense.held)={held} v(xsense.heldb)={heldb}")
    saved = list(supplies.values()) + list(probes.values()) + columns + ["v(Q)", "v(xr0c0.q)", "v(xr0c0.qb)"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saved), f"tran 10p {stop_ns:g}n",
              "wrdata slice_energy.txt " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def energy_figures(waves, splits, vdd, schedule):
    """Energy (pJ) of each group in the first write and the first read of the schedule, after checking both."""
    time = column(waves, "time")
    writes, reads = schedule["writes"], schedule["reads"]
    if len(writes) < 2 or len(reads) < 2:
        raise MeasureError("the schedule needs two writes and two reads")
    first, read = writes[0], reads[0]
    if (first["row"], first["column"]) != (0, 0) or (read["row"], read["column"]) != (0, 0):
        raise MeasureError("the first write and the first read must be of row 0, column 0")
    check = writes[1]["time_ns"] * NS
    spread = float(np.interp(check, time, column(waves, "v(xr0c0.q)") - column(waves, "v(xr0c0.qb)")))
    if (spread > 0) != bool(first["data"]) or abs(spread) < 0.5 * vdd:
        raise MeasureError(f"the first write left Q - QB at {spread:.3f} V for data {first['data']}")
    q = float(np.interp(read["sample_ns"] * NS, time, column(waves, "v(q)")))
    if (q > 0.5 * vdd) != bool(read["expected"]):
        raise MeasureError(f"the first read gave Q = {q:.3f} V, expected {read['expected']}")
    before = float(np.interp(read["time_ns"] * NS, time, column(waves, "v(q)")))
    if (before > 0.5 * vdd) == bool(read["expected"]):
        raise MeasureError("Q already held the first read's word, so the read would not move it")

    supplies_names, probe_names, column_names = current_names(splits)
    values = {}
    for label, start, stop in (("write", first["time_ns"], writes[1]["time_ns"]),
                               ("read", read["time_ns"], reads[1]["time_ns"])):
        start, stop = start * NS, stop * NS
        supplies = {group: -vdd * charge(time, column(waves, name), start, stop)
                    for group, name in supplies_names.items()}
        probes = {key: vdd * charge(time, column(waves, name), start, stop) for key, name in probe_names.items()}
        columns = [vdd * charge(time, column(waves, name), start, stop) for name in column_names]
        energies, total = group_currents(supplies, probes, splits, columns)
        values.update({f"{label}_{group}_pj": value * 1e12 for group, value in energies.items()})
        values.update({f"{label}_{block}_pj": value * 1e12 for block, value in block_totals(energies).items()})
        values[f"{label}_slice_pj"] = total * 1e12
        values[f"{label}_cells_pj"] = sum(columns) * 1e12
    return values


def run_ngspice(deck_text, folder, name):
    try:
        return readpath.run_ngspice(deck_text, Path(folder), name)
    except readpath.ReadpathError as error:
        raise MeasureError(str(error)) from error


def sleep_figures(waves, splits, window=SETTLE_WINDOW, tolerance=SETTLE_TOLERANCE):
    """Group, sub-block and slice currents (nA) and the floating levels (mV) over the run's last window."""
    time = column(waves, "time")
    stop = float(time[-1])
    start = stop - window
    supplies_names, probe_names, column_names = current_names(splits)
    supplies = {group: -mean_over(time, column(waves, name), start, stop) for group, name in supplies_names.items()}
    probes = {key: mean_over(time, column(waves, name), start, stop) for key, name in probe_names.items()}
    columns = [mean_over(time, column(waves, name), start, stop) for name in column_names]
    drawn = -sum(column(waves, name) for name in supplies_names.values()) - sum(column(waves, name) for name in column_names)
    settled(time, drawn, start, stop, tolerance)
    currents, total = group_currents(supplies, probes, splits, columns)
    values = {f"{group}_na": value * 1e9 for group, value in currents.items()}
    values.update({f"{block}_na": value * 1e9 for block, value in block_totals(currents).items()})
    values["slice_na"] = total * 1e9
    values["array_columns_na"] = sum(columns) * 1e9
    levels = [mean_over(time, column(waves, f"v(bl{c})"), start, stop) for c in range(COLUMNS)]
    levels += [mean_over(time, column(waves, f"v(blb{c})"), start, stop) for c in range(COLUMNS)]
    values["bitline_low_mv"] = min(levels) * 1e3
    values["bitline_high_mv"] = max(levels) * 1e3
    values["dl_mv"] = mean_over(time, column(waves, "v(dl)"), start, stop) * 1e3
    values["dlb_mv"] = mean_over(time, column(waves, "v(dlb)"), start, stop) * 1e3
    values["q_mv"] = mean_over(time, column(waves, "v(q)"), start, stop) * 1e3
    return values


def held_state(values, data, vdd):
    """Raise unless Q settled at the state that the run set, within a tenth of the supply."""
    target = vdd * 1e3 if data else 0.0
    if abs(values["q_mv"] - target) > 100 * vdd:
        raise MeasureError(f"Q settled at {values['q_mv']:.0f} mV with the slice holding {data}")


def both_states(runs):
    """Mean of the runs with D and Q at 0 and at 1, as half the slices hold each after the standby run's word."""
    if sorted(runs) != [0, 1]:
        raise MeasureError("the split needs a run with each state")
    if set(runs[0]) != set(runs[1]):
        raise MeasureError("the two states give different figures")
    values = {name: 0.5 * (runs[0][name] + runs[1][name]) for name in runs[0] if name.endswith("_na")}
    for state in (0, 1):
        values[f"slice_state{state}_na"] = runs[state]["slice_na"]
    for name in ("bitline_low_mv", "bitline_high_mv"):
        pick = min if "low" in name else max
        values[name] = pick(runs[0][name], runs[1][name])
    return values





def main(argv=None):
    parser = argparse.ArgumentParser(description="the data path slice split by device group")
    parser.add_argument("mode", choices=["sleep", "energy"])
    parser.add_argument("--cells", default="cells", help="folder of the slice's sub-block netlists")
    parser.add_argument("--stimulus", default="benches/stimulus/write",
                        help="the write testbench's stimulus, as .inc and .json")
    arguments = parser.parse_args(argv)
    root = Path.cwd()
    try:
        folder, header, netlist, vdd = signoff_environment()
        splits = load_splits(root / arguments.cells)
        if arguments.mode == "sleep":
            pattern = stored_pattern(root / STORED)
            runs = {}
            for state in (0, 1):
                name = f"slice_sleep{state}"
                deck = sleep_deck(header, netlist, root, splits, pattern, state).replace("slice_sleep.txt", f"{name}.txt")
                run_ngspice(deck, folder, name)
                runs[state] = sleep_figures(read_wrdata(folder / f"{name}.txt"), splits)
                held_state(runs[state], state, vdd)
            values = both_states(runs)
        else:
            schedule = load_schedule(root / f"{arguments.stimulus}.json", ("writes", "reads", "total_ns"))
            deck = energy_deck(header, netlist, root, splits, arguments.stimulus, schedule["reads"][1]["time_ns"],
                               schedule["reads"][0]["expected"])
            run_ngspice(deck, folder, "slice_energy")
            values = energy_figures(read_wrdata(folder / "slice_energy.txt"), splits, vdd, schedule)
    except (MeasureError, WaveError) as error:
        print(f"slicesplit: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
