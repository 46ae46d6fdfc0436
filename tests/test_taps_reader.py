"""Tap reader"""
import sys
from pathlib import Path

import numpy as np
import pytest

from reader import ReaderError, load_wrdata, read_signals, read_taps

CASES = Path(__file__).resolve().parent / "cases"
T = 156.25e-12          # 6.4 GHz
EDGE = 20e-12
STEP = 1.3e-12
PS = 1e-12


def tap(t, rise, duty=0.5):
    """Differential pair (p, n) with rising crossings at RISE + k T and the given duty."""
    u = np.mod(t - rise + EDGE, T) - EDGE
    up = np.clip((u + EDGE / 2) / EDGE, 0, 1)
    down = np.clip((u - duty * T + EDGE / 2) / EDGE, 0, 1)
    s = 2 * (up - down) - 1
    return 0.95 + 0.18 * s, 0.95 - 0.18 * s


def waveform(offsets_ps, duties=(0.5, 0.5, 0.5, 0.5), cycles=12):
    """Time and the eight columns of taps 0, 90, 180, 270 rising at OFFSETS_PS after 40 ps."""
    t = np.arange(0, cycles * T, STEP)
    cols = []
    for off, duty in zip(offsets_ps, duties):
        cols += tap(t, 40 * PS + off * PS, duty)
    return t, np.column_stack(cols)


def write(path, t, signals, single=False):
    """An ngspice wrdata file: a time column beside every vector, or one with a header."""
    if single:
        data = np.column_stack([t, signals])
        header = "time " + " ".join(f"v(s{k})" for k in range(signals.shape[1]))
        np.savetxt(path, data, fmt="%.8e", header=header, comments="")
    else:
        data = np.column_stack([c for k in range(signals.shape[1]) for c in (t, signals[:, k])])
        np.savetxt(path, data, fmt="%.8e")
    return path


def quarter(k):
    return k * T / 4 / PS


# Check known skews in both directions

def test_forward_skews(tmp_path):
    print("forward wave, 90 late by 2 ps, 180 early by 1 ps, 270 late by 0.5 ps")
    t, sig = waveform([0, quarter(1) + 2, quarter(2) - 1, quarter(3) + 0.5])
    r = read_taps(write(tmp_path / "w.dat", t, sig))
    assert r.direction == 1
    assert r.order == ("0", "90", "180", "270")
    assert r.period_ps == pytest.approx(T / PS, abs=0.01)
    expected = {"0->90": 2.0, "90->180": -3.0, "180->270": 1.5, "270->0": -0.5}
    for pair, err in expected.items():
        assert r.rise_err_ps[pair] == pytest.approx(err, abs=0.02)
        assert r.fall_err_ps[pair] == pytest.approx(err, abs=0.02)
    assert r.worst_pair[0] == "90->180"
    assert r.worst_pair[2] == pytest.approx(-3.0, abs=0.02)
    assert r.spacing_err_ps == pytest.approx(3.0, abs=0.02)
    assert r.duty_min_pct == pytest.approx(50, abs=0.02)
    assert r.duty_max_pct == pytest.approx(50, abs=0.02)


def test_backward_skews(tmp_path):
    print("backward wave: 270 leads 90, with the same kind of skews")
    t, sig = waveform([0, quarter(3) + 2, quarter(2) - 1, quarter(1) + 0.5])
    r = read_taps(write(tmp_path / "w.dat", t, sig))
    assert r.direction == 0
    assert r.order == ("0", "270", "180", "90")
    expected = {"0->270": 0.5, "270->180": -1.5, "180->90": 3.0, "90->0": -2.0}
    for pair, err in expected.items():
        assert r.rise_err_ps[pair] == pytest.approx(err, abs=0.02)
    assert r.worst_pair[:1] == ("180->90",)
    assert r.spacing_err_ps == pytest.approx(3.0, abs=0.02)


