import numpy as np
import pytest

from cupchop import loops, measure
from tests import records
from benches.gain_post import gain_figures
from benches.wake_post import wake_figures

VDD = records.VDD


def sine_record(offset=1e-3, amplitude=5e-3, periods=12):
    time = np.arange(0, periods * 2e-6, 1e-9)
    chop = records.chop_wave(time, start=0.5e-6)
    differential = offset + amplitude * np.sin(2 * np.pi * time / 2e-6)
    return time, chop, differential


def test_sine_offset_and_ripple_known_answer():
    time, chop, differential = sine_record(offset=1e-3, amplitude=5e-3)
    spans = measure.periods(time, chop, VDD, 0, time[-1])
    assert len(spans) == 11
    assert measure.offset_uv(time, differential, spans) == pytest.approx(1e-3 / 20 * 1e6, rel=1e-3)
    assert measure.worst_ripple_mvpp(time, differential, spans) == pytest.approx(10.0, rel=1e-3)


def test_offset_needs_eight_periods():
    time, chop, differential = sine_record(periods=6)
    spans = measure.periods(time, chop, VDD, 0, time[-1])
    with pytest.raises(measure.MeasureError, match="8 needed"):
        measure.offset_uv(time, differential, spans)


def test_worst_ripple_in_both_orders():
    time = np.arange(0, 8e-6, 1e-9)
    chop = records.chop_wave(time, start=0.5e-6)
    small = 1e-3 * np.sin(2 * np.pi * time / 2e-6)
    large = 4e-3 * np.sin(2 * np.pi * time / 2e-6)
    spans = measure.periods(time, chop, VDD, 0, time[-1])
    early = np.where(time < 4.5e-6, large, small)
    late = np.where(time < 4.5e-6, small, large)
    assert measure.worst_ripple_mvpp(time, early, spans) == pytest.approx(8.0, rel=1e-2)
    assert measure.worst_ripple_mvpp(time, late, spans) == pytest.approx(8.0, rel=1e-2)


def test_worst_gain_in_both_orders():
    assert measure.worst_gain([19.8, 20.5]) == 20.5
    assert measure.worst_gain([20.5, 19.8]) == 20.5
    assert measure.worst_gain([20.1, 19.7]) == 19.7
    assert measure.worst_gain([19.7, 20.1]) == 19.7


def exponential_settle(direction):
    """Step to direction * 0.5 V with tau = 2 us from t0 = 3 us, chop from 1 us."""
    time = np.arange(0, 60e-6, 2e-9)
    chop = records.chop_wave(time, start=1e-6)
    tau, start, final = 2e-6, 3e-6, 0.5 * direction
    differential = np.where(time > start, final * (1 - np.exp(-(time - start) / tau)), 0.0)
    return time, chop, differential, tau, start, final


@pytest.mark.parametrize("direction", [1, -1])
def test_settle_time_known_step(direction):
    time, chop, differential, tau, start, final = exponential_settle(direction)
    spans = measure.periods(time, chop, VDD, 1e-6, time[-1])
    found = measure.settle_time(time, differential, spans, enable=0.0)

    # Independent answer: the mean of exp over a period, solved for the 0.1 % band
    edges = np.array([a for a, _ in spans])
    mean_error = np.array([
        -final * tau * (np.exp(-(max(a, start) - start) / tau) - np.exp(-(b - start) / tau)) / (b - a)
        + (final * (min(b, start) - a) / (b - a) if a < start else 0)
        for a, b in spans])
    outside = np.flatnonzero(np.abs(mean_error) > 1e-3 * abs(final))
    expected = spans[outside[-1]][1]
    assert found == pytest.approx(expected, abs=1e-9)
    # about start + tau * ln(1000), to within a period
    assert abs(found - (start + tau * np.log(1000))) < 2e-6
    assert edges.size > 20


def test_settle_time_fails_when_unsettled():
    time, chop, differential, *_ = exponential_settle(1)
    spans = measure.periods(time, chop, VDD, 1e-6, 14e-6)
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.settle_time(time, differential, spans, enable=0.0)


def test_period_grid_extends_back_to_enable():
    time = np.arange(0, 20e-6, 1e-9)
    chop = records.chop_wave(time, start=6.5e-6)
    grid = measure.period_grid(time, chop, VDD, 1e-6, 20e-6)
    assert grid[0][0] == pytest.approx(1.5e-6, abs=2e-9)
    assert all(b - a == pytest.approx(2e-6, abs=2e-9) for a, b in grid)


def test_wrong_chop_rate_fails():
    time = np.arange(0, 20e-6, 1e-9)
    chop = np.where(np.floor(time / 0.5e-6) % 2 == 1, VDD, 0.0)
    with pytest.raises(measure.MeasureError, match="not 2 us"):
        measure.periods(time, chop, VDD, 0, time[-1])


def chop_from_edges(time, edges):
    return np.where(np.searchsorted(edges, time, side="right") % 2 == 1, VDD, 0.0)


