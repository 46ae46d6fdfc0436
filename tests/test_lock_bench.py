"""Lock bench"""
from pathlib import Path

import numpy as np
import pytest

from benches import lock, spice

CASES = Path(__file__).resolve().parent / "cases"
ERRORS = (spice.SimError, lock.spice.SimError)
VDD, TREF = 1.2, 5e-9


def bands(name: str, reverse: bool = False) -> dict[int, dict[float, float]]:
    curves = lock.read_curves(CASES / name)
    order = sorted(curves, reverse=reverse)
    return {band: curves[band] for band in order}


# band pick

@pytest.mark.parametrize("reverse", [False, True])
def test_search_keeps_the_band_under_target_when_the_fine_count_allows(reverse):
    # band 10 is nearer 6.4 GHz, but band 9 is 1.9 counts short over 512 cycles, under the move
    curves = bands("lock_bands_known.csv", reverse)
    print(f"table in {'descending' if reverse else 'ascending'} band order")
    assert lock.pick_band(curves) == 9


@pytest.mark.parametrize("reverse", [False, True])
def test_fine_count_moves_up_a_band(reverse):
    assert lock.pick_band(bands("lock_bands_fine_move.csv", reverse)) == 10


@pytest.mark.parametrize("name", ["lock_bands_all_low.csv", "lock_bands_all_high.csv"])
def test_no_band_reaching_the_window_fails(name):
    with pytest.raises(ERRORS, match="ran off the bank"):
        lock.pick_band(bands(name))


def test_chosen_band_outside_the_window_fails():
    with pytest.raises(ERRORS, match="no band puts vmid inside"):
        lock.pick_band(bands("lock_bands_gap.csv"))


def test_a_band_the_search_does_not_read_need_not_be_swept():
    assert lock.pick_band(bands("lock_bands_missing.csv")) == lock.pick_band(bands("lock_bands_known.csv"))


def test_a_band_the_search_reads_must_be_swept():
    curves = bands("lock_bands_known.csv")
    del curves[8]
    with pytest.raises(lock.Unswept, match=r"band\(s\) \[8\]"):
        lock.pick_band(curves)


def test_the_sizing_script_names_a_few_bands_to_sweep():
    reads = lock.predicted_reads(spice.limits_corner("tt"), 0.6)
    print(f"bands read on the sizing script's frequencies at tt: {reads}")
    assert 8 in reads and len(reads) <= 7


def test_the_next_round_follows_the_swept_frequencies():
    # the sizing script reads about 3 % high at ff, so the first round misses the search's path
    table = {b: {0.63: f} for b, f in enumerate([5.707, 5.759, 5.811, 5.865, 5.921, 5.979, 6.039, 6.102, 6.165,
                                                  6.235, 6.309, 6.386, 6.467, 6.553, 6.643, 6.736])}
    table = {b: {v: f * 1e9 for v, f in pts.items()} for b, pts in table.items()}
    corner = spice.limits_corner("ff")
    first = lock.predicted_reads(corner, 0.63)
    second = lock.predicted_reads(corner, 0.63, {b: table[b][0.63] for b in first})
    print(f"first round {first}, second {second}")
    swept = {b: table[b] for b in first + second}
    assert lock.pick_band(swept, 0.63) == lock.pick_band(table, 0.63) == 11


def test_a_corner_without_sizing_tables_sweeps_every_band():
    corner = spice.limits_corner("tt")
    corner.name = "nocorner"
    assert lock.predicted_reads(corner, 0.6) == lock.BANDS


def fake_sweeps(monkeypatch, table):
    """lock.sweep answering from TABLE, noting the bands of each run."""
    swept = []

    def sweep(corner, base, runs, workers=1):
        out = {}
        for bands, v in runs.values():
            swept.append(list(bands))
            out.update({b: {v: table[b][v]} for b in bands})
        return out

    monkeypatch.setattr(lock, "sweep", sweep)
    return swept


def test_search_sweeps_a_band_it_reads_in_a_second_round(monkeypatch, tmp_path):
    table = bands("lock_bands_known.csv")
    swept = fake_sweeps(monkeypatch, table)
    monkeypatch.setattr(lock, "predicted_reads", lambda corner, vmid, swept=None: [0, 1] if swept is None else [])
    band, curves, runs = lock.band_search(spice.limits_corner("tt"), tmp_path, 0.6, 1)
    print(f"runs: {swept}")
    assert band == lock.pick_band(table)
    assert swept[1] == [8] and len(runs) == len(swept)
    assert band in curves


def test_search_sweeps_every_band_left_after_its_rounds(monkeypatch, tmp_path):
    table = bands("lock_bands_known.csv")
    swept = fake_sweeps(monkeypatch, table)
    monkeypatch.setattr(lock, "predicted_reads", lambda corner, vmid, swept=None: [15] if swept is None else [])
    monkeypatch.setattr(lock, "SEARCH_ROUNDS", 1)
    band, _, _ = lock.band_search(spice.limits_corner("tt"), tmp_path, 0.6, 1)
    assert swept == [[15], list(range(15))]
    assert band == lock.pick_band(table)