def test_duty_and_falling_edges(tmp_path):
    print("tap 0 high for 52 % of the period: its falling edges come 3.125 ps late")
    t, sig = waveform([0, quarter(1), quarter(2), quarter(3)], duties=(0.52, 0.5, 0.5, 0.5))
    r = read_taps(write(tmp_path / "w.dat", t, sig))
    assert r.duty_pct["0"] == pytest.approx(52.0, abs=0.02)
    assert r.duty_pct["90"] == pytest.approx(50.0, abs=0.02)
    assert r.rise_err_ps["0->90"] == pytest.approx(0.0, abs=0.02)
    assert r.fall_err_ps["0->90"] == pytest.approx(-0.02 * T / PS, abs=0.02)
    assert r.fall_err_ps["270->0"] == pytest.approx(0.02 * T / PS, abs=0.02)
    assert r.worst_pair[1] == "fall"
    assert r.duty_max_pct == pytest.approx(52.0, abs=0.02)


# Place the worst value first, then last

@pytest.mark.parametrize("offsets, pair, err", [
    ([0, quarter(1) + 2.5, quarter(2) + 2.0, quarter(3) + 1.0], "0->90", 2.5),
    ([0, quarter(1) + 0.5, quarter(2) + 1.0, quarter(3) + 2.5], "270->0", -2.5),
])
def test_worst_spacing_in_both_orders(tmp_path, offsets, pair, err):
    print(f"largest error {err:+} ps on {pair}")
    r = read_taps(write(tmp_path / "w.dat", *waveform(offsets)))
    assert r.worst_pair[0] == pair
    assert r.worst_pair[2] == pytest.approx(err, abs=0.02)
    assert r.spacing_err_ps == pytest.approx(abs(err), abs=0.02)


@pytest.mark.parametrize("duties", [(0.485, 0.51, 0.50, 0.525), (0.525, 0.50, 0.51, 0.485)])
def test_duty_extremes_in_both_orders(tmp_path, duties):
    print(f"duties {duties}")
    t, sig = waveform([0, quarter(1), quarter(2), quarter(3)], duties=duties)
    r = read_taps(write(tmp_path / "w.dat", t, sig))
    assert r.duty_min_pct == pytest.approx(48.5, abs=0.02)
    assert r.duty_max_pct == pytest.approx(52.5, abs=0.02)
    assert [round(r.duty_pct[k], 2) for k in ("0", "90", "180", "270")] == [100 * d for d in duties]


# Read both file layouts

def test_two_taps_and_single_time_column(tmp_path):
    print("0 and 90 only, one time column with a header: complements stand for 180 and 270")
    t, sig = waveform([0, quarter(1) + 2, quarter(2), quarter(3)])
    r = read_taps(write(tmp_path / "w.dat", t, sig[:, :4], single=True))
    assert r.direction == 1
    assert r.rise_err_ps["0->90"] == pytest.approx(2.0, abs=0.02)
    assert r.rise_err_ps["90->180"] == pytest.approx(-2.0, abs=0.02)
    assert r.rise_err_ps["180->270"] == pytest.approx(2.0, abs=0.02)


def test_window_start_skips_start_up(tmp_path):
    print("a wrong first cycle before the window is left out")
    t, sig = waveform([0, quarter(1), quarter(2), quarter(3)])
    sig[t < 150 * PS, 2:4] = sig[t < 150 * PS, 2:4][:, ::-1]
    r = read_signals(t, sig, t_start=400 * PS)
    assert r.spacing_err_ps == pytest.approx(0.0, abs=0.02)
    assert r.cycles >= 8


# Fail on broken inputs

def test_empty_file_fails(tmp_path):
    (tmp_path / "w.dat").write_text("")
    with pytest.raises(ReaderError, match="empty"):
        read_taps(tmp_path / "w.dat")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ReaderError, match="cannot read"):
        read_taps(tmp_path / "none.dat")


def test_truncated_case_fails():
    print("tests/cases/taps_truncated.dat: cut inside its last line")
    with pytest.raises(ReaderError, match="truncated"):
        read_taps(CASES / "taps_truncated.dat")


