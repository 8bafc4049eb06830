import numpy as np
import pytest

from doolatch.measure import MeasureError
from doolatch.post.seqwire import BUSES, COPIES, INPUTS, figures, phase_model
from doolatch.waves import WaveError

NS = 1e-9
VDD = 1.2
STEP = 0.01 * NS
EDGES = 40

# inputs on each edge after reset: (cen, wen, sleep, a, d); reset holds the first three edges
REQUESTS = {4: (1, 0, 0, 0b000110, 0), 9: (1, 1, 0, 0b101001, 0b1010), 15: (1, 0, 0, 0b110011, 0),
            20: (0, 0, 1, 0, 0), 24: (1, 1, 0, 0b000000, 0b0101), 31: (1, 0, 0, 0b000001, 0)}


def bit_names(name, width):
    return [name] if width == 1 and name not in BUSES else [f"{name}{bit}" for bit in range(width)]


def build(late=None, prefix=""):
    """Waves of one copy driven by REQUESTS, its outputs 0.3 ns after each edge.

    late (edge, name) moves that output's change after the given edge to 1.1 ns, past the next edge.
    """
    model_module = phase_model()
    model = model_module.SequencerModel()
    time = np.arange(0, (EDGES + 1.5) * NS, STEP)
    edge_times = [(index + 1) * NS for index in range(EDGES)]
    clock = VDD * (((time / NS) % 1.0 >= 0.0) & ((time / NS) % 1.0 < 0.5) & (time >= 1 * NS))
    waves = {f"v({prefix}clk)": clock}
    outputs = {name: BUSES.get(name, 1) for name in model_module.OUTPUTS}
    levels = {f"{name}": np.zeros_like(time) for name, width in list(INPUTS.items()) + list(outputs.items())
              for name in bit_names(name, width)}
    value = model.outputs()
    for name, width in outputs.items():
        for bit, label in enumerate(bit_names(name, width)):
            levels[label][:] = VDD * ((value[name] >> bit) & 1)
    for index, edge in enumerate(edge_times):
        rst_n = int(index >= 1)
        cen, wen, sleep, a, d = REQUESTS.get(index, (0, 0, 0, 0, 0))
        # inputs move half a period before the edge
        inputs = dict(rst_n=rst_n, cen=cen, wen=wen, sleep=sleep, a=a, d=d)
        for name, width in INPUTS.items():
            for bit, label in enumerate(bit_names(name, width)):
                levels[label][time >= edge - 0.5 * NS] = VDD * ((inputs[name] >> bit) & 1)
        model.edge(**inputs)
        value = model.outputs()
        for name, width in outputs.items():
            delay = 1.1 * NS if late == (index, name) else 0.3 * NS
            for bit, label in enumerate(bit_names(name, width)):
                levels[label][time >= edge + delay] = VDD * ((value[name] >> bit) & 1)
    waves.update({f"v({prefix}{label})": signal for label, signal in levels.items()})
    return time, waves


def both(late_a=None, late_b=None):
    time, waves = build(late_a, COPIES["A"])
    _, other = build(late_b, COPIES["B"])
    waves.update(other)
    waves["time"] = time
    return waves


def accesses():
    return sum(1 for request in REQUESTS.values() if request[0])


def test_every_access_right():
    results = figures(both(), VDD, accesses())
    for select, outputs, count, wrong, _ in results.values():
        assert (select, outputs, count, wrong) == (5, 5, 5, 0)


@pytest.mark.parametrize("order", ["a", "b"])
def test_late_select_counts_in_the_copy_that_has_it(order):
    # the write captured at edge 9 raises its select after edge 10; that change made 1.1 ns late
    late = (10, "csel")
    results = figures(both(late_a=late) if order == "a" else both(late_b=late), VDD, accesses())
    bad, good = ("A", "B") if order == "a" else ("B", "A")
    assert results[bad][0] == 4 and results[bad][1] == 4 and results[bad][3] == 1
    assert results[good][:4] == (5, 5, 5, 0)


def test_late_wordline_fails_outputs_but_not_select():
    results = figures(both(late_a=(5, "wlen")), VDD, accesses())
    assert results["A"][0] == 5 and results["A"][1] == 4


def test_late_select_between_accesses_counts_as_an_edge_only():
    # edge 20 enters sleep; EQ falls there
    results = figures(both(late_b=(20, "eq")), VDD, accesses())
    assert results["B"][:3] == (5, 5, 5) and results["B"][3] == 1


def test_count_of_accesses_must_match_the_stimulus():
    with pytest.raises(MeasureError):
        figures(both(), VDD, accesses() + 1)


def test_missing_output_fails():
    waves = both()
    del waves["v(b_csel2)"]
    with pytest.raises(WaveError):
        figures(waves, VDD, accesses())


def test_input_between_levels_fails():
    waves = both()
    waves["v(cen)"] = np.full_like(waves["v(cen)"], VDD / 2)
    with pytest.raises(MeasureError):
        figures(waves, VDD, accesses())
