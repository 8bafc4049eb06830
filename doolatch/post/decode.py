import os
import sys
from pathlib import Path

from doolatch.measure import MeasureError, decoded_rows
from doolatch.readout import supply_from_environment
from doolatch.waves import WaveError, column, read_wrdata

ROWS = 16


def figures(path, vdd):
    waves = read_wrdata(path)
    time = waves[next(iter(waves))]
    address = [column(waves, f"v(a{bit})") for bit in range(4)]
    wordlines = [column(waves, f"v(wl{row})") for row in range(ROWS)]
    right, accesses = decoded_rows(time, column(waves, "v(wlen)"), address, wordlines, vdd)
    return sorted(right), accesses


def main():
    try:
        vdd = supply_from_environment()
        right, accesses = figures(Path(os.environ["SIGNOFF_DIR"]) / "decode.txt", vdd)
    except (MeasureError, WaveError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    missed = sorted(set(range(ROWS)) - set(right))
    print(f"accesses: {accesses}, rows missed: {' '.join(map(str, missed)) or 'none'}")
    print(f"rows_ok = {len(right)}")


if __name__ == "__main__":
    main()