def test_truncated_case_reads_without_its_cut_line(tmp_path):
    text = (CASES / "taps_truncated.dat").read_text()
    whole = text[:text.rindex("\n") + 1]
    r = read_taps(write_text(tmp_path / "w.dat", whole))
    assert r.direction == 1
    assert r.spacing_err_ps < 0.05


def test_run_short_of_its_end_fails(tmp_path):
    t, sig = waveform([0, quarter(1), quarter(2), quarter(3)])
    path = write(tmp_path / "w.dat", t, sig)
    with pytest.raises(ReaderError, match="truncated"):
        read_taps(path, t_end=t[-1] + 50 * PS)
    assert read_taps(path, t_end=t[-1]).cycles > 8


def test_garbled_case_fails():
    print("tests/cases/taps_garbled.dat: a value overwritten by text")
    with pytest.raises(ReaderError, match="garbled"):
        read_taps(CASES / "taps_garbled.dat")


def test_column_count_change_fails(tmp_path):
    t, sig = waveform([0, quarter(1), quarter(2), quarter(3)])
    lines = write(tmp_path / "w.dat", t, sig).read_text().splitlines(keepends=True)
    lines[100] = " ".join(lines[100].split()[:-2]) + "\n"
    with pytest.raises(ReaderError, match="columns"):
        read_taps(write_text(tmp_path / "w.dat", "".join(lines)))


def test_non_finite_value_fails(tmp_path):
    t, sig = waveform([0, quarter(1), quarter(2), quarter(3)])
    sig[50, 3] = np.nan
    with pytest.raises(ReaderError, match="finite"):
        read_taps(write(tmp_path / "w.dat", t, sig))


def test_time_going_back_fails(tmp_path):
    t, sig = waveform([0, quarter(1), quarter(2), quarter(3)])
    t = t.copy()
    t[300], t[301] = t[301], t[300]
    with pytest.raises(ReaderError, match="time does not increase"):
        read_taps(write(tmp_path / "w.dat", t, sig))


def test_too_few_cycles_fails(tmp_path):
    t, sig = waveform([0, quarter(1), quarter(2), quarter(3)], cycles=4)
    with pytest.raises(ReaderError, match="crossings"):
        read_taps(write(tmp_path / "w.dat", t, sig))


def test_flat_tap_fails(tmp_path):
    t, sig = waveform([0, quarter(1), quarter(2), quarter(3)])
    sig[:, 4:6] = 0.95
    with pytest.raises(ReaderError, match="tap 180"):
        read_taps(write(tmp_path / "w.dat", t, sig))


def test_wrong_number_of_signals_fails(tmp_path):
    t, sig = waveform([0, quarter(1), quarter(2), quarter(3)])
    with pytest.raises(ReaderError, match="signal columns"):
        read_taps(write(tmp_path / "w.dat", t, sig[:, :6]))


def test_load_keeps_both_layouts_apart(tmp_path):
    t, sig = waveform([0, quarter(1), quarter(2), quarter(3)])
    t1, s1 = load_wrdata(write(tmp_path / "a.dat", t, sig))
    t2, s2 = load_wrdata(write(tmp_path / "b.dat", t, sig, single=True))
    assert s1.shape == s2.shape == sig.shape
    assert np.allclose(s1, s2) and np.allclose(t1, t2)


def write_text(path, text):
    path.write_text(text)
    return path


# Check the bench's run length

def test_run_reads_its_cycles_at_the_slowest_band():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import spice
    import taps
    period_ns = 1 / taps.F_RANGE_GHZ[0]
    for name in ("tt", "ss", "ff"):
        corner = spice.limits_corner(name)
        start = taps.T_EN_NS + taps.T_RISE_NS.get(name, taps.T_RISE_DEFAULT_NS) + taps.settle(corner) * period_ns
        cycles = (taps.t_stop_ns(corner) - start) / period_ns
        print(f"{name}: {cycles:.2f} cycles at {taps.F_RANGE_GHZ[0]} GHz after the settle, "
              f"{taps.cycles_read(corner)} read")
        assert cycles >= taps.cycles_read(corner) + 1