@pytest.mark.parametrize("late_ns", [0.5, -0.5])
def test_half_period_error_known_answer(late_ns):
    time = np.arange(0, 12e-6, 0.05e-9)
    edges = 0.5e-6 + np.arange(11) * 1e-6
    edges[5] += late_ns * 1e-9
    error = measure.half_period_error(time, chop_from_edges(time, edges), VDD, 0, time[-1])
    assert error == pytest.approx(0.5e-9, abs=0.06e-9)


@pytest.mark.parametrize("late_ns", [1.5, -1.5, 2.0])
def test_half_period_beyond_a_nanosecond_fails(late_ns):
    time = np.arange(0, 12e-6, 0.05e-9)
    edges = 0.5e-6 + np.arange(11) * 1e-6
    edges[7] += late_ns * 1e-9
    with pytest.raises(measure.MeasureError, match="off 1 us by"):
        measure.half_period_error(time, chop_from_edges(time, edges), VDD, 0, time[-1])


def test_half_period_before_the_window_is_not_judged():
    time = np.arange(0, 12e-6, 0.05e-9)
    edges = 0.5e-6 + np.arange(11) * 1e-6
    edges[1] += 5e-9
    error = measure.half_period_error(time, chop_from_edges(time, edges), VDD, 2e-6, time[-1])
    assert error < 0.06e-9


def test_wake_with_a_late_chopper_edge_fails():
    record = records.wake_record()
    time = record["time"]
    edges = measure.crossings(time, record["v(xdut.chop)"], VDD / 2, rising=True)
    late = edges[edges > 60e-6][0]
    record["v(xdut.chop)"] = np.where((time >= late - 10e-9) & (time < late + 10e-9), 0.0, record["v(xdut.chop)"])
    with pytest.raises(measure.MeasureError, match="off 1 us by"):
        wake_figures(record, VDD)


def test_gain_record_known_answer():
    figures = gain_figures(records.gain_record(gain=20.0), VDD)
    assert figures["gain_vv"] == pytest.approx(20.0, abs=0.02)
    assert figures["fs_error_pct"] < 0.1
    assert figures["power_uw"] == pytest.approx(120.0, rel=1e-3)
    assert 12.25 + 2 * np.log(1000) - 2 < figures["settle_us"] < 12.25 + 2 * np.log(1000) + 2


@pytest.mark.parametrize("level_gains", [(19.8, 20.0, 20.0, 20.0), (20.0, 19.8, 20.0, 20.0)])
def test_full_scale_error_takes_the_worse_level(level_gains):
    """A 1 % low gain at one full-scale level reads 1 %, whichever level it is."""
    figures = gain_figures(records.gain_record(level_gains=level_gains), VDD)
    assert figures["fs_error_pct"] == pytest.approx(1.0, abs=0.05)


def test_startup_known_answer():
    """Tail current rising with tau = 0.5 us reaches 5 % after 0.5 us * ln(20) = 1.50 us."""
    figures = gain_figures(records.gain_record(), VDD)
    assert figures["startup_us"] == pytest.approx(0.5 * np.log(20), abs=0.02)


def test_entry_time_needs_the_hold():
    time = np.arange(0, 10e-6, 1e-8)
    inside = (time > 2e-6) & ((time < 3e-6) | (time > 5e-6))
    assert measure.entry_time(time, inside, 0.0, hold=0.5e-6) == pytest.approx(2e-6, abs=2e-8)
    assert measure.entry_time(time, inside, 0.0, hold=1.5e-6) == pytest.approx(5e-6, abs=2e-8)
    with pytest.raises(measure.MeasureError):
        measure.entry_time(time, inside, 0.0, hold=6e-6)


def test_gain_factor_of_two_is_seen():
    figures = gain_figures(records.gain_record(gain=10.0), VDD)
    assert figures["gain_vv"] == pytest.approx(10.0, abs=0.02)
    assert figures["fs_error_pct"] == pytest.approx(50.0, abs=0.2)


def test_swapped_output_phase_reads_negative_gain():
    figures = gain_figures(records.gain_record(invert=True), VDD)
    assert figures["gain_vv"] == pytest.approx(-20.0, abs=0.02)
    assert figures["fs_error_pct"] > 150


def test_unchopped_output_is_caught():
    """Output chopper in the wrong phase: the signal stays modulated, so the mean is near zero and the ripple huge."""
    record = records.gain_record()
    modulated = np.where(record["v(xdut.chop)"] > VDD / 2, 1, -1) * (record["v(outp)"] - record["v(outn)"])
    record["v(outp)"], record["v(outn)"] = 0.6 + modulated / 2, 0.6 - modulated / 2
    figures = gain_figures(record, VDD)
    assert abs(figures["gain_vv"]) < 2
    time = record["time"]
    spans = measure.periods(time, record["v(xdut.chop)"], VDD, 30.25e-6, 54e-6)
    assert measure.worst_ripple_mvpp(time, modulated, spans) > 900


