"""Loop bench lock judgement"""
import os
import re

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


def phase_table(path, t_ref, err_ps):
    np.savetxt(path, np.column_stack([t_ref, err_ps]), delimiter=",", header="t_ref_s,phase_err_ps")
    return path


def test_settled_tail_reads_its_span_and_mean(tmp_path):
    t_ref = 1e-9 + TREF * np.arange(60)
    err = 50 * np.exp(-np.arange(60) / 6.0) - 3.0     # settles on -3 ps
    release = t_ref[12] - TREF / 2
    fig = loop.settled_figures(phase_table(tmp_path / "phase_error.csv", t_ref, err), release, 48)
    last = err[-loop.SETTLE_EDGES:]
    assert fig["edges"] == 48
    assert fig["span_ps"] == pytest.approx(last.max() - last.min(), abs=1e-6)
    assert fig["span_ps"] < loop.SETTLE_SPAN_PS
    assert fig["mean_ps"] == pytest.approx(-3.0, abs=0.1)


def test_ringing_tail_reads_unsettled(tmp_path):
    t_ref = 1e-9 + TREF * np.arange(40)
    err = 5 * np.sin(np.arange(40) * 2 * np.pi / 7)   # small mean, large swing
    fig = loop.settled_figures(phase_table(tmp_path / "phase_error.csv", t_ref, err), 0.0, 40)
    assert fig["span_ps"] > loop.SETTLE_SPAN_PS


def test_edge_count_other_than_the_cycles_run_fails(tmp_path):
    t_ref = 1e-9 + TREF * np.arange(40)
    path = phase_table(tmp_path / "phase_error.csv", t_ref, np.zeros(40))
    with pytest.raises(spice.SimError):
        loop.settled_figures(path, 0.0, 48)


def test_garbled_phase_table_fails(tmp_path):
    path = tmp_path / "phase_error.csv"
    path.write_text("# t_ref_s,phase_err_ps\n1e-9,2.0\n6e-9,nan\n")
    with pytest.raises(spice.SimError):
        loop.settled_figures(path, 0.0, 2)


def test_held_reference_before_the_first_placed_edge_is_left_out(tmp_path):
    n = loop.LOCK_WINDOW + 10
    t = np.arange(0, n * TREF, 2e-12)
    t_first = 4 * TREF + 1e-9
    ref = np.where(t < t_first - TREF / 2, clock(t, 0.3e-9, TREF / 2), clock(t, t_first, TREF))
    div = clock(t, 1e-9 + 7e-12, TREF)
    path = write(tmp_path / "loop.dat", t, ref, div, np.full_like(t, 0.6))
    fig = loop.judge_lock(path, VDD, TREF, t_first - TREF / 4)
    table = np.loadtxt(tmp_path / "phase_error.csv", delimiter=",")
    assert fig["locked"] == 1
    assert table[0, 0] == pytest.approx(t_first + 10e-12, abs=1e-13)
    assert np.all(np.abs(table[:, 1] - 7.0) < 0.1)


def test_held_read_fits_before_the_pause():
    control = loop.loop_control(spice.limits_corner("tt"), "v(ref_clk) i(vdd)", "3.125e-12")
    count = int(re.search(r"rise=(\d+) td=\S+$", control, re.M).group(1)) - 1
    slowest = 1 / (loop.N_DIV * loop.FREF_RANGE_HZ[0])
    assert count * slowest < loop.T_PAUSE - loop.READ_FROM
    assert loop.READ_FROM < loop.T_PAUSE


def test_control_moves_the_sources_the_deck_names():
    control = loop.loop_control(spice.limits_corner("tt"), "v(ref_clk) i(vdd)", "3.125e-12")
    assert loop.ref_source(loop.F_HELD_REF_HZ, 1e-9).startswith("vrefs refs 0 pulse(")
    assert loop.hold_source(None).startswith("vhold cp_hold 0 pulse(")
    assert "alter @vrefs[pulse]" in control and "alter @vhold[pulse]" in control
    assert control.index("stop when time > ") < control.index("tran ") < control.index("alter @vhold")


