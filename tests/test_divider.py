"""Divide-by-32 range bench"""
import numpy as np
import pytest

from benches import divider, spice

F_IN = 6.0e9
VDD = 1.14


def clock(t, periods_s, low=0.0, high=VDD, edge=20e-12):
    """A clock whose rising edges follow one another by PERIODS_S in turn, repeated."""
    rises = [0.2e-9]
    while rises[-1] < t[-1]:
        rises.append(rises[-1] + periods_s[(len(rises) - 1) % len(periods_s)])
    y = np.full_like(t, low)
    for r0, r1 in zip(rises, rises[1:]):
        half = (r1 - r0) / 2
        on = (t >= r0 - edge / 2) & (t < r0 + half)
        y[on] = low + (high - low) * np.clip((t[on] - r0 + edge / 2) / edge, 0, 1)
    return y


def waves(ratios_in, cycles=6 * 32):
    t = np.arange(0, cycles / F_IN, 1 / (50 * F_IN))
    return {"time": t, "v(div_clk)": clock(t, [r / F_IN for r in ratios_in])}


# ratio of each div_clk period

def test_a_divide_by_32_reads_32():
    r = divider.ratios(waves([32]), F_IN, VDD)
    assert len(r) == divider.PERIODS
    assert np.allclose(r, 32, atol=0.05)
    assert divider.divides(r)


def test_a_factor_of_two_either_way_fails():
    for ratio in (16, 64):
        r = divider.ratios(waves([ratio], cycles=10 * ratio), F_IN, VDD)
        assert np.allclose(r, ratio, atol=0.05)
        assert not divider.divides(r)


def test_one_input_period_off_fails():
    print("a divider that drops one input period in 32 reads 31")
    for ratio in (31, 33):
        r = divider.ratios(waves([ratio]), F_IN, VDD)
        assert np.allclose(r, ratio, atol=0.05)
        assert not divider.divides(r)


def test_a_short_period_among_good_ones_fails_in_both_orders():
    for pattern in ([32, 32, 25.07], [25.07, 32, 32]):
        r = divider.ratios(waves(pattern, cycles=8 * 32), F_IN, VDD)
        assert min(r) == pytest.approx(25.07, abs=0.05)
        assert max(r) == pytest.approx(32, abs=0.05)
        assert not divider.divides(r)


def test_a_stalled_or_weak_output_reads_nothing():
    w = waves([32])
    flat = dict(w, **{"v(div_clk)": np.full_like(w["time"], VDD)})
    half = dict(w, **{"v(div_clk)": 0.25 * VDD + 0.5 * w["v(div_clk)"]})
    for case in (flat, half):
        r = divider.ratios(case, F_IN, VDD)
        assert len(r) == 0
        assert not divider.divides(r)


def test_too_few_edges_read_nothing():
    assert len(divider.ratios(waves([32], cycles=2 * 32), F_IN, VDD)) == 0


# corners

def test_every_locked_corner_has_a_tap_swing():
    for name in ("tt", "ss", "ff", "ff_hot"):
        amp, vcm = divider.swing_at(name)
        assert 0.2 < amp < 0.7 and 0.3 < vcm < 0.6


def test_an_unknown_corner_fails():
    with pytest.raises(spice.SimError):
        divider.swing_at("nocorner")


# the bench as a whole

def test_main_fails_on_a_garbled_waveform(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("CORNER", "tt")

    def run_many(jobs, base, workers=None, timeout_s=3600):
        for name in jobs:
            (base / name).mkdir(parents=True, exist_ok=True)
            (base / name / "wave.dat").write_text("time v(div_clk)\n0 0\n1e-12 garbled\n")
        return {name: {"idd_ma": 1.0} for name in jobs}

    monkeypatch.setattr(spice, "run_many", run_many)
    with pytest.raises(spice.SimError):
        divider.main()
    assert "divides_32" not in capsys.readouterr().out


def test_main_reports_a_miscount(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("CORNER", "tt")

    def run_many(jobs, base, workers=None, timeout_s=3600):
        for name in jobs:
            f = float(name.removesuffix("ghz")) * 1e9
            ratio = 26.3 if f < 6.2e9 else 32
            t = np.arange(0, 6 * 32 / f, 1 / (50 * f))
            y = clock(t, [ratio / f])
            (base / name).mkdir(parents=True, exist_ok=True)
            with open(base / name / "wave.dat", "w") as fh:
                fh.write("time v(div_clk)\n")
                fh.writelines(f"{a:.6e} {b:.6e}\n" for a, b in zip(t, y))
        return {name: {"idd_ma": 1.0} for name in jobs}

    monkeypatch.setattr(spice, "run_many", run_many)
    assert divider.main() == 0
    out = capsys.readouterr().out
    assert "divides_32 = 0" in out
    assert "ratio_min = 26.3" in out
    assert "miscounts at 5.500, 5.750, 6.000 GHz" in out
