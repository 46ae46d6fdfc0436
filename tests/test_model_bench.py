"""Model bench readers"""
import importlib.util
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_decks as md  # noqa: E402
import spice  # noqa: E402

# load the bench script under its own name: `model` is the loop model's package
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

CASES = ROOT / "tests" / "cases"
TT_GRID = md.grid(spice.limits_corner("tt"))
TT_EDGES = md.window(spice.limits_corner("tt"))


def sine_waves(t, f, lag_deg=90.0, amp=0.5):
    w = 2 * math.pi * f * t
    return {"time": t, "v(t0p)": 0.6 + amp * np.sin(w), "v(t0n)": 0.6 - amp * np.sin(w),
            "v(t4p)": 0.6 + amp * np.sin(w - math.radians(lag_deg)),
            "v(t4n)": 0.6 - amp * np.sin(w - math.radians(lag_deg))}


# edges and frequency

def test_frequency_of_a_known_sine():
    print("frequency of a 6.4 GHz sine")
    t = np.arange(0, 3e-9, 1e-12)
    edges = md.crossings(t, np.sin(2 * math.pi * 6.4e9 * t))
    assert md.frequency(edges, 0, 3e-9) == pytest.approx(6.4e9, rel=1e-4)


def test_rising_and_falling_edges_differ():
    t = np.arange(0, 1e-9, 1e-13)
    y = np.sin(2 * math.pi * 4e9 * t + 0.3)
    up, down = md.crossings(t, y), md.crossings(t, y, rising=False)
    assert up[0] == pytest.approx((2 * math.pi - 0.3) / (2 * math.pi * 4e9), abs=1e-14)
    assert down[0] == pytest.approx((math.pi - 0.3) / (2 * math.pi * 4e9), abs=1e-14)


def test_too_few_edges_fail():
    t = np.arange(0, 0.5e-9, 1e-12)
    with pytest.raises(spice.SimError):
        md.frequency(md.crossings(t, np.sin(2 * math.pi * 6.4e9 * t)), 0, 0.5e-9)


# band sweep

def test_sweep_reads_each_slot_and_the_direction():
    print("two band slots at 6.2 and 6.5 GHz, forward and backward")
    t0, slot = 1.0, 2.0
    t = np.arange(0, (t0 + 2 * slot) * 1e-9, 1e-12)
    first, second = sine_waves(t, 6.2e9, 90), sine_waves(t, 6.5e9, 270)
    split = t >= (t0 + slot) * 1e-9
    waves = {k: np.where(split, second[k], first[k]) for k in first}
    out = md.sweep_frequencies(waves, [4, 5], t0, slot)
    assert out[4][0] == pytest.approx(6.2e9, rel=2e-4)
    assert out[5][0] == pytest.approx(6.5e9, rel=2e-4)
    assert out[4][1] == pytest.approx(90, abs=1)
    assert out[5][1] == pytest.approx(270, abs=1)


def test_sweep_fails_while_the_swing_grows():
    print("a slot whose swing still grows from 0.3 to 0.6 V must fail")
    t0, slot = 1.0, 2.0
    t = np.arange(0, (t0 + slot) * 1e-9, 1e-12)
    growing = 0.3 + 0.3 * np.clip((t - 1.6e-9) / 1.4e-9, 0, 1)
    waves = sine_waves(t, 6.2e9, 90, amp=growing)
    with pytest.raises(spice.SimError, match="band 4"):
        md.sweep_frequencies(waves, [4], t0, slot)


def test_used_bands_in_both_orders():
    low, high = md.window(spice.limits_corner("tt"))
    tuning = {3: {low: 6.10e9, high: 6.20e9}, 4: {low: 6.18e9, high: 6.30e9},
              5: {low: 6.50e9, high: 6.62e9}, 6: {low: 6.58e9, high: 6.70e9}}
    assert bench.used_bands(tuning, (low, high)) == [4, 5]
    assert bench.used_bands({6: tuning[6], 3: tuning[3]}, (low, high)) == []