def test_missing_vector_fails():
    record = records.gain_record()
    del record["v(xdut.chop)"]
    with pytest.raises(measure.MeasureError, match="no vector"):
        gain_figures(record, VDD)


def test_wrong_schedule_fails():
    record = records.gain_record()
    record["v(srcp)"] = record["v(srcp)"] * 0 + 0.6
    record["v(srcn)"] = record["v(srcn)"] * 0 + 0.6
    with pytest.raises(measure.MeasureError, match="schedule"):
        gain_figures(record, VDD)


def two_pole_loop(frequency, dc_gain, first, second, sign=1.0):
    s = 2j * np.pi * frequency
    return sign * dc_gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_phase_margin_two_pole_known_answer():
    frequency = np.logspace(1, 9, 4001)
    loop = two_pole_loop(frequency, 1e4, 100.0, 1e6)
    # crossing near 1 MHz where the two poles give 45 + a little: solve exactly
    crossing = frequency[np.argmin(np.abs(np.abs(loop) - 1))]
    expected = 180 - np.degrees(np.arctan(crossing / 100) + np.arctan(crossing / 1e6))
    assert loops.phase_margin(frequency, loop) == pytest.approx(expected, abs=0.5)
    assert 45 < expected < 60


def test_phase_margin_positive_feedback_fails():
    frequency = np.logspace(1, 9, 4001)
    loop = two_pole_loop(frequency, 1e4, 100.0, 1e6, sign=-1.0)
    with pytest.raises(measure.MeasureError, match="not negative feedback"):
        loops.phase_margin(frequency, loop)


def test_phase_margin_with_low_frequency_rise():
    """A loop gain rising as f at low frequencies, as the bench's DC path makes it, peaks first.

    The sweep starts where that gain is still under 1, so a search from the first point fails.
    """
    frequency = np.logspace(-2, 9, 5501)
    s = 2j * np.pi * frequency
    loop = two_pole_loop(frequency, 1e4, 100.0, 1e6) * (s / (s + 2 * np.pi * 300))
    assert abs(loop[0]) < 1
    assert loops.phase_margin(frequency, loop) == pytest.approx(
        loops.phase_margin(frequency, two_pole_loop(frequency, 1e4, 100.0, 1e6)), abs=1)


def test_bandwidth_single_pole():
    frequency = np.logspace(2, 8, 3001)
    response = np.abs(20 / (1 + 1j * frequency / 250e3))
    assert loops.bandwidth(frequency, response, at=1e3) == pytest.approx(250e3, rel=0.01)


def test_no_crossover_fails():
    frequency = np.logspace(1, 3, 101)
    with pytest.raises(measure.MeasureError):
        loops.phase_margin(frequency, np.full(frequency.size, 0.5 + 0j))


def test_wake_known_answer():
    figures = wake_figures(records.wake_record(offset=10e-6, ripple=4e-3), VDD)
    assert figures["offset_uv"] == pytest.approx(10.0, abs=0.05)
    assert figures["ripple_mvpp"] == pytest.approx(4.0, rel=0.01)
    assert figures["ready_after_cal_us"] == pytest.approx(18.25, abs=0.01)
    assert figures["trim_code"] == 32


def test_wake_ripple_leaves_out_the_step():
    """The 500 mV step lies in a period of its own, which the ripple must never include."""
    record = records.wake_record(ripple=2e-3)
    figures = wake_figures(record, VDD)
    assert figures["ripple_mvpp"] < 2.1
    time = record["time"]
    spans = measure.periods(time, record["v(xdut.chop)"], VDD, 31.5e-6, time[-1])
    differential = record["v(outp)"] - record["v(outn)"]
    assert measure.worst_ripple_mvpp(time, differential, spans) > 250


def test_wake_ripple_in_the_full_scale_periods_counts():
    record = records.wake_record(ripple=2e-3)
    time = record["time"]
    bump = np.where((time > 36e-6) & (time < 36.1e-6), 30e-3, 0.0)
    record["v(outp)"] = record["v(outp)"] + bump / 2
    record["v(outn)"] = record["v(outn)"] - bump / 2
    assert wake_figures(record, VDD)["ripple_mvpp"] == pytest.approx(32.0, rel=0.02)


def test_wake_offset_not_settled_fails():
    with pytest.raises(measure.MeasureError, match="not settled"):
        wake_figures(records.wake_record(tau=3e-6), VDD)


def test_rewake_takes_the_second_wake():
    record = records.wake_record(offset=-5e-6, ripple=3e-3, stop=90.5e-6, wakes=2)
    figures = wake_figures(record, VDD)
    assert figures["offset_uv"] == pytest.approx(-5.0, abs=0.05)
    assert figures["ripple_mvpp"] == pytest.approx(3.0, rel=0.01)
    assert figures["ready_after_cal_us"] == pytest.approx(18.25, abs=0.01)


def test_wake_without_ready_fails():
    record = records.wake_record()
    record["v(ready)"] = record["v(ready)"] * 0
    with pytest.raises(measure.MeasureError, match="no rise"):
        wake_figures(record, VDD)
