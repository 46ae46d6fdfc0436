"""Drawn divider bench"""
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from benches import blk_div, div2, spice

CASES = spice.ROOT / "tests" / "cases"
F_IN = 7.5e9
VDD = 1.2


def pattern(passes, tried=None):
    """A stand-in for the simulator: each frequency in GHz divides when PASSES says so."""
    def divides(ghz):
        if tried is not None:
            tried.extend(ghz)
        return {f: bool(passes(f)) for f in ghz}
    return divides


def included_subckts(text):
    """Every .subckt name in the files that TEXT includes, with repeats."""
    names = []
    for path in re.findall(r"^\.include (\S+)", text, re.M):
        names += sorted(spice.subckt_names(path))
    return names


def square(t, period, low, high, edge=8e-12):
    """A clock of PERIOD rising through mid-level at k PERIOD."""
    phase = np.mod(t + edge / 2, period)
    return low + (high - low) * (np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1))


def divider_waves(out_ratio, cycles=128):
    """Waveforms of the bench's deck: input at F_IN, outputs at F_IN / OUT_RATIO."""
    t = np.arange(0, cycles / F_IN, 1 / (60 * F_IN))
    w = {"time": t}
    w["v(tp)"] = 0.9 + 0.15 * np.sin(2 * np.pi * F_IN * t)
    w["v(tn)"] = 0.9 - 0.15 * np.sin(2 * np.pi * F_IN * t)
    w["v(outp)"] = square(t, out_ratio / F_IN, 0.7, 1.2)
    w["v(outn)"] = 1.9 - w["v(outp)"]
    w["v(ck)"] = square(t, out_ratio / F_IN, 0.0, VDD)
    return w


# lock to the input

def test_an_output_at_half_the_input_is_locked():
    w = divider_waves(2.0)
    assert div2.locked(w, F_IN)
    assert blk_div.judge_div2(w, F_IN, VDD)["divides"] == 1


def test_a_free_running_output_inside_the_period_window_is_not_locked():
    print("output 2 % slow: inside the 5 % window of each period, 1 input period adrift over 24")
    w = divider_waves(2.04)
    assert blk_div.judge_div2(w, F_IN, VDD)["divides"] == 1
    assert not div2.locked(w, F_IN)
    assert not div2.locked(divider_waves(1.96), F_IN)


def test_a_wrong_ratio_or_a_short_run_is_not_locked():
    assert not div2.locked(divider_waves(4.0), F_IN)
    assert not div2.locked(divider_waves(1.0), F_IN)
    assert not div2.locked(divider_waves(2.0, cycles=40), F_IN)


def test_run_points_fails_a_point_that_runs_free(monkeypatch, tmp_path):
    ratio = {"now": 2.0}

    def run_many(jobs, base, workers=None, timeout_s=3600):
        names = ["time", "v(tp)", "v(tn)", "v(outp)", "v(outn)", "v(ck)"]
        for name in jobs:
            w = divider_waves(ratio["now"])
            (base / name).mkdir(parents=True)
            np.savetxt(base / name / "wave.dat", np.column_stack([w[n] for n in names]),
                       header=" ".join(names), comments="")
        return {name: {"idd_ma": 1.0, "cin_ff": 10.0} for name in jobs}
    monkeypatch.setattr(spice, "run_many", run_many)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    corner = spice.limits_corner("tt")

    good = div2.run_points(corner, [F_IN / 1e9], tmp_path / "locked", 1)[F_IN / 1e9]
    assert good["divides"] == 1 and good["locked"] == 1
    ratio["now"] = 2.04
    free = div2.run_points(corner, [F_IN / 1e9], tmp_path / "free", 1)[F_IN / 1e9]
    assert free["locked"] == 0 and free["divides"] == 0


# search

@pytest.mark.parametrize("edge, expected", [(8.8, 8.75), (8.6, 8.5), (9.9, 9.75), (7.3, 7.25)])
def test_search_ends_a_step_below_the_first_fail(edge, expected):
    print(f"divider that fails above {edge} GHz")
    assert div2.search(pattern(lambda f: f <= edge)) == pytest.approx(expected)


def test_search_reaches_the_resolution_in_few_points():
    tried = []
    assert div2.search(pattern(lambda f: f <= 8.8, tried)) == pytest.approx(8.75)
    assert tried == [5.5, 6.0, 6.4, 7.0, 7.5, 8.0, 8.5, 9.0, 8.75]


