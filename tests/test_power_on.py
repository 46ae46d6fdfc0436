"""Power-on bench measurements"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import power_on  # noqa: E402
import spice  # noqa: E402

VDD = 1.2


def trace(step: str) -> None:
    print(f"test_power_on: {step}", flush=True)


def write_run(path: Path, vvar, up, dn, t=None) -> None:
    """A waveform file as the bench's deck writes it: time, vvar, vctrl and the four legs."""
    t = np.linspace(0, power_on.T_POWER + 2 * power_on.T_EDGE, 20001) if t is None else t
    cols = [t, vvar(t), np.full_like(t, 0.6), -up(t), np.zeros_like(t), dn(t), np.zeros_like(t)]
    with open(path, "w") as fh:
        fh.write(" ".join(["time", "v(vvar)", "v(vctrl)"] + [f"i({leg})" for leg in power_on.LEGS]) + "\n")
        np.savetxt(fh, np.column_stack(cols))


def decay(t, t0: float, tau: float, start: float):
    """START decaying exponentially from just after T0 with TAU, zero up to T0."""
    return np.where(t > t0, start * np.exp(-(t - t0) / tau), 0.0)


def test_settle_time_of_an_exponential():
    trace("a 1 V step settling with tau 2 us, within 10 mV after tau ln(100)")
    t = np.linspace(0, 50e-6, 5001)
    x = 1 - np.exp(-t / 2e-6)
    got = power_on.settle_time(t, x, 1.0, 10e-3, 0.0, 50e-6, 5e-6, "x")
    assert got == pytest.approx(2e-6 * np.log(100), rel=1e-3)


def test_settle_time_counts_from_its_start_and_reads_both_signs():
    trace("a negative excursion 10 us after the start of its part")
    t = np.linspace(0, 60e-6, 6001)
    x = -decay(t, 20e-6, 1e-6, 0.05)
    got = power_on.settle_time(t, x, 0.0, 5e-3, 20e-6, 60e-6, 5e-6, "x")
    assert got == pytest.approx(1e-6 * np.log(10), rel=1e-3)


def test_settle_time_that_never_settles_fails():
    trace("a ramp that never comes within its tolerance")
    t = np.linspace(0, 50e-6, 5001)
    with pytest.raises(spice.SimError, match="not within"):
        power_on.settle_time(t, t * 1e3, 0.0, 1e-3, 0.0, 50e-6, 5e-6, "x")


def test_settle_time_too_late_fails():
    trace("within tolerance only in the last microsecond of its part")
    t = np.linspace(0, 50e-6, 5001)
    x = np.where(t < 49e-6, 1.0, 0.0)
    with pytest.raises(spice.SimError, match="less than"):
        power_on.settle_time(t, x, 0.0, 1e-3, 0.0, 50e-6, 5e-6, "x")


def test_settle_time_of_a_short_waveform_fails():
    trace("a waveform that stops before its part ends")
    t = np.linspace(0, 20e-6, 2001)
    with pytest.raises(spice.SimError, match="does not cover"):
        power_on.settle_time(t, np.zeros_like(t), 0.0, 1e-3, 0.0, 50e-6, 5e-6, "x")


def test_final_value_of_a_drift_fails():
    trace("vvar drifting 1 mV/us has no final value")
    t = np.linspace(0, 50e-6, 5001)
    with pytest.raises(spice.SimError, match="still moves"):
        power_on.final_value(t, 1.0 + 1e3 * t, 50e-6, 10e-6, 10e-3, "vvar")


def test_match_is_infinite_without_dn():
    m = power_on.match(np.array([1.0, 101.0, 99.0]), np.array([0.0, 100.0, 100.0]))
    assert np.isinf(m[0]) and m[1] == pytest.approx(0.01) and m[2] == pytest.approx(-0.01)