def fake_ngspice(tmp_path, monkeypatch, log: str, code: int = 0, pause_s: int = 0):
    """An ngspice on the path that prints LOG, waits PAUSE_S and exits with CODE."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "log.txt").write_text(log)
    script = bin_dir / "ngspice"
    # exec, so the time-out's kill reaches the process that holds the log open
    end = f"exec sleep {pause_s}" if pause_s else f"exit {code}"
    script.write_text(f"#!/bin/sh\ncat {bin_dir / 'log.txt'}\n{end}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")


STOP = ("{n} : condition met: stop when time > 1e-07\ndoAnalyses: pause requested\n"
        "simulation interrupted\n")


def test_counted_run_takes_its_stops_from_the_log(tmp_path, monkeypatch):
    log = STOP.format(n=1) + STOP.format(n=2) + "RESULT idd -0.02\nRESULT pieces 2\n"
    fake_ngspice(tmp_path, monkeypatch, log)
    res, cpu = spice.run("* deck\n", tmp_path / "run", 60, ["idd", "pieces"], stops="pieces", echo="loop:", cpu=True)
    assert res["pieces"] == 2 and res["idd"] == -0.02
    assert cpu >= 0


def test_counted_run_passes_its_progress_lines_on(tmp_path, monkeypatch, capsys):
    log = "loop: 40 cycles after the release\nnoise\n" + STOP.format(n=1) + "RESULT idd -0.02\nRESULT pieces 1\n"
    fake_ngspice(tmp_path, monkeypatch, log)
    spice.run("* deck\n", tmp_path / "run", 60, ["idd"], stops="pieces", echo="loop:")
    printed = capsys.readouterr().out
    assert printed == "loop: 40 cycles after the release\n"


def test_run_past_its_time_out_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "RESULT idd -0.02\n", pause_s=30)
    with pytest.raises(spice.SimError, match="ran past 1 s"):
        spice.run("* deck\n", tmp_path / "run", 1, ["idd"])


@pytest.mark.parametrize("log", [
    STOP.format(n=1) + "RESULT idd -0.02\nRESULT pieces 2\n",            # a stop short
    STOP.format(n=1) + "RESULT idd -0.02\n",                              # no count
    STOP.format(n=1) + "Error: measure idd failed\nRESULT pieces 1\n",     # a failed measure
])
def test_counted_run_with_a_bad_log_fails(tmp_path, monkeypatch, log):
    fake_ngspice(tmp_path, monkeypatch, log)
    with pytest.raises(spice.SimError):
        spice.run("* deck\n", tmp_path / "run", 60, ["idd", "pieces"], stops="pieces")


def test_counted_run_that_exits_non_zero_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, STOP.format(n=1) + "RESULT idd -0.02\nRESULT pieces 1\n", code=1)
    with pytest.raises(spice.SimError):
        spice.run("* deck\n", tmp_path / "run", 60, ["idd", "pieces"], stops="pieces")


def model_step_table(path, params, held, first_ps, cycles):
    from model.loop import static_phase_error_s, step_response
    offset = static_phase_error_s(params, held["vctrl_held_v"]) * 1e12
    err = step_response(params, 7, held["vctrl_held_v"], first_ps - offset, cycles, held["fref_hz"])
    t_ref = held["t_release"] + TREF / 2 + TREF * np.arange(cycles)
    return phase_table(path, t_ref, err)


def test_model_against_its_own_step_reads_no_difference(tmp_path):
    from model.params import LoopParams
    params = LoopParams(icp_mismatch=0.02)
    held = {"vctrl_held_v": 0.6, "fref_hz": 1 / TREF, "t_release": 20e-9}
    path = model_step_table(tmp_path / "phase_error.csv", params, held, 48.0, 40)
    assert loop.model_error_pct(path, held, params, 7, 40) < 0.1


def test_model_against_a_shifted_step_reads_the_shift_over_the_smaller_step(tmp_path):
    from model.params import LoopParams
    params = LoopParams()
    held = {"vctrl_held_v": 0.6, "fref_hz": 1 / TREF, "t_release": 20e-9}
    path = model_step_table(tmp_path / "phase_error.csv", params, held, 40.0, 40)
    arr = np.loadtxt(path, delimiter=",")
    arr[1:, 1] += 4.0                                  # every later edge 4 ps late
    np.savetxt(path, arr, delimiter=",")
    assert loop.model_error_pct(path, held, params, 7, 40) == pytest.approx(10.0, abs=0.05)


def test_model_against_a_short_run_fails(tmp_path):
    from model.params import LoopParams
    params = LoopParams()
    held = {"vctrl_held_v": 0.6, "fref_hz": 1 / TREF, "t_release": 20e-9}
    path = model_step_table(tmp_path / "phase_error.csv", params, held, 48.0, 30)
    with pytest.raises(spice.SimError):
        loop.model_error_pct(path, held, params, 7, 40)


HELD = ("RESULT f_ring {f}\nRESULT f_drift -3e5\nRESULT t_ref {tref}\nRESULT t_first 2.04e-08\n"
        "RESULT t_release 2.29e-08\n")


def test_loop_run_with_the_reference_out_of_range_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("CORNER", "tt")
    log = STOP.format(n=1) + HELD.format(f=6.0e9, tref=32 / 6.0e9) + "RESULT stops 1\n"
    fake_ngspice(tmp_path, monkeypatch, log)
    with pytest.raises(spice.SimError, match="outside 195-205 MHz"):
        loop.loop_run(spice.corner_from_env(), 7, set(), tmp_path / "work")


def test_loop_run_without_its_settling_figures_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("CORNER", "tt")
    log = STOP.format(n=1) + HELD.format(f=6.4e9, tref=5e-9) + "RESULT stops 1\n"
    fake_ngspice(tmp_path, monkeypatch, log)
    with pytest.raises(spice.SimError, match="idd, cycles"):
        loop.loop_run(spice.corner_from_env(), 7, set(), tmp_path / "work")


def test_loop_run_returns_the_held_and_settling_figures(tmp_path, monkeypatch):
    monkeypatch.setenv("CORNER", "tt")
    settle = "RESULT idd -0.02\nRESULT cycles 48\nRESULT pieces 2\nRESULT settled 1\nRESULT span_ps 0.4\n"
    log = "".join(STOP.format(n=k) for k in range(7)) + HELD.format(f=6.4e9, tref=5e-9) + settle + "RESULT stops 7\n"
    fake_ngspice(tmp_path, monkeypatch, log)
    res, cpu = loop.loop_run(spice.corner_from_env(), 7, set(), tmp_path / "work")
    assert res["cycles"] == 48 and res["t_release"] == 2.29e-08
    assert cpu >= 0


def test_held_vctrl_is_read_before_the_release(tmp_path):
    t = np.arange(0, 30e-9, 3e-12)
    vctrl = 0.6 + 1e-3 * np.sin(2 * np.pi * 6.4e9 * t) + np.where(t > 22.99e-9, 0.02, 0.0)
    columns = [t, np.zeros_like(t), np.zeros_like(t), vctrl, np.zeros_like(t), np.zeros_like(t), np.full_like(t, 0.598)]
    np.savetxt(tmp_path / "loop.dat", np.column_stack(columns), header="time a b vctrl c d nz", comments="")
    res = {"f_ring": 6.4e9, "f_drift": 0.0, "t_ref": 5e-9, "t_first": 20.45e-9, "t_release": 23e-9}
    held = loop.held_figures(res, tmp_path / "loop.dat")
    assert held["vctrl_held_v"] == pytest.approx(0.6, abs=2e-4)
    assert held["vc1_held_v"] == pytest.approx(0.598, abs=1e-9)
    assert held["fref_hz"] == pytest.approx(200e6)