def test_garbled_table_fails():
    with pytest.raises(ERRORS, match="garbled"):
        lock.read_curves(CASES / "lock_bands_garbled.csv")


def test_missing_table_fails(tmp_path):
    with pytest.raises(ERRORS, match="no tuning table"):
        lock.read_curves(tmp_path / "bands.csv")


def test_table_round_trip(tmp_path):
    curves = lock.read_curves(CASES / "lock_bands_known.csv")
    lock.write_curves(tmp_path / "bands.csv", curves)
    assert lock.read_curves(tmp_path / "bands.csv") == curves


# fitted curve

def test_lock_voltage_on_the_fitted_curve():
    curve = lock.read_curves(CASES / "lock_bands_known.csv")[9]
    assert lock.lock_vctrl(curve, 6.4e9) == pytest.approx(0.72, abs=1e-9)
    assert lock.lock_vctrl(curve, 6.331e9) == pytest.approx(0.375, abs=1e-9)


def test_two_point_curve_holds_its_slope_past_either_end():
    curve = {0.6: 6.38e9, 0.75: 6.44e9}
    assert lock.lock_vctrl(curve, 6.4e9) == pytest.approx(0.65, abs=1e-9)
    assert lock.lock_vctrl(curve, 6.36e9) == pytest.approx(0.55, abs=1e-9)
    deck = lock.settle_deck(spice.limits_corner("tt"), curve, 0.5e-9, "", 0.6)
    slope = f"{0.06e9 / 0.15 / lock.loop.N_DIV:.6g}"
    oscillator = deck.split("bph 0 ph i = ")[1].splitlines()[0]
    print(f"the deck's oscillator: {oscillator}")
    assert oscillator.count(f"{slope}*(v(vctrl)-0.75)") == 2


def test_curve_of_one_point_fails():
    with pytest.raises(ERRORS, match="1 points"):
        lock.settle_deck(spice.limits_corner("tt"), {0.6: 6.4e9}, 0.5e-9, "", 0.6)


def test_falling_curve_fails():
    with pytest.raises(ERRORS, match="does not rise"):
        lock.lock_vctrl({0.45: 6.41e9, 0.6: 6.40e9, 0.75: 6.39e9}, 6.4e9)


# ring load on vctrl

def test_vctrl_load_is_the_varactor_pairs_and_their_feeds():
    subckt, ports = lock.vctrl_load_cell(lock.cell_netlist())
    names = sorted(line.split()[0] for line in subckt.splitlines()[1:-1])
    assert names == ["xca", "xcb", "xra", "xrb", "xva", "xvb"]
    assert ports == ["vss", "vvar"]


def test_cell_without_a_varactor_on_vctrl_fails():
    cell = (".subckt rtwo_cell a b vctrl vvar vdd vss\n"
            "xmn1 b a vss vss sg13_lv_nmos w=36u l=0.26u ng=9\n.ends rtwo_cell\n")
    with pytest.raises(ERRORS, match="no varactor"):
        lock.vctrl_load_cell(cell)


def test_conductor_swing_of_a_known_sine():
    corner = spice.limits_corner("tt")
    band_list = [4, 5, 6]
    t0, slot, stop = lock.md.sweep_timing(corner, len(band_list))
    t = np.arange(0, stop * 1e-9, 2e-12)
    waves = {"time": t, "v(t0p)": 0.55 + 0.4 * np.sin(2 * np.pi * 6.4e9 * t)}
    waves["v(t0p)"][t > (t0 + 2 * slot) * 1e-9] += 0.2
    vcm, amp = lock.conductor_swing(waves, corner, band_list, 5)
    assert vcm == pytest.approx(0.55, abs=0.01)
    assert amp == pytest.approx(0.4, abs=0.005)
    vcm, _ = lock.conductor_swing(waves, corner, band_list, 6)
    assert vcm == pytest.approx(0.75, abs=0.01)


# ten transistor cycles

def clock(t, edges, width=TREF / 2, ramp=20e-12):
    v = np.zeros_like(t)
    for e in edges:
        v += np.clip((t - e + ramp / 2) / ramp, 0, 1) - np.clip((t - e - width + ramp / 2) / ramp, 0, 1)
    return VDD * v


def write_run(path, lag_ps, vctrl_step_v, cycles=10):
    t_release = 10e-9 + TREF / 2
    ref_edges = 10e-9 + TREF * np.arange(1, cycles + 1)
    div_edges = ref_edges + np.asarray(lag_ps) * 1e-12
    t = np.arange(0, t_release + cycles * TREF + 1e-12, 2e-12)
    vctrl = 0.6 + vctrl_step_v * np.clip((t - t_release) / (cycles * TREF), 0, 1)
    data = np.column_stack([t, clock(t, ref_edges), clock(t, div_edges), vctrl])
    np.savetxt(path, data, header="time ref div vctrl", comments="")
    return t_release, t_release + cycles * TREF