def test_figures_of_a_known_run(tmp_path):
    trace("a run whose vvar, power-on match and both step matches settle at known times")
    t_lo = power_on.T_POWER
    t_hi = t_lo + power_on.T_EDGE
    idn = 360e-6

    def up(t):
        mism = (decay(t, 0.0, 8e-6, -0.35) + decay(t, t_lo, 2e-6, 0.05) + decay(t, t_hi, 3e-6, -0.08))
        return idn * (1 + mism)

    write_run(tmp_path / "run.dat", lambda t: 1.0 - decay(t, 0.0, 1e-6, 0.4), up, lambda t: np.full_like(t, idn))
    fig = power_on.figures(tmp_path / "run.dat", VDD)
    assert fig["vvar_settle_us"] == pytest.approx(np.log(40), rel=2e-3)
    assert fig["trim_settle_us"] == pytest.approx(8 * np.log(70), rel=2e-3)
    assert fig["trim_low_us"] == pytest.approx(2 * np.log(10), rel=2e-3)
    assert fig["trim_high_us"] == pytest.approx(3 * np.log(16), rel=2e-3)
    assert fig["trim_step_us"] == fig["trim_high_us"]


def test_figures_of_a_run_that_never_matches_fail(tmp_path):
    trace("a pump 2 % off after the high step never matches")
    t_hi = power_on.T_POWER + power_on.T_EDGE
    idn = 360e-6
    write_run(tmp_path / "run.dat", lambda t: np.ones_like(t),
              lambda t: idn * (1 + np.where(t > t_hi, 0.02, 0.0)), lambda t: np.full_like(t, idn))
    with pytest.raises(spice.SimError, match="high edge"):
        power_on.figures(tmp_path / "run.dat", VDD)


def test_figures_of_a_short_run_fail(tmp_path):
    trace("a run that ends before its last step is judged")
    idn = 360e-6
    write_run(tmp_path / "run.dat", lambda t: np.ones_like(t), lambda t: np.full_like(t, idn),
              lambda t: np.full_like(t, idn), t=np.linspace(0, power_on.T_POWER + 10e-6, 8001))
    with pytest.raises(spice.SimError):
        power_on.figures(tmp_path / "run.dat", VDD)


def test_missing_or_garbled_file_fails(tmp_path):
    trace("a missing file, and one with a garbled line")
    with pytest.raises(spice.SimError):
        power_on.figures(tmp_path / "none.dat", VDD)
    idn = 360e-6
    write_run(tmp_path / "run.dat", lambda t: np.ones_like(t), lambda t: np.full_like(t, idn),
              lambda t: np.full_like(t, idn))
    lines = (tmp_path / "run.dat").read_text().splitlines()
    lines[500] = "1.0e-6 garbled"
    (tmp_path / "bad.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(spice.SimError):
        power_on.figures(tmp_path / "bad.dat", VDD)


def test_sequencer_times_from_the_rtl():
    trace("the fine count's start and the first lock window from the RTL's parameters")
    top = {"BIAS_WAIT": 8, "RING_WAIT": 12}
    counter = {"GAP_CYCLES": 2, "SHORT_CYCLES": 32, "LONG_CYCLES": 128}
    assert power_on.fine_count_start_s(top, counter) == pytest.approx(168 * 20e-9)
    assert power_on.lock_window_s(counter) == pytest.approx(133 * 20e-9)
    longer = dict(top, BIAS_WAIT=58)
    assert power_on.fine_count_start_s(longer, counter) - power_on.fine_count_start_s(top, counter) == \
        pytest.approx(50 * 20e-9)


def test_deck_states_the_pump_with_every_leg():
    trace("the deck holds the pump with an ammeter in each of its four legs")
    text = power_on.deck(spice.limits_corner("tt"), (spice.IP / "cp.sp").read_text())
    assert power_on.CP_INSTANCE in text
    for leg in ("vleg_up", "vleg_dn", "vdump_up", "vdump_dn"):
        assert f"\n{leg} " in text
    assert "xsud dump_up " in text and "xsdd dump_dn " in text
