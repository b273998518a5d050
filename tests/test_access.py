# ============================================================================
# test_access.py   Clock-to-data access measure on known waveforms
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from keel import access

CASES = Path(__file__).parent / "cases"
VDD = 1.8
PERIOD = 10e-9
EDGE = 0.1e-9


def ramp(time, start, rising):
    level = np.clip((time - start) / EDGE + 0.5, 0.0, 1.0)
    return VDD * (level if rising else 1.0 - level)


def waves(delays, falling_edge=False):
    """Clock with rising edges at 5 ns + k 10 ns, data toggling `delay` after edge k (or after the falling edge)."""
    time = np.arange(0, 60e-9, 10e-12)
    clock = np.zeros_like(time)
    for number in range(6):
        rise = 5e-9 + number * PERIOD
        clock = np.maximum(clock, np.minimum(ramp(time, rise, True), ramp(time, rise + PERIOD / 2, False)))
    data = np.zeros_like(time)
    level = 0
    for number, delay in enumerate(delays):
        start = 5e-9 + number * PERIOD + (PERIOD / 2 if falling_edge else 0) + delay
        data = np.where(time >= start - EDGE / 2, ramp(time, start, not level), data)
        level = 1 - level
    return time, clock, data


def test_known_delay():
    time, clock, data = waves([2.5e-9])
    assert access.access_time(time, clock, data, VDD, 5e-9, True) == pytest.approx(2.5e-9, abs=2e-12)


def test_a_delay_twice_as_long_reads_twice_as_long():
    time, clock, data = waves([5.0e-9 - 0.2e-9])
    measured = access.access_time(time, clock, data, VDD, 5e-9, True)
    assert measured == pytest.approx(4.8e-9, abs=2e-12)
    assert measured > 4.0e-9


def test_data_timed_on_the_falling_edge_is_caught():
    time, clock, data = waves([1.0e-9], falling_edge=True)
    measured = access.access_time(time, clock, data, VDD, 5e-9, True)
    assert measured == pytest.approx(6.0e-9, abs=2e-12)
    assert measured > 4.0e-9


def test_data_in_the_wrong_direction_fails():
    time, clock, data = waves([2.0e-9])
    with pytest.raises(access.AccessError, match="did not fall"):
        access.access_time(time, clock, data, VDD, 5e-9, False)


def test_no_clock_edge_fails():
    time, clock, data = waves([2.0e-9])
    with pytest.raises(access.AccessError, match="no rising clock edge"):
        access.access_time(time, clock * 0, data, VDD, 5e-9, True)


def test_the_worst_read_wins_in_either_order():
    time, clock, data = waves([1.0e-9, 2.0e-9, 3.0e-9, 1.5e-9])
    table = {"time": time, "clk": clock, **{f"dout{bit}": data for bit in range(4)}}
    forward = [(5e-9 + k * PERIOD, 0x0 if k % 2 == 0 else 0xF, 0xF if k % 2 == 0 else 0x0) for k in range(4)]
    first = access.bench_reads(table, VDD, forward)
    second = access.bench_reads(table, VDD, list(reversed(forward)))
    assert first == second
    assert first[(0, "rise")] == pytest.approx(3.0e-9, abs=2e-12)
    assert first[(0, "fall")] == pytest.approx(2.0e-9, abs=2e-12)


def test_a_good_file_reads():
    table = access.read_waves(CASES / "waves_good.txt")
    assert list(table) == ["time", "clk", "dout0"]
    assert table["time"][-1] == pytest.approx(2e-9)


@pytest.mark.parametrize("name, words", [
    ("waves_truncated.txt", "columns"),
    ("waves_garbled.txt", "not a number"),
    ("waves_no_header.txt", "no header"),
])
def test_a_bad_file_fails(name, words):
    with pytest.raises(access.AccessError, match=words):
        access.read_waves(CASES / name)


def test_a_missing_wave_fails():
    table = access.read_waves(CASES / "waves_good.txt")
    with pytest.raises(access.AccessError, match="no dout1"):
        access.bench_reads(table, VDD, access.READS)


def test_a_missing_file_fails():
    with pytest.raises(access.AccessError, match="no waveform file"):
        access.read_waves(CASES / "absent.txt")
