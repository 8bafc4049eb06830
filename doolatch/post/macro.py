import os
import sys
from pathlib import Path

from doolatch.measure import MeasureError
from doolatch.readout import load_schedule, read_swing, reads, supply_from_environment
from doolatch.waves import WaveError, read_wrdata


def main(schedule_name="macro", waves_name="macro.txt", swing=True, timed=True):
    try:
        vdd = supply_from_environment()
        schedule = load_schedule(Path("benches/stimulus") / f"{schedule_name}.json")
        waves = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / waves_name)
        right, total, access, records = reads(waves, schedule, vdd)
        for record in records:
            read = "x" if record["read"] is None else f"{record['read']:x}"
            access_text = "" if record["access_ns"] is None else f" access {record['access_ns']:.3f} ns"
            access_text += f" ({record['error']})" if "error" in record else ""
            print(f"read at {record['time_ns']:.0f} ns: expected {record['expected']:x} read {read}{access_text}")
        print(f"words_ok = {right}")
        if timed:
            if access is None:
                raise MeasureError("a read showed no output edge, so the run has no access time")
            print(f"access_ns = {access:.4f}")
        if swing:
            nodes = [name for name in waves if name.startswith("v(") and
                     any(key in name for key in (".bl", ".dl"))]
            if not nodes:
                raise MeasureError("no bitline or data-line node in the waveform file")
            value, where = read_swing(waves, schedule, vdd, nodes)
            print(f"worst swing on {where[0]} in the read at {where[1]:.0f} ns")
            print(f"swing_mv = {value * 1000:.2f}")
    except (MeasureError, WaveError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