@pytest.mark.parametrize("sign", [1, -1])
def test_cycles_read_their_count_error_and_move(tmp_path, sign):
    lag = sign * np.linspace(50, 10, 10)
    t_rel, t_end = write_run(tmp_path / "loop.dat", lag, sign * 0.02)
    fig = lock.short_figures(tmp_path / "loop.dat", VDD, t_rel, t_end)
    print(fig)
    assert fig["ref_edges"] == 10 and fig["div_edges"] == 10
    assert fig["err_first_ps"] == pytest.approx(sign * 50, abs=0.5)
    assert fig["err_last_ps"] == pytest.approx(sign * 10, abs=0.5)
    assert fig["vctrl_move_mv"] == pytest.approx(sign * 20, abs=0.2)


def test_a_missing_divided_edge_shows_in_the_count(tmp_path):
    t_rel, t_end = write_run(tmp_path / "loop.dat", [20.0] * 10, 0.01)
    arr = np.loadtxt(tmp_path / "loop.dat", skiprows=1)
    late = arr[:, 0] > t_end - 1.2 * TREF
    arr[late, 2] = 0.0
    np.savetxt(tmp_path / "loop.dat", arr, header="time ref div vctrl", comments="")
    fig = lock.short_figures(tmp_path / "loop.dat", VDD, t_rel, t_end)
    assert fig["ref_edges"] == 10 and fig["div_edges"] == 9


def test_truncated_run_fails(tmp_path):
    t_rel, t_end = write_run(tmp_path / "loop.dat", [20.0] * 10, 0.01)
    lines = (tmp_path / "loop.dat").read_text().splitlines()
    (tmp_path / "loop.dat").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(ERRORS, match="short of"):
        lock.short_figures(tmp_path / "loop.dat", VDD, t_rel, t_end)


# transistor run's stops

NEED = ["f_ring", "f_drift", "t_release", "t_end", "t_ref"]


def test_two_stops_pass_even_with_a_stale_message():
    log = (CASES / "lock_paused_ok.log").read_text()
    res = spice.figures(log, CASES, NEED, stops=2)
    assert res["t_release"] == pytest.approx(22.8469e-9)
    assert res["f_ring"] == pytest.approx(6.38206e9)


@pytest.mark.parametrize("name", ["lock_paused_aborted.log", "lock_paused_one_stop.log"])
def test_an_aborted_run_or_a_missing_stop_fails(name):
    log = (CASES / name).read_text()
    with pytest.raises(ERRORS, match="ngspice failed"):
        spice.figures(log, CASES, NEED, stops=2)


def test_transistor_deck_goes_straight_to_source_stepping():
    deck = lock.transistor_deck(spice.limits_corner("tt"), 7, 6.38e9, 0.6)
    head = deck.split(".control", 1)[0]
    print("the whole top's operating point skips Newton and gmin stepping")
    assert lock.OP_OPTIONS in head and head.count("noopiter") == 1


def test_a_missing_figure_fails():
    log = (CASES / "lock_paused_ok.log").read_text().replace("RESULT t_end", "RESULT t_nd")
    with pytest.raises(ERRORS, match="t_end"):
        spice.figures(log, CASES, NEED, stops=2)


# settling run in pieces

def test_settling_pieces_end_on_the_longest_run():
    corner = spice.limits_corner("tt")
    deck = lock.settle_deck(corner, {0.45: 6.35e9, 0.6: 6.4e9, 0.75: 6.45e9}, 0.5e-9, "", 0.6)
    tref = 1 / lock.loop.FREF_HZ
    stop = float(deck.split("\ntran ")[1].split()[1])
    print(f"tests at {lock.SETTLE_FIRST} cycles, every {lock.SETTLE_PIECE} more up to {lock.SETTLE_CYCLES}; "
          f"the transient runs to {stop * 1e9:.1f} ns")
    assert (lock.SETTLE_CYCLES - lock.SETTLE_FIRST) % lock.SETTLE_PIECE == 0
    assert lock.SETTLE_FIRST >= lock.loop.LOCK_WINDOW + 1
    assert stop > 1e-9 + (lock.SETTLE_CYCLES + 0.5) * tref


def fake_settling(monkeypatch, cycles, locked):
    monkeypatch.setattr(lock.spice, "run",
                        lambda deck, folder, timeout_s, need, **kw: {"cycles": cycles, "pieces": 1, "locked": 1})
    monkeypatch.setattr(lock.loop, "judge_lock", lambda data, vdd, tref: {"locked": locked})
    return lock.settling_run(spice.limits_corner("tt"), {0.45: 6.35e9, 0.6: 6.4e9, 0.75: 6.45e9},
                             0.5e-9, "", 0.6, Path("unused"))


def test_an_early_stop_judged_locked_passes(monkeypatch):
    assert fake_settling(monkeypatch, 50, 1.0) == {"locked": 1.0, "cycles": 50}


def test_an_early_stop_judged_unlocked_fails(monkeypatch):
    with pytest.raises(ERRORS, match="not judged locked"):
        fake_settling(monkeypatch, 50, 0.0)


def test_the_longest_run_unlocked_is_a_reading(monkeypatch):
    assert fake_settling(monkeypatch, lock.SETTLE_CYCLES, 0.0)["locked"] == 0.0
