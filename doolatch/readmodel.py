import re
from pathlib import Path

import numpy as np

from doolatch.measure import MeasureError, access_time, clock_edge, crossings, word_at
from doolatch.waves import column

NS = 1e-9
SAE_RISES_NS = (1.2, 3.7, 6.2)
SIGN_CHANGES_NS = (2.45, 4.95)
REGEN_STOP_NS = 8.4
# the fractions of the mean cell current that the four slices of the regeneration deck read
REGEN_FRACTIONS = (0.4, 0.6, 0.8, 1.0)
SLICES = 4


def sense_node(netlist_text, instance, name):
    """Name of a sense amplifier node of a slice instance, in the extracted or the schematic slice."""
    extracted = re.search(r"\bxsense_heldb\b", netlist_text, re.IGNORECASE) is not None
    return f"{instance}.xsense_{name}" if extracted else f"{instance}.xsense.{name}"


def template_deck(path, header, netlist, root, inline):
    """A deck of benches/ with the signoff header and netlist.

    The levels above the leaf cells and the sequencer netlist are inlined without their own
    includes, which would bring the leaves back in or name paths relative to the project.
    """
    source = Path(path).read_text().splitlines()
    body = []
    for line in source[1:]:
        if line.lower().startswith(".include "):
            target = line.split(None, 1)[1].strip()
            own = target.startswith(("cells/", "build/doolatch_"))
            body.append(inline(root / target) if own else f".include {root / target}")
        else:
            body.append(line)
    return "\n".join([source[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def preset_lines(netlist_text, word, prefix="xdut.xcore.xdp"):
    """Initial conditions that make every slice's SR latch hold one bit of word."""
    lines = []
    for bit in range(SLICES):
        one = (word >> bit) & 1
        held = sense_node(netlist_text, f"{prefix}{bit}", "held")
        heldb = sense_node(netlist_text, f"{prefix}{bit}", "heldb")
        lines.append(f".ic v({held})={'{vdd}' if one else '0'} v({heldb})={'0' if one else '{vdd}'}")
    return lines


def with_lines(deck_text, lines):
    """The deck with lines added before its .end."""
    head, end = deck_text.rstrip().rsplit("\n", 1)
    if end.strip().lower() != ".end":
        raise MeasureError("deck does not close with .end")
    return "\n".join([head] + lines + [end]) + "\n"


def regen_deck(header, netlist, kit_cells, netlist_text, common, differences):
    """Four slices read three times, each by its own differential current, through one SAE line.

    Slice k takes common -+ differences[k]/2 on BL0 and BLB0: negative in the first and third
    read and positive in the second, so that every Q rises in the second read and falls in the third.
    """
    if len(differences) != SLICES:
        raise MeasureError(f"the regeneration deck reads {SLICES} slices")
    lines = ["Doolatch regeneration: four slices read at four input currents, SAE through a kit buffer",
             f".include {header}", f".include {netlist}", f".include {kit_cells}",
             ".option method=gear reltol=1e-3", "",
             "VVDDA VDDA 0 {vdd}", "VLOW LOW 0 0", "VHIGH HIGH 0 {vdd}"]
    sae = ["0 0"]
    for rise in SAE_RISES_NS:
        sae += [f"{rise - 0.05:.2f}n 0", f"{rise:.2f}n {{vdd}}", f"{rise + 0.95:.2f}n {{vdd}}", f"{rise + 1.0:.2f}n 0"]
    lines += [f"VSTIM_SAE STIM_SAE 0 pwl({' '.join(sae)})", "XBSAE SAE STIM_SAE VDDA 0 sg13g2_buf_1", ""]

    first, second = SIGN_CHANGES_NS
    for index, difference in enumerate(differences):
        low, high = f"{{{common:.5e} - {difference:.5e} / 2}}", f"{{{common:.5e} + {difference:.5e} / 2}}"

        def shape(start, middle):
            return (f"pwl(0 0 0.2n {start} {first:.2f}n {start} {first + 0.1:.2f}n {middle} "
                    f"{second:.2f}n {middle} {second + 0.1:.2f}n {start})")
        lines += [
            f"IP{index} 0 BL{index} {shape(low, high)}",
            f"IN{index} 0 BLB{index} {shape(high, low)}",
            f"CP{index} BL{index} 0 27f",
            f"CN{index} BLB{index} 0 27f",
            f"XS{index} BL{index} LOW LOW LOW BLB{index} LOW LOW LOW HIGH HIGH HIGH HIGH LOW HIGH HIGH HIGH"
            f" HIGH LOW LOW LOW LOW SAE LOW HIGH LOW Q{index} VDDA 0 doolatch_datapath",
            f"XLQ{index} LQ{index} Q{index} VDDA 0 sg13g2_buf_1",
            f"CQ{index} Q{index} 0 10f", ""]

    nodes = ["v(sae)"]
    for index in range(SLICES):
        nodes += [f"v({sense_node(netlist_text, f'xs{index}', name)})" for name in ("sael", "setin", "rstin", "heldb")]
        nodes.append(f"v(q{index})")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(nodes), f"tran 10p {REGEN_STOP_NS}n",
              "wrdata regen.txt " + " ".join(nodes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def first_after(time, signal, level, direction, start, window):
    edges = crossings(time, signal, level, direction)
    edges = edges[(edges > start) & (edges <= start + window)]
    if edges.size == 0:
        raise MeasureError(f"no {direction} crossing within {window / NS:.2f} ns of {start / NS:.3f} ns")
    return float(edges[0])


def regen_terms(waves, netlist_text, vdd, window=1.5 * NS):
    """Delays of the sense path of every slice in the second (Q rising) and third (Q falling) read.

    Returns one record a slice and read: 'slice', 'rising', and the delays in seconds of the SAE
    buffer (SAE to the buffered SAE), the regeneration (buffered SAE to the rise of the inverter
    on the losing latch output), the SR latch (that rise to heldb) and the Q driver (heldb to Q).
    """
    time = column(waves, "time")
    half = vdd / 2
    records = []
    for rise_ns, rising in zip(SAE_RISES_NS[1:], (True, False)):
        sae = clock_edge(time, column(waves, "v(sae)"), rise_ns * NS, vdd)
        for index in range(SLICES):
            def wave(name):
                return column(waves, f"v({sense_node(netlist_text, f'xs{index}', name)})")
            buffered = first_after(time, wave("sael"), half, "rise", sae, window)
            decided = first_after(time, wave("setin" if rising else "rstin"), half, "rise", buffered, window)
            latched = first_after(time, wave("heldb"), half, "fall" if rising else "rise", decided, window)
            driven = first_after(time, column(waves, f"v(q{index})"), half, "rise" if rising else "fall",
                                 latched, window)
            records.append({"slice": index, "rising": rising, "sae_buffer": buffered - sae,
                            "regeneration": decided - buffered, "latch": latched - decided,
                            "driver": driven - latched})
    return records


def clock_to_sae(waves, schedule, vdd, sae_cycles):
    """Clock edge that raises SAE in the scheduled read to SAE's rising 50% crossing at the slices, in seconds.

    The sense delay puts that crossing up to about 1.2 ns after the edge at the slow corner, so it is
    looked for within one and a half periods.
    """
    time = column(waves, "time")
    reads = schedule["reads"]
    if len(reads) != 1:
        raise MeasureError("the sequencer run holds one read")
    nominal = (reads[0]["time_ns"] + sae_cycles * schedule["period_ns"]) * NS
    edge = clock_edge(time, column(waves, "v(clk)"), nominal, vdd)
    return first_after(time, column(waves, "v(sae)"), vdd / 2, "rise", edge, 1.5 * schedule["period_ns"] * NS) - edge


def transistor_access(waves, schedule, vdd):
    """Access time of the one scheduled read from the preset word; a wrong word at the end of the run fails."""
    time = column(waves, "time")
    reads = schedule["reads"]
    if len(reads) != 1 or "preset_word" not in schedule:
        raise MeasureError("the transistor read schedule holds one read and the preset word")
    read = reads[0]
    edge = clock_edge(time, column(waves, "v(clk)"), read["time_ns"] * NS, vdd)
    bits = [column(waves, f"v(q{bit})") for bit in range(SLICES)]
    window = schedule["sample_after_ns"] * NS
    word = word_at(time, bits, edge + window, vdd)
    if word != read["expected"]:
        found = "an unknown word" if word is None else f"{word:x}"
        raise MeasureError(f"the transistor read gave {found}, expected {read['expected']:x}")
    return access_time(time, edge, bits, schedule["preset_word"], read["expected"], window, vdd)


def noise_deck(header, netlist, common):
    """One slice sensing a balanced input, for the noise on its data lines before SAE."""
    lines = ["Doolatch sense input noise: one slice, balanced bitline currents, SAE low",
             f".include {header}", f".include {netlist}", "",
             "VVDDA VDDA 0 {vdd}", "VLOW LOW 0 0", "VHIGH HIGH 0 {vdd}",
             f"IP 0 BL0 dc {common:.5e} ac 1", f"IN 0 BLB0 dc {common:.5e}",
             "CP BL0 0 27f", "CN BLB0 0 27f",
             "XS BL0 LOW LOW LOW BLB0 LOW LOW LOW HIGH HIGH HIGH HIGH LOW HIGH HIGH HIGH"
             " HIGH LOW LOW LOW LOW LOW LOW HIGH LOW Q VDDA 0 doolatch_datapath", "CQ Q 0 10f", "",
             ".control", "set num_threads=1", "op",
             "tf v(xs.dl, xs.dlb) IP",
             "let rt = abs(transfer_function)", 'echo "transimpedance_ohm = $&rt"',
             "noise v(xs.dl, xs.dlb) IP dec 20 1k 100g", "setplot noise2",
             "let vn = onoise_total", 'echo "output_noise_v = $&vn"',
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def input_noise(output_noise, transimpedance):
    """Input-referred differential current noise (A rms) from the integrated data-line noise and the DC gain."""
    if not (np.isfinite(output_noise) and output_noise > 0):
        raise MeasureError(f"output noise must be positive, got {output_noise}")
    if not (np.isfinite(transimpedance) and transimpedance > 0):
        raise MeasureError(f"transimpedance must be positive, got {transimpedance}")
    return output_noise / transimpedance