# impulse sensitivity

def synthetic_ring(shifts, period=156e-12, cycles_between=5, quad=0.0):
    kicks, edges, offset, n = [], [], 0.0, 0
    t0 = 1e-9
    for j, shift in enumerate(list(shifts) + [None]):
        for _ in range(cycles_between):
            edges.append(t0 + n * period + quad * n * n + offset)
            n += 1
        if shift is None:
            break
        kicks.append(edges[-1] + (j + 0.5) / (len(shifts) + 1) * period)
        offset += shift
    return np.array(edges), kicks, period


def test_isf_recovers_known_shifts_with_sign():
    print("ISF fit of known shifts, positive and negative")
    shifts = 1e-12 * np.sin(np.linspace(0, 2 * math.pi, 12, endpoint=False))
    edges, kicks, period = synthetic_ring(shifts, quad=1e-19)
    phases, got, resid = md.fit_isf(edges, kicks, period)
    assert np.allclose(got, shifts, atol=1e-16)
    assert resid < 1e-16
    assert phases[0] == pytest.approx(0.5 / 13, abs=1e-6)
    assert np.all(np.diff(phases) > 0)


def test_isf_fails_on_a_missing_crossing():
    edges, kicks, period = synthetic_ring(np.full(6, 0.2e-12))
    with pytest.raises(spice.SimError):
        md.fit_isf(np.delete(edges, 9), kicks, period)


def test_phase_noise_of_white_noise_matches_the_formula():
    print("white noise through a flat ISF: L = nodes f0^2 h^2 S / (2 f^2)")
    f0, h, s_w, nodes = 6.4e9, 2e3, 1e-22, 16
    phases = np.linspace(0, 1, 20, endpoint=False)
    pn = md.ring_phase_noise(phases, np.full(20, h), f0, np.full(20, s_w), {}, nodes, 0.0, [1e6])
    expected = 10 * math.log10(nodes * f0 ** 2 * h ** 2 * s_w / (2 * 1e12))
    assert pn[0][1] == pytest.approx(expected, abs=1e-9)


def test_flicker_follows_the_isf_average_only():
    f0, phases = 6.4e9, np.linspace(0, 1, 20, endpoint=False)
    odd = 2e3 * np.sin(2 * math.pi * phases)
    pn = md.ring_phase_noise(phases, odd, f0, np.zeros(20), {"m1": np.full(20, 1e-15)}, 1, 1e-30, [1e4])
    flat = md.ring_phase_noise(phases, np.full(20, 2e3), f0, np.zeros(20), {"m1": np.full(20, 1e-15)},
                               1, 1e-30, [1e4])
    assert flat[0][1] - pn[0][1] > 60


# feed, filter

def test_feed_pole_of_a_high_pass():
    print("45 degree point of a 3 MHz high-pass")
    f = np.logspace(3, 9, 121)
    s = 2j * math.pi * f
    wp = 2 * math.pi * 3e6
    h = 0.2 * (s / wp) / (1 + s / wp)
    assert md.feed_pole(f, h.real, h.imag) == pytest.approx(3e6, rel=0.01)


def test_feed_pole_below_a_slower_corner():
    print("45 degree point of a 1 MHz high-pass behind a 2 kHz one (the bias loop on vvar)")
    f = np.logspace(3, 9, 121)
    s = 2j * math.pi * f
    wp, wb = 2 * math.pi * 1e6, 2 * math.pi * 2e3
    h = 0.15 * (s / wp) / (1 + s / wp) * (s / wb) / (1 + s / wb)
    assert md.feed_pole(f, h.real, h.imag) == pytest.approx(1e6, rel=0.02)


def test_feed_pole_of_the_wrong_sign_fails():
    f = np.logspace(3, 9, 121)
    s = 2j * math.pi * f
    wp = 2 * math.pi * 3e6
    h = -0.2 * (s / wp) / (1 + s / wp)
    with pytest.raises(spice.SimError):
        md.feed_pole(f, h.real, h.imag)


