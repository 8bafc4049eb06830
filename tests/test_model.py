import math

import pytest

from model import ModelError
from model.access import (REFERENCE_CURRENT, ReadPath, Regeneration, bit_access, error_pct,
                          fit_regeneration, word_access)
from model.failure import (analytic_rate, draw, log10_rate, log_tail, resolved_below, tail)

NS = 1e-9
UA = 1e-6

# gaussian tail values typed in from a 40-digit evaluation of erfc
Q2 = 2.275013194817921e-2
Q3 = 1.349898031630095e-3
Q4 = 3.167124183311992e-5
LOG10_Q20 = -88.56009534307559
LOG10_Q40 = -349.4370064593458


def path(**changes):
    values = dict(period=1 * NS, sae_cycles=2, clock_to_sae=0.55 * NS, sae_buffer=0.12 * NS,
                  regeneration=Regeneration(t0=0.3 * NS, tau=0.1 * NS),
                  latch_rise=0.11 * NS, latch_fall=0.13 * NS, driver_rise=0.09 * NS, driver_fall=0.14 * NS)
    values.update(changes)
    return ReadPath(**values)


# regeneration

def test_fit_recovers_known_line():
    t0, tau = 0.31 * NS, 0.083 * NS
    currents = [0.5 * UA, 1 * UA, 2 * UA, 5 * UA, 12 * UA, 30 * UA]
    delays = [t0 + tau * math.log(REFERENCE_CURRENT / current) for current in currents]
    fit = fit_regeneration(currents, delays)
    assert fit.t0 == pytest.approx(t0, abs=1e-12)
    assert fit.tau == pytest.approx(tau, abs=1e-12)
    assert fit.delay(REFERENCE_CURRENT / math.e) == pytest.approx(t0 + tau, abs=1e-15)
    assert fit.delay(2 * UA) < fit.delay(1 * UA)


def test_fit_with_swapped_delays_raises():
    currents = [1 * UA, 2 * UA, 4 * UA]
    delays = [0.5 * NS, 0.4 * NS, 0.3 * NS]
    fit_regeneration(currents, delays)
    with pytest.raises(ModelError):
        fit_regeneration(currents, delays[::-1])
    with pytest.raises(ModelError):
        fit_regeneration(currents, [0.4 * NS] * 3)


@pytest.mark.parametrize("currents, delays", [
    ([1 * UA, math.nan], [0.5 * NS, 0.4 * NS]),
    ([1 * UA, 2 * UA], [0.5 * NS, math.nan]),
    ([1 * UA, 2 * UA, 4 * UA], [0.5 * NS, 0.4 * NS]),
    ([1 * UA], [0.5 * NS]),
    ([], []),
    ([2 * UA, 2 * UA], [0.5 * NS, 0.4 * NS]),
    ([0.0, 2 * UA], [0.5 * NS, 0.4 * NS]),
    ([-1 * UA, 2 * UA], [0.5 * NS, 0.4 * NS]),
    (["one", "two"], [0.5 * NS, 0.4 * NS]),
])
def test_fit_of_garbled_points_raises(currents, delays):
    with pytest.raises(ModelError):
        fit_regeneration(currents, delays)


@pytest.mark.parametrize("current", [0.0, -1 * UA, math.nan, math.inf, None])
def test_delay_of_bad_current_raises(current):
    with pytest.raises(ModelError):
        Regeneration(t0=0.3 * NS, tau=0.1 * NS).delay(current)


# access time

