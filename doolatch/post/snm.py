import os
import sys
from pathlib import Path

from doolatch.snm import ButterflyError, butterfly
from doolatch.waves import WaveError, column, read_wrdata


def curves(path):
    waves = read_wrdata(path)
    return waves[next(iter(waves))], column(waves, "v(q)"), column(waves, "v(qb)")


def figures(folder):
    folder = Path(folder)
    snm = butterfly(*curves(folder / "snm_ground.txt"))[0]
    q_high = butterfly(*curves(folder / "snm_sense_q_high.txt"))[1]
    q_low = butterfly(*curves(folder / "snm_sense_q_low.txt"))[2]
    return {"snm_mv": snm * 1e3, "snm_sensing_mv": min(q_high, q_low) * 1e3}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("snm: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        values = figures(folder)
    except (WaveError, ButterflyError) as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