def test_feed_pole_fails_without_a_corner():
    f = np.logspace(3, 9, 61)
    with pytest.raises(spice.SimError):
        md.feed_pole(f, np.ones_like(f), np.zeros_like(f))


def varactor_feed_current(f, c_direct=0.3e-12, c_var=0.8e-12, c_couple=4.3e-12, r=15e3 / 16):
    """Imaginary part of the current a 1 V source on vctrl drives into sixteen varactors whose
    gates hang on their feeds and couplings, with C_DIRECT straight to ground."""
    s = 2j * math.pi * f
    gate = 1 / (s * c_couple + 1 / r)
    y = s * c_direct + 1 / (1 / (s * c_var) + gate)
    return -y.imag


def test_vctrl_capacitance_below_and_above_the_feed():
    print("capacitance on vctrl: the whole varactor below the feed's corner, in series with the coupling above")
    f = np.logspace(3, 9, 121)
    yi = varactor_feed_current(f)
    assert md.vctrl_capacitance(f, yi, 1e4) == pytest.approx(1.1e-12, rel=0.01)
    assert md.vctrl_capacitance(f, yi, 1e9) == pytest.approx(0.3e-12 + 0.8 * 4.3 / 5.1 * 1e-12, rel=0.01)


def test_vctrl_capacitance_of_an_inductive_load_fails():
    f = np.logspace(3, 9, 61)
    with pytest.raises(spice.SimError, match="capacitive"):
        md.vctrl_capacitance(f, -varactor_feed_current(f), 5e6)


def test_vctrl_capacitance_outside_the_run_fails():
    f = np.logspace(3, 9, 61)
    with pytest.raises(spice.SimError, match="outside"):
        md.vctrl_capacitance(f, varactor_feed_current(f), 2e9)


def test_loop_filter_fit():
    r, c1, c2 = 12e3, 26.5e-12, 80e-15
    f = np.array([1e3, 1e4, 1e5, 1e6, 1e7])
    s = 2j * math.pi * f
    z = 1 / (s * c2 + 1 / (r + 1 / (s * c1)))
    got = md.lpf_fit(f, z)
    assert got[0] == pytest.approx(r, rel=0.01)
    assert got[1] == pytest.approx(c1, rel=0.01)
    assert got[2] == pytest.approx(c2, rel=0.05)


# pump and PFD

def pump_waves(i_up, i_dn, overlap, vdd=1.2, edge_charge=0.0, delay=0.45e-9, step=5e-12):
    """The pump's output current for the run's edges, each pulse DELAY after its clock edge,
    with EDGE_CHARGE (C) drawn in the 40 ps after every up pulse starts."""
    tm = md.pump_timing()
    t = np.arange(0, tm["stop"] + 1e-9, step)
    up = np.zeros_like(t)
    dn = np.zeros_like(t)
    kick = np.zeros_like(t)
    for r, d in zip(tm["ref"], tm["div"]):
        late = max(r, d) + delay
        up[(t >= r + delay) & (t < late + overlap)] = vdd
        dn[(t >= d + delay) & (t < late + overlap)] = vdd
        kick[(t >= r + delay) & (t < r + delay + 40e-12)] = edge_charge / 40e-12
    current = i_up * (up > 0) - i_dn * (dn > 0) - kick
    return {"time": t, "i(vc)": current, "v(up)": up, "v(dn)": dn}


@pytest.mark.parametrize("i_up,i_dn", [(370e-6, 350e-6), (350e-6, 370e-6)])
def test_pump_currents_and_overlap(i_up, i_dn):
    print(f"pump: up {i_up * 1e6:.0f} uA, down {i_dn * 1e6:.0f} uA, overlap 480 ps")
    got = md.pump_figures(pump_waves(i_up, i_dn, 480e-12), 1.2)
    assert got["i_up"] == pytest.approx(i_up, rel=0.01)
    assert got["i_dn"] == pytest.approx(i_dn, rel=0.01)
    assert got["i_gain"] == pytest.approx(0.5 * (i_up + i_dn), rel=0.01)
    assert got["overlap_s"] == pytest.approx(480e-12, abs=10e-12)
    assert got["q_lock"] == pytest.approx((i_up - i_dn) * 480e-12, rel=0.05)


