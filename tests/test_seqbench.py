import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl" / "tb"))

import seqbench  # noqa: E402
from phase_model import OUTPUTS, SequencerModel  # noqa: E402
from scoreboard import Scoreboard  # noqa: E402

CASES = Path(__file__).parent / "cases"

# RST_N released between edge 0 and edge 1; a request at edge 3 is ignored, a read of
# 0x2d (row b, select 1) is taken at edge 4, a write of 9 to 0x12 (row 4, select 2) at
# edge 8, SLEEP is seen at edge 14 and dropped for edge 17, and a read is taken at 20
STIMULUS = {3: dict(cen=1, a=0x3F, d=0xF), 4: dict(cen=1, a=0x2D, d=0x6), 8: dict(cen=1, wen=1, a=0x12, d=0x9),
            14: dict(sleep=1), 15: dict(sleep=1), 16: dict(sleep=1), 20: dict(cen=1, a=0x01, d=0x2)}
LAST_EDGE = 20

# edges at which each output changes, with its new value
CHANGES = {
    "busy": [(3, 0), (4, 1), (7, 0), (8, 1), (12, 0), (14, 1), (19, 0), (20, 1)],
    "row": [(4, 0xB), (8, 0x4), (20, 0x0)],
    "data": [(4, 0x6), (8, 0x9), (20, 0x2)],
    "wlen": [(5, 1), (7, 0), (9, 1), (12, 0)],
    "sae": [(6, 1), (7, 0)],
    "we": [(10, 1), (13, 0)],
    "wa": [(9, 1), (11, 0)],
    "csel": [(5, 0b0010), (7, 0), (9, 0b0100), (13, 0)],
    "eq": [(5, 0b1101), (7, 0b1111), (10, 0b1011), (13, 0b1111), (14, 0), (17, 0b1111)],
    "sleep_n": [(14, 0), (17, 1)],
}


def inputs_at(edge):
    return dict(dict(rst_n=1, cen=0, wen=0, sleep=0, a=0, d=0), **STIMULUS.get(edge, {}))


def predicted():
    model = SequencerModel()
    trace = [model.outputs()]
    for edge in range(1, LAST_EDGE + 1):
        model.edge(**inputs_at(edge))
        trace.append(model.outputs())
    return trace


def changes(trace, name):
    return [(edge, trace[edge][name]) for edge in range(1, len(trace)) if trace[edge][name] != trace[edge - 1][name]]


def test_reset_state():
    assert predicted()[0] == dict(busy=1, row=0, wlen=0, eq=0b1111, csel=0, we=0, wa=0, sae=0, sleep_n=1, data=0)


@pytest.mark.parametrize("name", OUTPUTS)
def test_phase_edges(name):
    assert changes(predicted(), name) == CHANGES[name]


def test_reset_at_edge_clears_access():
    model = SequencerModel()
    for edge in range(1, 6):
        model.edge(**inputs_at(edge))
    assert model.outputs()["wlen"] == 1
    model.edge(rst_n=0)
    assert model.outputs() == predicted()[0]


def test_scoreboard_passes_the_model():
    score = Scoreboard(report=lambda message: None)
    for edge, want in enumerate(predicted()):
        if edge:
            score.edge(inputs_at(edge))
        score.check(dict(want))
    assert (score.checks, score.failures) == (LAST_EDGE + 1, 0)


def replay(trace, inputs=inputs_at, release_edge=None):
    score = Scoreboard(report=lambda message: None)
    for edge, got in enumerate(trace):
        if edge:
            score.edge(inputs(edge), release=edge == release_edge)
        score.check(got)
    return score


def test_scoreboard_counts_a_late_sense_edge():
    trace = predicted()
    trace[6] = dict(trace[6], sae=0)
    trace[7] = dict(trace[7], sae=1)
    score = replay(trace)
    # two wrong SAE values, and SAE open at edge 7 with BUSY low
    assert score.mismatches == {"sae": 2}
    assert score.failures == 3


def test_scoreboard_counts_early_busy():
    trace = predicted()
    trace[11] = dict(trace[11], busy=0)
    score = replay(trace)
    # BUSY low with the wordline still up, and WE and CSEL up in a second cycle with BUSY low
    assert score.mismatches == {"busy": 1}
    assert score.failures == 3


def test_write_closes_its_column_in_the_first_idle_cycle():
    trace = predicted()
    assert (trace[12]["busy"], trace[12]["we"], trace[12]["csel"], trace[12]["eq"]) == (0, 1, 0b0100, 0b1011)
    assert (trace[13]["we"], trace[13]["csel"], trace[13]["eq"]) == (0, 0, 0b1111)


