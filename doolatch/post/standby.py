import os
import sys
from pathlib import Path

from doolatch.measure import MeasureError
from doolatch.readout import supply_from_environment
from doolatch.standby import asleep, block_currents, read_word, settled
from doolatch.waves import WaveError, column, read_wrdata

NS = 1e-9

# the deck's stimulus: the word written at 6 ns and read at 12 ns, sleep from the edge at 16 ns
WORD = 0b1010
READ_SAMPLE_NS = 15.9
WINDOW_NS = 200.0


def main():
    try:
        vdd = supply_from_environment()
        waves = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "standby.txt")
        time = column(waves, "time")
        stop = float(time[-1])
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
        print(f"vssc_mv = {float(vssc[-1]) * 1000:.1f}")
        print(f"leakage_na = {total * 1e9:.2f}")
    except (MeasureError, WaveError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
