import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).parent.parent
spec = importlib.util.spec_from_file_location("gen_write_stimulus", ROOT / "scripts" / "gen_write_stimulus.py")
gen = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen)


def test_write_edges_follow_the_phase_table():
    _, schedule = gen.build()
    for write in schedule["writes"]:
        start = write["time_ns"]
        assert (write["assist_ns"], write["clamp_end_ns"], write["assist_fall_ns"], write["wordline_fall_ns"],
                write["end_ns"]) == (start + 1, start + 2, start + 3, start + 4, start + 5)
    starts = [write["time_ns"] for write in schedule["writes"]]
    assert all(later - earlier == 5 for earlier, later in zip(starts, starts[1:]))


def test_release_comes_a_cycle_after_the_wordline():
    changes, schedule = gen.build()
    write = schedule["writes"][0]
    select = write["column"]
    rising, falling = {}, {}
    for time, name, level in sorted(changes):
        if time > write["time_ns"]:
            (rising if level else falling).setdefault(name, time)
    assert rising["WLEN"] == rising["WA"] == rising[f"CSEL{select}"] == write["assist_ns"]
    assert rising["WE"] == falling[f"EQ{select}"] == write["clamp_end_ns"]


def test_only_undisturbed_cells_are_dropped():
    dropped = {(row, column) for row in range(gen.ROWS) for column in range(gen.SELECTS)
               if not gen.simulated(row, column)}
    assert dropped == {(row, 2) for row in range(1, 15)}
    _, schedule = gen.build()
    for entry in schedule["writes"] + schedule["reads"] + schedule["held"]:
        assert gen.simulated(entry["row"], entry["column"])


def test_stand_in_loads_match_the_dropped_cells():
    loads = {line.split()[1]: float(line.split()[3].rstrip("f")) for line in gen.cells() if line.startswith("CSTAND")}
    assert loads["VDDC2"] == 14 * gen.CELL_LOAD_FF["supply"]
    assert loads["BL2"] == loads["BLB2"] == 14 * gen.CELL_LOAD_FF["bitline"]
    assert loads["WL7"] == gen.CELL_LOAD_FF["wordline"] and "WL0" not in loads
    assert len([line for line in gen.cells() if "doolatch_bitcell" in line]) == 50


def test_deck_saves_every_simulated_cell():
    deck = (ROOT / "benches" / "write.sp").read_text().lower()
    written = deck[deck.index("wrdata"):]
    saved = set(re.findall(r"v\(xr(\d+)c(\d+)\.q\)", written))
    assert saved == {(str(row), str(column)) for row in range(gen.ROWS) for column in range(gen.SELECTS)
                     if gen.simulated(row, column)}