def test_pump_edge_charge_stays_out_of_the_currents():
    print("pump: 360 uA both ways, 20 fC drawn at the start of every up pulse")
    got = md.pump_figures(pump_waves(360e-6, 360e-6, 450e-12, edge_charge=20e-15, step=1e-12), 1.2)
    assert got["i_up"] == pytest.approx(360e-6, rel=0.01)
    assert got["i_dn"] == pytest.approx(360e-6, rel=0.01)
    assert got["i_gain"] == pytest.approx(360e-6, rel=0.01)
    assert got["q_lock"] == pytest.approx(-20e-15, rel=0.05)


def test_pump_late_pulses_are_not_read_as_current():
    print("pump: pulses 0.9 ns after the clock edge, as at ss, must read the same currents")
    got = md.pump_figures(pump_waves(320e-6, 330e-6, 640e-12, delay=0.9e-9), 1.14)
    assert got["i_up"] == pytest.approx(320e-6, rel=0.01)
    assert got["i_dn"] == pytest.approx(330e-6, rel=0.01)


def test_pump_run_cut_after_the_last_reset_reads_the_same():
    print("pump: pulses 0.9 ns late, the waveform cut where the run ends")
    waves = pump_waves(320e-6, 330e-6, 640e-12, delay=0.9e-9)
    cut = {k: v[waves["time"] <= md.pump_timing()["end"]] for k, v in waves.items()}
    assert md.pump_figures(cut, 1.14) == md.pump_figures(waves, 1.14)


def test_pump_run_ending_before_the_last_reset_fails():
    waves = pump_waves(360e-6, 360e-6, 480e-12)
    short = {k: v[waves["time"] <= md.pump_timing()["ref"][-1]] for k, v in waves.items()}
    with pytest.raises(spice.SimError, match="cover"):
        md.pump_figures(short, 1.2)


def test_pump_fails_without_a_locked_pulse():
    waves = pump_waves(360e-6, 360e-6, 480e-12)
    waves["v(up)"] = np.zeros_like(waves["time"])
    with pytest.raises(spice.SimError):
        md.pump_figures(waves, 1.2)


# divider

def test_chain_delay_follows_each_stage_back():
    print("divider delay through three stages of known delay")
    t_in = np.arange(0, 100) * 156e-12
    stage1 = t_in[::2] + 40e-12
    stage2 = stage1[::2] + 60e-12
    out = stage2[5] + 80e-12
    assert md.chain_delay(out, [stage2, stage1, t_in]) == pytest.approx(180e-12, abs=1e-15)


def test_chain_delay_fails_without_an_earlier_edge():
    with pytest.raises(spice.SimError):
        md.chain_delay(1e-9, [np.array([2e-9])])


# files

def test_truncated_waveform_file_fails():
    with pytest.raises(spice.SimError):
        md.read_waves(CASES / "model_truncated.dat")


def test_waveform_names_are_lower_case_and_blank_lines_skipped():
    print("wrdata file with upper-case names and blank lines")
    w = md.read_waves(CASES / "model_wave_blank_lines.dat")
    assert list(w) == ["time", "v(t0p)", "i(vctl)"]
    assert w["time"] == pytest.approx([0.0, 2.8e-12, 5.6e-12])
    assert w["i(vctl)"] == pytest.approx([1e-6, -2e-6, 3e-6])


def test_waveform_with_a_time_going_back_fails(tmp_path):
    path = tmp_path / "back.dat"
    path.write_text(" time v(a)\n 0 0.1\n 2e-12 0.2\n 1e-12 0.3\n")
    with pytest.raises(spice.SimError, match="does not rise"):
        md.read_waves(path)