def test_bit_access_sums_known_terms():
    rising = bit_access(path(), 1 * UA, True)
    assert rising["clock"] == pytest.approx(2 * NS, rel=1e-12)
    assert rising["clock_to_sae"] == pytest.approx(0.55 * NS, rel=1e-12)
    assert rising["sae_buffer"] == pytest.approx(0.12 * NS, rel=1e-12)
    assert rising["regeneration"] == pytest.approx(0.3 * NS, rel=1e-12)
    assert rising["latch"] == pytest.approx(0.11 * NS, rel=1e-12)
    assert rising["driver"] == pytest.approx(0.09 * NS, rel=1e-12)
    assert rising["total"] == pytest.approx(3.17 * NS, rel=1e-12)

    falling = bit_access(path(), 1 * UA, False)
    assert falling["latch"] == pytest.approx(0.13 * NS, rel=1e-12)
    assert falling["driver"] == pytest.approx(0.14 * NS, rel=1e-12)
    assert falling["total"] == pytest.approx(3.24 * NS, rel=1e-12)

    slow_clock = bit_access(path(period=1.25 * NS), 1 * UA, True)
    assert slow_clock["total"] == pytest.approx(3.67 * NS, rel=1e-12)


def test_word_access_takes_the_slowest_bit_in_either_order():
    fast, slow = (20 * UA, True), (0.5 * UA, False)
    expected = bit_access(path(), *slow)["total"]
    assert expected > bit_access(path(), *fast)["total"]
    for bits in ([fast, slow], [slow, fast]):
        worst, per_bit = word_access(path(), bits)
        assert worst == expected
        assert [terms["total"] for terms in per_bit] == [bit_access(path(), *bit)["total"] for bit in bits]

    same_current = [(1 * UA, False), (1 * UA, True)]
    assert word_access(path(), same_current)[0] == word_access(path(), same_current[::-1])[0]
    assert word_access(path(), same_current)[0] == pytest.approx(3.24 * NS, rel=1e-12)


@pytest.mark.parametrize("changes", [
    dict(period=0.0), dict(period=-1 * NS), dict(period=math.nan), dict(sae_buffer=-0.01 * NS),
    dict(clock_to_sae=math.nan), dict(latch_rise=-0.1 * NS), dict(driver_rise=math.inf),
    dict(sae_cycles=2.0), dict(sae_cycles=-1),
    dict(regeneration=Regeneration(t0=0.1 * NS, tau=0.1 * NS)),
])
def test_bad_path_raises(changes):
    with pytest.raises(ModelError):
        bit_access(path(**changes), 1 * UA if "regeneration" not in changes else 1e-3, True)


def test_empty_word_raises():
    with pytest.raises(ModelError):
        word_access(path(), [])


def test_error_pct():
    assert error_pct(3.3 * NS, 3.0 * NS) == pytest.approx(10.0, rel=1e-12)
    assert error_pct(2.7 * NS, 3.0 * NS) == pytest.approx(10.0, rel=1e-12)
    assert error_pct(3.0 * NS, 3.3 * NS) == pytest.approx(100 / 11, rel=1e-12)
    for model, measured in ((3 * NS, 0.0), (3 * NS, -3 * NS), (3 * NS, math.nan), (math.nan, 3 * NS)):
        with pytest.raises(ModelError):
            error_pct(model, measured)


# failure rate

def test_analytic_rate_at_three_sigma():
    # cell and offset sigma of 0.6 and 0.8 add to 1.0 in quadrature
    assert analytic_rate(3 * UA, 0.6 * UA, 0.0, 0.8 * UA, 0.0) == pytest.approx(Q3, rel=1e-4)
    assert analytic_rate(3 * UA, 0.0, 0.0, 0.0, 1 * UA) == pytest.approx(Q3, rel=1e-4)


def test_offset_of_either_sign_gives_the_same_rate():
    expected = 0.5 * (Q2 + Q4)
    plus = analytic_rate(3 * UA, 0.6 * UA, 1 * UA, 0.8 * UA, 0.0)
    minus = analytic_rate(3 * UA, 0.6 * UA, -1 * UA, 0.8 * UA, 0.0)
    assert plus == pytest.approx(expected, rel=1e-6)
    assert minus == pytest.approx(expected, rel=1e-6)


def test_series_matches_erfc_where_both_work():
    for x in (8.0, 9.5, 12.0, 17.0, 25.0, 36.0):
        assert log_tail(x) == pytest.approx(math.log(tail(x)), abs=1e-9)


