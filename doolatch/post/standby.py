import os
import sys
from pathlib import Path

from doolatch.measure import MeasureError, clock_edge, crossings, value_at
from doolatch.readout import block_energies, supply_from_environment
from doolatch.standby import asleep, block_currents, read_word, settled
from doolatch.waves import WaveError, column, read_wrdata

NS = 1e-9

# the deck's stimulus: the word written at 6 ns and read at 12 ns, sleep from the edge at 16 ns
# to the edge at 12001 ns, which wakes the macro
WORD = 0b1010
READ_SAMPLE_NS = 15.9
SLEEP_EDGE_NS = 16.0
WAKE_EDGE_NS = 12001.0
WINDOW_NS = 200.0
# the sequencer holds BUSY for two edges after the wake edge, and the next edge may take a request
WAKE_CYCLES = 3
PERIOD_NS = 1.0


def main():
    try:
        vdd = supply_from_environment()
        waves = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "standby.txt")
        time = column(waves, "time")
        clock = column(waves, "v(clk)")
        wake = clock_edge(time, clock, WAKE_EDGE_NS * NS, vdd)
        stop = wake - 0.5 * NS
        start = stop - WINDOW_NS * NS

        word = read_word(waves, READ_SAMPLE_NS * NS, vdd)
        if word != WORD:
            raise MeasureError(f"the read before sleep gave {word}, expected {WORD}")
        asleep(waves, start, vdd)
        asleep(waves, stop, vdd)
        settled(time, column(waves, "v(vssc)"), start, stop, 0.002)

        blocks, total = block_currents(waves, start, stop)
        for name, current in blocks.items():
            print(f"{name}_na = {current * 1e9:.2f}")
        vssc = column(waves, "v(vssc)")
        print(f"vssc_mv = {value_at(time, vssc, stop) * 1000:.1f}")
        print(f"leakage_na = {total * 1e9:.2f}")

        # entry and exit: the charge of the cycles after the sleep edge and of the wake cycles
        entry = clock_edge(time, clock, SLEEP_EDGE_NS * NS, vdd)
        length = WAKE_CYCLES * PERIOD_NS * NS
        entered = block_energies(waves, vdd, entry, entry + length)
        woken = block_energies(waves, vdd, wake, wake + length)
        print(f"entry_pj = {entered['total'] * 1e12:.4f}")
        print(f"exit_pj = {woken['total'] * 1e12:.4f}")
        busy = crossings(time, column(waves, "v(busy)"), vdd / 2, "fall")
        busy = busy[(busy > wake) & (busy < wake + length)]
        if busy.size != 1:
            raise MeasureError(f"BUSY fell {busy.size} times in the wake cycles, once expected")
        print(f"wake_busy_ns = {(busy[0] - wake) / NS:.4f}")
        low = crossings(time, column(waves, "v(vssc)"), 0.05, "fall")
        low = low[(low > wake) & (low < wake + length)]
        if low.size == 0:
            raise MeasureError("VSSC did not fall under 50 mV in the wake cycles")
        print(f"wake_vssc_ns = {(low[0] - wake) / NS:.4f}")
    except (MeasureError, WaveError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