def test_garbled_raw_file_fails():
    with pytest.raises(spice.SimError):
        md.read_raw(CASES / "model_garbled_raw.txt")


def test_known_raw_file_reads():
    raw = md.read_raw(CASES / "model_noise_raw.txt")
    assert raw["frequency"][1] == pytest.approx(1e4)
    assert raw["onoise_m1"][0] == pytest.approx(2e-11)
    devices = md.device_noise(raw)
    assert set(devices) == {"m1", "r2"}
    total, flicker = devices["m1"]
    assert total[0] == pytest.approx(4e-22)
    assert flicker[0] == pytest.approx(1e-22)


def test_spice_values_and_parameters():
    params = {"line_r": "1.35", "r_cond": "{0.6301*line_r}", "l_cond": "156.7p"}
    assert md.spice_value("{r_cond}", params) == pytest.approx(0.8506, rel=1e-4)
    assert md.spice_value("{l_cond}", params) == pytest.approx(156.7e-12)
    assert md.spice_value("2meg", params) == pytest.approx(2e6)
    with pytest.raises(spice.SimError):
        md.spice_value("{nokit*2}", params)


def test_bias_block_check():
    deck = "xbias vbn vmid vvar a b vdd 0 bias\nxring t0p vvar 0 rtwo_ring\n"
    assert md.with_bias_block(deck) == deck
    with pytest.raises(spice.SimError):
        md.with_bias_block(deck + "bstub vvar 0 v=1\n")


# bands the fit sweeps

def ladder_of_bands(first_ghz=5.93, step_mhz=58.0):
    return {b: first_ghz * 1e9 + b * step_mhz * 1e6 for b in range(16)}


@pytest.mark.parametrize("reverse", [False, True])
def test_search_picks_the_bands_around_the_reference_range(reverse):
    print("bands 58 MHz apart from 5.93 GHz: the search over 195-205 MHz picks those near 6.24-6.56 GHz")
    at_vmid = ladder_of_bands()
    if reverse:
        at_vmid = dict(reversed(list(at_vmid.items())))
    picked = bench.searched(at_vmid)
    assert picked == sorted(picked)
    assert min(picked) in (5, 6) and max(picked) in (10, 11)
    assert all(6.15e9 < at_vmid[b] < 6.62e9 for b in picked)


def test_search_over_a_garbled_band_fails():
    at_vmid = ladder_of_bands()
    at_vmid.pop(3)
    with pytest.raises(ValueError, match="band codes"):
        bench.searched(at_vmid)


def test_a_window_trip_reaches_the_next_band():
    print("bands that gain 300 MHz/V below vmid but 20 MHz/V above it: targets above a band's top trip into the next")
    at_vmid = ladder_of_bands(step_mhz=62.0)
    tuning = {b: {v: f + (300e6 if v < md.STEP_FROM else 20e6) * (v - md.STEP_FROM) for v in TT_GRID}
              for b, f in at_vmid.items()}
    picked, reached = set(bench.searched(at_vmid)), bench.reached(tuning, TT_EDGES)
    extra = reached - picked
    assert extra
    assert all(b - 1 in picked or b + 1 in picked for b in extra)


def test_no_band_reaching_the_target_fails():
    at_vmid = ladder_of_bands(step_mhz=62.0)
    flat = {b: {v: f for v in TT_GRID} for b, f in at_vmid.items()}
    with pytest.raises(spice.SimError, match="no searched band"):
        bench.reached(flat, TT_EDGES)