def test_a_pass_above_the_first_fail_never_counts():
    lucky = {9.0, 9.5, 10.0}
    for jobs in (1, 3):
        print(f"lucky passes above a fail at 8.5 GHz, {jobs} points a batch")
        assert div2.search(pattern(lambda f: f <= 8.3 or f in lucky), jobs) == pytest.approx(8.25)


def test_a_lucky_midpoint_cannot_lift_past_a_fail_below_it():
    # 6.4 fails while 6.2 and everything above divides: the figure stays under 6.4
    assert div2.search(pattern(lambda f: f != 6.4)) == pytest.approx(6.2)


@pytest.mark.parametrize("bad", [5.5, 6.0])
def test_a_fail_at_the_low_end_gives_zero(bad):
    tried = []
    assert div2.search(pattern(lambda f: f != bad, tried)) == 0.0
    assert tried == div2.LOW_GHZ


def test_a_divider_passing_everywhere_reports_the_top():
    assert div2.search(pattern(lambda f: True)) == pytest.approx(div2.TOP_GHZ)
    assert div2.search(pattern(lambda f: True), jobs=4) == pytest.approx(div2.TOP_GHZ)


def test_a_failed_simulation_raises_out_of_the_search():
    def broken(ghz):
        raise spice.SimError("ngspice failed")
    with pytest.raises(spice.SimError):
        div2.search(broken)


# runs

def test_a_failed_run_raises_and_prints_no_figure(monkeypatch, tmp_path, capsys):
    def run_many(jobs, base, workers=None, timeout_s=3600):
        raise spice.SimError(f"{base}: ngspice failed (exit 1)")
    monkeypatch.setattr(spice, "run_many", run_many)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(spice.SimError):
        div2.main()
    assert " = " not in capsys.readouterr().out


def test_a_run_without_its_waveform_fails(monkeypatch, tmp_path):
    def run_many(jobs, base, workers=None, timeout_s=3600):
        return {name: {"idd_ma": 1.0, "cin_ff": 10.0} for name in jobs}
    monkeypatch.setattr(spice, "run_many", run_many)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(spice.SimError):
        div2.run_points(spice.limits_corner("tt"), [6.4], tmp_path, 1)


@pytest.mark.parametrize("netlist", ["missing.sp", "div2_netlist_garbled.sp"])
def test_the_bench_exits_nonzero_on_a_bad_netlist(tmp_path, netlist):
    print(f"bench on {netlist}")
    env = dict(os.environ, SIGNOFF_NETLIST=str(CASES / netlist), SIGNOFF_DIR=str(tmp_path), CORNER="tt")
    env.pop("SIGNOFF_CORNER", None)
    env.pop("SIGNOFF_HEADER", None)
    proc = subprocess.run([sys.executable, str(spice.ROOT / "benches" / "div2.py")], env=env,
                          capture_output=True, text=True, timeout=300)
    assert proc.returncode != 0
    assert "div2.f_max_ghz" not in proc.stdout


# blocks

def test_the_drawn_divider_alone_takes_its_neighbours_from_ip(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "div2_netlist_alone.sp"))
    text = spice.blocks(own=blk_div.DRAWN_NEIGHBOURS)
    names = included_subckts(text)
    assert sorted(names) == sorted(["cml_div2"] + blk_div.DRAWN_NEIGHBOURS)
    assert str(spice.IP / "cml_div2.sp") not in text


def test_a_block_in_the_netlist_is_not_defined_again(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "div2_netlist_with_buffer.sp"))
    names = included_subckts(spice.blocks(own=blk_div.DRAWN_NEIGHBOURS))
    assert len(names) == len(set(names))
    assert str(spice.IP / "tap_buf.sp") not in spice.blocks(own=blk_div.DRAWN_NEIGHBOURS)


def test_by_hand_every_block_comes_from_ip(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert spice.blocks(own=blk_div.DRAWN_NEIGHBOURS) == spice.blocks()


def test_a_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.sp"))
    with pytest.raises(spice.SimError):
        spice.blocks(own=blk_div.DRAWN_NEIGHBOURS)


def test_only_the_drawn_deck_drops_the_output_wire_loads(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    corner = spice.limits_corner("tt")
    drawn = blk_div.deck_div2(corner, 6.4e9, drawn=True)
    plain = blk_div.deck_div2(corner, 6.4e9)
    for wire in ("cw1 outp 0 3f", "cw2 outn 0 3f"):
        assert wire in plain and wire not in drawn
    assert "cw3 ck 0 3f" in drawn and "ctp tp 0 138f" in drawn