@pytest.mark.parametrize("cell_mean", [0.5, 2.0, 5.0, 7.9, 8.1, 11.0, 20.0, 30.0])
@pytest.mark.parametrize("offset_mean", [0.0, 1.5, -1.5])
def test_log10_rate_matches_the_rate(cell_mean, offset_mean):
    arguments = (cell_mean * UA, 0.6 * UA, offset_mean * UA, 0.8 * UA, 0.0)
    assert log10_rate(*arguments) == pytest.approx(math.log10(analytic_rate(*arguments)), abs=5e-7)


def test_log10_rate_far_into_the_tail():
    assert log10_rate(20 * UA, 0.6 * UA, 0.0, 0.8 * UA, 0.0) == pytest.approx(LOG10_Q20, abs=1e-6)
    assert log10_rate(40 * UA, 0.6 * UA, 0.0, 0.8 * UA, 0.0) == pytest.approx(LOG10_Q40, abs=1e-6)

    # one data value dominates: 0.5 * (Q(20) + Q(60))
    for offset_mean in (20 * UA, -20 * UA):
        rate = log10_rate(40 * UA, 0.6 * UA, offset_mean, 0.8 * UA, 0.0)
        assert rate == pytest.approx(LOG10_Q20 + math.log10(0.5), abs=1e-6)


def test_draw_matches_the_analytic_rate():
    failures, reads = draw(2 * UA, 0.6 * UA, 0.0, 0.8 * UA, 0.0)
    assert reads == 10**6
    assert failures / reads == pytest.approx(Q2, rel=0.05)
    assert draw(2 * UA, 0.6 * UA, 0.0, 0.8 * UA, 0.0) == (failures, reads)
    assert draw(2 * UA, 0.6 * UA, 0.0, 0.8 * UA, 0.0, seed=2) != (failures, reads)


def test_draw_applies_the_offset_against_each_data_value():
    expected = analytic_rate(2 * UA, 0.6 * UA, 1 * UA, 0.8 * UA, 0.0)
    for offset_mean in (1 * UA, -1 * UA):
        failures, reads = draw(2 * UA, 0.6 * UA, offset_mean, 0.8 * UA, 0.0)
        assert failures / reads == pytest.approx(expected, rel=0.05)

    # an offset above the cell current fails every 1 and no 0
    failures, reads = draw(1 * UA, 0.0, 2 * UA, 0.0, 1e-3 * UA)
    assert failures / reads == pytest.approx(0.5, abs=0.002)


@pytest.mark.parametrize("arguments", [
    (math.nan, 0.6 * UA, 0.0, 0.8 * UA, 0.0),
    (2 * UA, math.inf, 0.0, 0.8 * UA, 0.0),
    (2 * UA, 0.6 * UA, math.nan, 0.8 * UA, 0.0),
    (2 * UA, -0.6 * UA, 0.0, 0.8 * UA, 0.0),
    (2 * UA, 0.6 * UA, 0.0, -0.8 * UA, 0.0),
    (2 * UA, 0.6 * UA, 0.0, 0.8 * UA, -0.1 * UA),
    (2 * UA, 0.0, 0.0, 0.0, 0.0),
    ("2u", 0.6 * UA, 0.0, 0.8 * UA, 0.0),
])
def test_garbled_failure_inputs_raise(arguments):
    for function in (analytic_rate, log10_rate):
        with pytest.raises(ModelError):
            function(*arguments)
    with pytest.raises(ModelError):
        draw(*arguments)


@pytest.mark.parametrize("reads", [10**6 - 1, 0, 1e6, None])
def test_draw_with_too_few_reads_raises(reads):
    with pytest.raises(ModelError):
        draw(2 * UA, 0.6 * UA, 0.0, 0.8 * UA, 0.0, reads=reads)


def test_resolved_below():
    assert resolved_below(10**6) == pytest.approx(3.0e-6, rel=0.01)
    assert resolved_below(4 * 10**6) == pytest.approx(0.75e-6, rel=0.01)
    for reads in (0, -5, 1.5e6):
        with pytest.raises(ModelError):
            resolved_below(reads)