def test_feed_noise_takes_one_sixteenth_of_the_own_resistor():
    print("gate noise of 3 units: 1 from the own feed resistor, 2 from the bias block")
    f = np.array([1e4, 1e6])
    raw = {"frequency": f, "onoise_spectrum": np.sqrt([3.0, 3.0]) * 1e-9,
           "onoise_r.xring.xc2.xra.r1": np.full(2, 1e-9),
           "onoise_n.xbias.xf1.nsg13_lv_pmos": np.full(2, 1e-9),
           "onoise_n.xbias.xfb.nsg13_lv_nmos": np.full(2, 1e-9)}
    vctrl, bias = bench.feed_noise(raw)
    assert [n for _, n in vctrl] == pytest.approx([2.0625e-18] * 2)
    assert [n for _, n in bias] == pytest.approx([2e-18] * 2)


def test_feed_noise_without_the_bias_block_fails():
    f = np.array([1e4, 1e6])
    raw = {"frequency": f, "onoise_spectrum": np.full(2, 1e-9), "onoise_r.xring.xc2.xra.r1": np.full(2, 1e-9)}
    with pytest.raises(spice.SimError, match="bias block"):
        bench.feed_noise(raw)


@pytest.mark.parametrize("tail", ["step", "ramp"])
def test_sweep_tail_follows_the_last_slot(tail):
    corner = spice.limits_corner("tt")
    bands = [3, 4, 6]
    t0, slot, end = md.sweep_timing(corner, len(bands))
    deck = md.sweep_deck(corner, bands, 0.6 if tail == "step" else 0.35, tail)
    source = next(line for line in deck.splitlines() if line.startswith("vctl "))
    knees = [float(x[:-1]) for x in re.findall(r"(\d+\.\d+n)", source)]
    print(f"{tail}: {source}")
    assert "i(vctl)" in deck
    assert min(knees) >= t0 + (len(bands) - 1) * slot + md.SLOT_SETTLE_NS
    assert min(knees) >= end - 1e-4


@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_fit_sweep_reads_no_later_and_keeps_its_step(name):
    corner = spice.limits_corner(name)
    bands = list(range(16))
    t0, slot, end = md.sweep_timing(corner, len(bands))
    t0_fit, slot_fit, end_fit = md.sweep_timing(corner, len(bands), fit=True)
    print(f"{name}: first read at {t0 + md.SLOT_SETTLE_NS:.2f} ns, fit {t0_fit + md.SLOT_SETTLE_NS:.2f} ns; "
          f"slot {slot:.3f} ns, fit {slot_fit:.3f} ns; 16 bands end at {end:.2f} ns, fit {end_fit:.2f} ns")
    assert t0_fit <= t0 and end_fit < end
    assert slot_fit == pytest.approx(md.SLOT_SETTLE_NS + md.FIT_SLOT_CYCLES / 5.8 + 0.15)
    deck = md.sweep_deck(corner, bands, 0.6, "step", fit=True)
    assert f"tran {md.T_STEP_PS}p " in deck
    assert md.sweep_deck(corner, bands, 0.45) != md.sweep_deck(corner, bands, 0.45, fit=True)


@pytest.mark.parametrize("f_hz", [5.8e9, 6.0e9, 6.9e9])
def test_fit_sweep_reads_every_slot(f_hz):
    corner = spice.limits_corner("ff")
    bands = [3, 4, 6, 8, 9]
    t0, slot, end = md.sweep_timing(corner, len(bands), fit=True)
    t = np.arange(0, end * 1e-9, 2.8e-12)
    freqs = md.sweep_frequencies(sine_waves(t, f_hz), bands, t0, slot, md.FIT_SLOT_CYCLES)
    print("fit slots read " + ", ".join(f"band {b} {f / 1e9:.4f} GHz" for b, (f, _) in freqs.items()))
    for f, _ in freqs.values():
        assert f == pytest.approx(f_hz, rel=1e-4)


def test_feed_deck_leaves_out_its_noise_runs_on_request():
    corner = spice.limits_corner("tt")
    full, bare = md.feed_deck(corner, 6, 0.6), md.feed_deck(corner, 6, 0.6, noise=False)
    assert full.count("\nnoise ") == 2 and "\nnoise " not in bare
    assert "wrdata feed_ac.dat" in bare and "RESULT done 1" in bare


