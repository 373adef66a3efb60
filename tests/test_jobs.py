import pytest

from tools.jobs import RESERVE_BYTES, RUN_PEAK_BYTES, available_bytes, jobs

MEMINFO = """MemTotal:       24000000 kB
MemFree:         1000000 kB
MemAvailable:   20000000 kB
Buffers:          100000 kB
"""


def test_available_bytes_known_answer():
    assert available_bytes(MEMINFO) == 20000000 * 1024


def test_available_bytes_missing_line():
    with pytest.raises(ValueError):
        available_bytes("MemTotal: 24000000 kB\nMemFree: 1000000 kB\n")


def test_available_bytes_garbled_unit():
    with pytest.raises(ValueError):
        available_bytes("MemAvailable: 20000 MB\n")


def test_memory_bounds_the_jobs():
    # 20.48 GB free: (20.48 - 1.5) / 3.0 = 6.3, so six runs on eight cores
    assert jobs(8, 20000000 * 1024) == 6


def test_cores_bound_the_jobs():
    assert jobs(2, 20000000 * 1024) == 2


def test_smaller_of_the_two_in_both_orders():
    plenty = RESERVE_BYTES + 10 * RUN_PEAK_BYTES
    assert jobs(3, plenty) == 3
    assert jobs(30, plenty) == 10


def test_too_little_memory_fails():
    with pytest.raises(ValueError):
        jobs(8, RESERVE_BYTES + 0.5 * RUN_PEAK_BYTES)


def test_no_cores_fails():
    with pytest.raises(ValueError):
        jobs(0, 20e9)