def test_write_holds_its_column_clamped_for_one_cycle():
    trace = predicted()
    step = trace[9]
    assert (step["wlen"], step["wa"], step["csel"], step["eq"], step["we"]) == (1, 1, 0b0100, 0b1111, 0)
    assert (trace[10]["eq"], trace[10]["we"]) == (0b1011, 1)


def test_scoreboard_counts_an_early_column_release():
    trace = predicted()
    trace[9] = dict(trace[9], eq=0b1011, we=1)
    score = replay(trace)
    assert score.mismatches == {"eq": 1, "we": 1}
    assert score.failures == 2


def test_scoreboard_counts_a_write_enable_left_open():
    # WE still up in the second idle cycle after the write
    trace = predicted()
    trace[13] = dict(trace[13], we=1, csel=0b0100, eq=0b1011)
    score = replay(trace)
    assert score.mismatches == {"we": 1, "csel": 1, "eq": 1}
    assert score.failures == 4


def test_scoreboard_counts_a_released_column_not_selected():
    trace = predicted()
    trace[10] = dict(trace[10], eq=0b0011)
    score = replay(trace)
    assert score.mismatches == {"eq": 1}
    assert score.failures == 2


def test_scoreboard_counts_unknown_outputs():
    trace = predicted()
    trace[10] = dict(trace[10], row=None, we=None)
    assert replay(trace).failures == 2


def test_scoreboard_counts_a_lost_request():
    # the read of edge 20 not taken although BUSY was low before it
    trace = predicted()
    trace[20] = dict(trace[19])
    score = replay(trace)
    assert score.mismatches == {"busy": 1, "row": 1, "data": 1}
    assert score.failures == 4


def release_at(edge):
    model = SequencerModel()
    trace = [model.outputs()]
    for number in range(1, 12):
        model.edge(**dict(inputs_at(number), rst_n=int(number >= edge)))
        trace.append(model.outputs())
    return trace


def low_until_edge_two(edge):
    # the bench passes the level before the edge, and the release flag, at the edge where RST_N rises
    return dict(inputs_at(edge), rst_n=int(edge > 2))


def test_release_at_edge_takes_either_outcome():
    # RST_N rises with edge 2: the design may have seen it at edge 2 or only at edge 3
    assert replay(release_at(2), low_until_edge_two, release_edge=2).failures == 0
    assert replay(release_at(3), low_until_edge_two, release_edge=2).failures == 0


def test_release_at_edge_refuses_other_outcomes():
    assert replay(release_at(1), low_until_edge_two, release_edge=2).failures > 0
    assert replay(release_at(4), low_until_edge_two, release_edge=2).failures > 0


def test_cocotb_result():
    assert seqbench.cocotb_failures((CASES / "seqbench_cocotb.txt").read_text()) == 3


@pytest.mark.parametrize("case", ["seqbench_cocotb_garbled.txt", "seqbench_cocotb_no_failures.txt",
                                  "seqbench_cocotb_few_reads.txt"])
def test_cocotb_result_refused(case):
    with pytest.raises(seqbench.BenchError):
        seqbench.cocotb_failures((CASES / case).read_text())


def test_cocotb_result_printed_twice():
    text = (CASES / "seqbench_cocotb.txt").read_text()
    with pytest.raises(seqbench.BenchError):
        seqbench.cocotb_failures(text + "failures = 0\n")


def test_cocotb_empty_result():
    with pytest.raises(seqbench.BenchError):
        seqbench.cocotb_failures("")


def test_reset_result():
    assert seqbench.reset_unknowns((CASES / "seqbench_reset.log").read_text()) == 2


@pytest.mark.parametrize("case", ["seqbench_reset_garbled.log", "seqbench_reset_cut.log"])
def test_reset_result_refused(case):
    with pytest.raises(seqbench.BenchError):
        seqbench.reset_unknowns((CASES / case).read_text())


def test_cocotb_test_status(tmp_path):
    seqbench.cocotb_passed(CASES / "seqbench_results_passed.xml")
    with pytest.raises(seqbench.BenchError):
        seqbench.cocotb_passed(CASES / "seqbench_results_failed.xml")
    with pytest.raises(seqbench.BenchError):
        seqbench.cocotb_passed(tmp_path / "missing.xml")


def test_failed_command(tmp_path):
    with pytest.raises(seqbench.BenchError):
        seqbench.run(["false"], tmp_path, "false.log")