def test_divider_deck_stops_after_its_outputs():
    corner = spice.limits_corner("tt")
    for outputs in (md.FIT_DIV_OUTPUTS, 3.6):
        deck = md.div_deck(corner, 6.4e9, 0.6, 0.4, outputs)
        stop = float(re.search(r"(?m)^tran \S+ (\S+)", deck).group(1))
        print(f"divider deck for {outputs} outputs stops at {stop * 1e9:.2f} ns")
        assert stop == pytest.approx(outputs * 32 / 6.4e9)


def test_pump_run_ends_in_the_long_early_cycle():
    tm = md.pump_timing()
    offsets = [d - r for r, d in zip(tm["ref"], tm["div"])]
    assert offsets[tm["up_long"]] == pytest.approx(md.PUMP_LONG_S)
    assert offsets[tm["dn_long"]] == pytest.approx(-md.PUMP_LONG_S)
    assert tm["dn_long"] == len(offsets) - 1
    assert tm["stop"] == pytest.approx(tm["ref"][-1] + tm["per"] - md.PUMP_BEFORE_S)
    assert tm["ref"][-1] < tm["end"] < tm["stop"]
    div = np.array(tm["div"])
    print(f"pump run: {len(div)} cycles, div's edges at least {np.diff(div).min() * 1e9:.2f} ns apart")
    assert np.all(np.diff(div) > tm["per"] / 2 + md.T_EDGE)


def test_sweep_with_an_unknown_tail_fails():
    with pytest.raises(spice.SimError, match="tail"):
        md.sweep_deck(spice.limits_corner("tt"), [3, 4], 0.6, "hold")


@pytest.mark.parametrize("v0,v1", [(0.85, 0.25), (0.25, 0.85)])
def test_ramp_capacitance_either_way(v0, v1):
    print(f"ramp {v0} to {v1} V in 3 ns into 0.6 pF + 0.2 pF/V (vctrl - 0.25 V)")
    t0, t_ramp = 1.0, 3.0
    t = np.arange(0, (t0 + t_ramp) * 1e-9, 1e-12)
    w = sine_waves(t, 6.4e9)
    slope = (v1 - v0) / (t_ramp * 1e-9)
    v = np.where(t < t0 * 1e-9, v0, v0 + slope * (t - t0 * 1e-9))
    w["i(vctl)"] = np.where(t < t0 * 1e-9, 0.0, -(0.6e-12 + 0.2e-12 * (v - 0.25)) * slope)
    points = bench.ramp_capacitance(w, t0, t_ramp, v0, v1)
    assert [p[0] for p in points] == sorted(p[0] for p in points)
    for vc, c in points:
        assert c == pytest.approx(0.6e-12 + 0.2e-12 * (vc - 0.25), rel=0.01)


def test_ramp_too_short_for_four_points_fails():
    t = np.arange(0, 2e-9, 1e-12)
    w = sine_waves(t, 6.4e9)
    w["i(vctl)"] = np.full_like(t, -1e-4)
    with pytest.raises(spice.SimError, match="capacitance points"):
        bench.ramp_capacitance(w, 1.0, 1.0, 0.85, 0.65)


def test_model_grid_and_pump_points_follow_the_window():
    print("the model's sweeps and pump runs take each corner's vref_lo and vref_hi")
    for name, edges in (("ss", (0.332, 0.808)), ("tt", (0.35, 0.85)), ("ff", (0.3675, 0.8925))):
        corner = spice.limits_corner(name)
        grid, pumps = md.grid(corner), md.pump_vctrls(corner)
        print(f"{name}: sweeps {grid}, pump {pumps}")
        assert (grid[0], grid[-1]) == pytest.approx(edges, abs=1e-3) == (pumps[0], pumps[-1])
        assert len(grid) == len(TT_GRID) and md.STEP_FROM in grid and md.STEP_TO in grid
