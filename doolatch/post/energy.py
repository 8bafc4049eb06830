import os
import sys
from pathlib import Path

from doolatch.measure import MeasureError
from doolatch.readout import load_schedule, read_energy, reads, supply_from_environment
from doolatch.waves import WaveError, read_wrdata


def main():
    try:
        vdd = supply_from_environment()
        schedule = load_schedule(Path("benches/stimulus/energy.json"))
        waves = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "energy.txt")
        right, total, _, _ = reads(waves, schedule, vdd)
        if right != total:
            raise MeasureError(f"only {right} of {total} reads right, so the energy is not that of a read")
        energies, idle = read_energy(waves, schedule, vdd)
        for energy, current in zip(energies, idle):
            print(f"read window: {energy * 1e12:.4f} pJ, idle {current * 1e9:.2f} nA")
        print(f"read_pj = {max(energies) * 1e12:.4f}")
        print(f"idle_na = {max(idle) * 1e9:.3f}")
    except (MeasureError, WaveError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
