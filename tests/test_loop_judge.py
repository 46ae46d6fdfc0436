"""Loop bench lock judgement"""
import numpy as np
import pytest

from benches import loop, spice

VDD, TREF = 1.2, 5e-9


def clock(t, t0, period, edge=20e-12):
    """A clock with rising edges at t0 + k period, linear edges of EDGE."""
    phase = np.mod(t - t0, period)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - period / 2) / edge, 0, 1)
    return VDD * (up - down)


def write(path, t, ref, div, vctrl):
    np.savetxt(path, np.column_stack([t, ref, div, vctrl]), header="time ref div vctrl", comments="")
    return path


def test_rising_edges_are_interpolated():
    t = np.linspace(0, 10e-9, 10001)
    edges = loop.rising_edges(t, clock(t, 1.234e-9, TREF), VDD / 2)
    assert edges == pytest.approx([1.244e-9, 6.244e-9], abs=1e-14)


@pytest.mark.parametrize("skew_ps", [7.0, -7.0])
def test_constant_skew_reads_locked_with_that_error(tmp_path, skew_ps):
    n = loop.LOCK_WINDOW + 10
    t = np.arange(0, n * TREF, 2e-12)
    ref = clock(t, 1e-9, TREF)
    div = clock(t, 1e-9 + skew_ps * 1e-12, TREF)
    fig = loop.judge_lock(write(tmp_path / "loop.dat", t, ref, div, np.full_like(t, 0.6)), VDD, TREF)
    assert fig["locked"] == 1
    assert fig["phase_err_ps"] == pytest.approx(skew_ps, abs=0.1)


def test_frequency_offset_reads_unlocked(tmp_path):
    n = loop.LOCK_WINDOW + 10
    t = np.arange(0, n * TREF, 2e-12)
    ref = clock(t, 1e-9, TREF)
    div = clock(t, 1e-9, TREF * 1.001)       # 0.1 % slow: 5 ps a cycle of drift
    fig = loop.judge_lock(write(tmp_path / "loop.dat", t, ref, div, np.full_like(t, 0.6)), VDD, TREF)
    assert fig["locked"] == 0


def test_truncated_run_fails(tmp_path):
    t = np.arange(0, 10 * TREF, 2e-12)
    path = write(tmp_path / "loop.dat", t, clock(t, 1e-9, TREF), clock(t, 1e-9, TREF), np.full_like(t, 0.6))
    with pytest.raises(spice.SimError):
        loop.judge_lock(path, VDD, TREF)
