"""The pump bench's measurements on synthetic waveforms of known answer."""
import re

import numpy as np
import pytest

from benches import pump

VDD, TREF = 1.2, 5e-9
CASES = __import__("pathlib").Path(__file__).resolve().parent / "cases"
TT_LOCK = pump.lock_vctrls(pump.spice.limits_corner("tt"))
TT_TRIM = pump.trim_vctrls(pump.spice.limits_corner("tt"))


def pulse_train(t, t_rise, width, edge=20e-12):
    """Pulses rising at T_RISE + k TREF, WIDTH long, linear edges of EDGE."""
    phase = np.mod(t - t_rise + edge / 2, TREF)
    return VDD * (np.clip(phase / edge, 0, 1) - np.clip((phase - width) / edge, 0, 1))


ICP = 360e-6


def locked_file(path, skew_ps, up_width, dn_width, tone_v, drift_ps_per_cycle=0.0):
    print(f"writing a locked run: div {skew_ps} ps late, moving {drift_ps_per_cycle} ps a cycle, "
          f"ripple {tone_v * 1e3} mV")
    t = np.arange(0, (pump.WINDOW + 4) * TREF, 2e-12)
    ref = pulse_train(t, 1e-9, TREF / 2)
    late = (skew_ps + drift_ps_per_cycle * (t - 1e-9) / TREF) * 1e-12
    div = pulse_train(t - late, 1e-9, TREF / 2)
    up = pulse_train(t, 1.05e-9, up_width)
    dn = pulse_train(t, 1.05e-9 + skew_ps * 1e-12, dn_width)
    vctrl = 0.6 + tone_v * np.sin(2 * np.pi * t / TREF) + 1e-3 * t / t[-1]
    dump = vctrl + 2e-3
    # each leg's current as the bench's 0 V sources read it: UP flows into vctrl, DN out of it
    i_up = -ICP * up / VDD
    i_dn = ICP * dn / VDD
    cols = [t, ref, div, up, dn, vctrl, dump, np.full_like(t, -5e-4), i_up, i_dn, -(i_up + i_dn)]
    np.savetxt(path, np.column_stack(cols), header="time ref div up dn vctrl dump ivdd i_up i_dn i_port",
               comments="")
    return path


@pytest.mark.parametrize("skew_ps", [6.0, -6.0])
def test_static_phase_error_has_its_sign(tmp_path, skew_ps):
    fig = pump.locked_figures(locked_file(tmp_path / "lock.dat", skew_ps, 0.5e-9, 0.5e-9, 1e-3), VDD, 1 / TREF)
    print(f"skew {skew_ps} ps reads {fig['spe_ps']:.3f} ps")
    assert fig["spe_ps"] == pytest.approx(skew_ps, abs=0.05)


def test_overlap_ripple_and_dump_offset(tmp_path):
    fig = pump.locked_figures(locked_file(tmp_path / "lock.dat", 0.0, 0.5e-9, 0.3e-9, 2e-3), VDD, 1 / TREF)
    print(f"overlap {fig['overlap_ns']:.4f} ns, tone {fig['ripple_v'] * 1e3:.4f} mV, dump {fig['dump_offset_mv']:.3f} mV")
    assert fig["overlap_ns"] == pytest.approx(0.3, abs=0.005)
    assert fig["ripple_v"] == pytest.approx(2e-3, rel=0.01)
    assert fig["dump_offset_mv"] == pytest.approx(2.0, abs=0.01)


def test_overlap_is_the_shorter_pulse_in_either_order():
    t = np.arange(0, 3 * TREF, 2e-12)
    for up_w, dn_w in [(0.6e-9, 0.4e-9), (0.4e-9, 0.6e-9)]:
        both = pump.overlaps(t, pulse_train(t, 1e-9, up_w), pulse_train(t, 1e-9, dn_w), VDD / 2)
        print(f"up {up_w * 1e9} ns, dn {dn_w * 1e9} ns: overlap {both.mean() * 1e9:.4f} ns")
        assert both.mean() == pytest.approx(0.4e-9, abs=5e-12)


def test_sideband_follows_narrowband_fm():
    # 1 mV at 200 MHz with 200 MHz/V: beta/2 = 5e-4, -66.0 dBc
    assert pump.sideband_dbc(200e6, 1e-3, 200e6) == pytest.approx(-66.02, abs=0.01)
    assert pump.sideband_dbc(200e6, 2e-3, 200e6) == pytest.approx(-60.0, abs=0.01)


def test_worst_is_the_largest_magnitude_in_either_order():
    assert pump.worst({0.35: -3.0, 0.85: 2.0}) == (0.35, -3.0)
    assert pump.worst({0.35: 2.0, 0.85: -3.0}) == (0.85, -3.0)
    with pytest.raises(pump.spice.SimError):
        pump.worst({})


def test_kvco_is_the_central_difference():
    freqs = {round(v + s * pump.KVCO_STEP_V, 3): 6.4e9 + 200e6 * (v + s * pump.KVCO_STEP_V) + (1e8 if v > 0.7 else 0)
             for v in TT_LOCK for s in (-1, 1)}
    kvco = pump.kvco_at(freqs, TT_LOCK)
    assert kvco[0.35] == pytest.approx(200e6, rel=1e-6)


def test_truncated_waveform_fails():
    with pytest.raises(pump.spice.SimError):
        pump.locked_figures(CASES / "pump_truncated.dat", VDD, 1 / TREF)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(pump.spice.SimError):
        pump.locked_figures(tmp_path / "none.dat", VDD, 1 / TREF)


def test_zero_tone_fails():
    with pytest.raises(pump.spice.SimError):
        pump.sideband_dbc(200e6, 0.0, 200e6)


@pytest.mark.parametrize("rate", [0.3, -0.3])
def test_drift_is_read_with_its_sign(tmp_path, rate):
    fig = pump.locked_figures(locked_file(tmp_path / "lock.dat", 4.0, 0.5e-9, 0.5e-9, 1e-3, rate), VDD, 1 / TREF)
    expected = rate * pump.WINDOW / 2
    print(f"{rate} ps a cycle reads a drift of {fig['spe_drift_ps']:.3f} ps (expected {expected})")
    assert fig["spe_drift_ps"] == pytest.approx(expected, abs=0.1)


def test_a_drifting_case_fails_in_either_order():
    still = {"spe_ps": 4.0, "spe_drift_ps": 0.2}
    moving = {"spe_ps": 4.0, "spe_drift_ps": -3.0}
    for cases in ({0.35: still, 0.85: moving}, {0.35: moving, 0.85: still}):
        with pytest.raises(pump.spice.SimError, match="not settled"):
            pump.check_settled(cases)
    print("a drift of -3 ps fails with the settled case first or last")
    pump.check_settled({0.35: still, 0.6: still, 0.85: still})


def test_a_missing_drift_fails():
    with pytest.raises(pump.spice.SimError):
        pump.check_settled({0.6: {"spe_ps": 1.0, "spe_drift_ps": float("nan")}})


@pytest.mark.parametrize("up_width, dn_width", [(0.5e-9, 0.3e-9), (0.3e-9, 0.5e-9)])
def test_each_path_charge_in_either_order(tmp_path, up_width, dn_width):
    fig = pump.locked_figures(locked_file(tmp_path / "lock.dat", 0.0, up_width, dn_width, 1e-3), VDD, 1 / TREF)
    print(f"UP {up_width * 1e9} ns, DN {dn_width * 1e9} ns at {ICP * 1e6:.0f} uA: "
          f"UP {fig['q_up_fc']:.2f} fC, DN {fig['q_dn_fc']:.2f} fC a cycle")
    assert fig["q_up_fc"] == pytest.approx(ICP * up_width * 1e15, rel=0.02)
    assert fig["q_dn_fc"] == pytest.approx(ICP * dn_width * 1e15, rel=0.02)


def test_split_pump_has_both_legs():
    text = (pump.spice.IP / "cp.sp").read_text()
    split = pump.cp_split(text)
    print("the split pump carries vleg_up and vleg_dn")
    assert ".subckt cp_split " in split and "vleg_up vctrl leg_up 0" in split and "vleg_dn vctrl leg_dn 0" in split
    with pytest.raises(pump.spice.SimError):
        pump.cp_split(text.replace("xsd vctrl", "xsd vdump"))


def step_file(path, before_ps, step_ps, shares, sign=1.0, base_amps=2e-6, decay=0.85, cycles_after=16, base=8):
    """A run with a phase step half a period before the reference edge of cycle BASE: the divided clock
    BEFORE_PS late, then BEFORE_PS + STEP_PS decay**(n-1) late in cycle n after the step, rounded to
    whole picoseconds. The pump hands on SHARES[0] of ICP for each cycle's error in cycles 1-6 and
    SHARES[1] from then on, a steady BASE_AMPS beside it."""
    print(f"writing a stepped run: {before_ps} ps, step {step_ps} ps, shares {shares}, sign {sign}")
    n_cycles = base + cycles_after + 1
    late_ps = [before_ps] * base + [round(before_ps + step_ps * decay ** n) for n in range(cycles_after)] + [before_ps]
    t = np.arange(0, int((n_cycles + 0.5) * TREF * 1e12)) * 1e-12
    t_step = 1e-9 + (base - 0.5) * TREF
    ref = pulse_train(t, 1e-9, TREF / 2)

    # each cycle's own lateness, from a quarter period before its reference edge
    cycle = np.clip(np.floor((t - 1e-9 + TREF / 4) / TREF).astype(int), 0, n_cycles - 1)
    late = np.array(late_ps, dtype=float)[cycle] * 1e-12
    div = pulse_train(t - late, 1e-9, TREF / 2)

    # count the phase in whole picoseconds, so every pulse spans exactly its number of samples
    phase = np.mod(np.arange(len(t)) - 1000 + 2500, 5000) - 2500
    lp = np.array(late_ps)[cycle]
    pulse = np.where(lp >= 0, (phase >= 0) & (phase < lp), (phase >= lp) & (phase < 0))
    share = np.where(cycle < base + 6, shares[0], shares[1])
    cur = sign * np.sign(lp) * share * ICP * pulse + base_amps
    zero = np.zeros_like(t)
    both = pulse_train(t, 1.05e-9, 0.4e-9)
    cols = [t, ref, div, both, both, zero + 0.6, zero + 0.6, zero, zero, zero, cur]
    np.savetxt(path, np.column_stack(cols), header="time ref div up dn vctrl dump ivdd i_up i_dn i_port",
               comments="")
    return path, t_step


@pytest.mark.parametrize("before_ps, step_ps", [(2, 20), (-2, -20)])
def test_step_ratios_are_the_share_in_either_direction(tmp_path, before_ps, step_ps):
    for shares in ((1.0, 1.0), (0.5, 0.5)):
        path, t_step = step_file(tmp_path / "step.dat", before_ps, step_ps, shares)
        r = pump.step_ratios(path, VDD, 1 / TREF, ICP, t_step)
        print(f"shares {shares}: early {r['early']:.4f}, late {r['late']:.4f}, step {r['step_ps']:+.2f} ps")
        assert r["early"] == pytest.approx(shares[0], abs=0.01)
        assert r["late"] == pytest.approx(shares[1], abs=0.01)
        assert abs(r["diff_pct"]) < 1.0
        assert r["step_ps"] == pytest.approx(step_ps, abs=0.1)
        assert r["e_base_ps"] == pytest.approx(before_ps, abs=0.05)


@pytest.mark.parametrize("shares, diff", [((1.0, 0.5), -50.0), ((0.5, 1.0), 100.0)])
def test_step_ratios_tell_early_from_late(tmp_path, shares, diff):
    path, t_step = step_file(tmp_path / "step.dat", 0, 20, shares)
    r = pump.step_ratios(path, VDD, 1 / TREF, ICP, t_step)
    print(f"shares {shares}: early {r['early']:.4f}, late {r['late']:.4f}, difference {r['diff_pct']:+.1f} %")
    assert r["early"] == pytest.approx(shares[0], abs=0.01)
    assert r["late"] == pytest.approx(shares[1], abs=0.01)
    assert r["diff_pct"] == pytest.approx(diff, abs=2.0)


def test_step_ratios_keep_their_sign(tmp_path):
    path, t_step = step_file(tmp_path / "step.dat", 0, 20, (1.0, 1.0), sign=-1.0)
    r = pump.step_ratios(path, VDD, 1 / TREF, ICP, t_step)
    print(f"a pump that answers the wrong way reads {r['early']:.3f} and {r['late']:.3f}")
    assert r["early"] == pytest.approx(-1.0, abs=0.01) and r["late"] == pytest.approx(-1.0, abs=0.01)


def test_step_ratios_need_a_step(tmp_path):
    path, t_step = step_file(tmp_path / "step.dat", 2, 3, (1.0, 1.0))
    with pytest.raises(pump.spice.SimError, match="too little"):
        pump.step_ratios(path, VDD, 1 / TREF, ICP, t_step)


def test_step_ratios_leave_out_a_late_error_too_small_to_divide(tmp_path):
    path, t_step = step_file(tmp_path / "step.dat", 0, 20, (1.0, 1.0), decay=0.5)
    r = pump.step_ratios(path, VDD, 1 / TREF, ICP, t_step)
    print(f"late error {r['late_err_ps']:+.3f} ps: late ratio {r['late']}, early {r['early']:.3f}")
    assert r["late"] is None and r["diff_pct"] is None and r["early"] == pytest.approx(1.0, abs=0.01)


def test_step_ratios_legs_read_the_switch_legs(tmp_path):
    path, t_step = step_file(tmp_path / "step.dat", 0, 20, (1.0, 1.0))
    arr = np.loadtxt(path, skiprows=1)
    arr[:, 8], arr[:, 9] = -0.5 * arr[:, 10], 0.0
    np.savetxt(path, arr, header="time ref div up dn vctrl dump ivdd i_up i_dn i_port", comments="")
    r = pump.step_ratios(path, VDD, 1 / TREF, ICP, t_step, legs=True)
    print(f"legs carrying half the port's current read {r['early']:.3f}")
    assert r["early"] == pytest.approx(0.5, abs=0.01) and r["late"] == pytest.approx(0.5, abs=0.01)


def test_step_ratios_fail_on_a_bad_file(tmp_path):
    for bad in (CASES / "pump_truncated.dat", CASES / "pump_step_garbled.dat", tmp_path / "none.dat"):
        with pytest.raises(pump.spice.SimError):
            pump.step_ratios(bad, VDD, 1 / TREF, ICP, 40e-9)
        print(f"{bad.name} fails")


def test_step_ratios_fail_when_the_run_is_too_short_after_the_step(tmp_path):
    path, t_step = step_file(tmp_path / "step.dat", 0, 20, (1.0, 1.0), cycles_after=10)
    with pytest.raises(pump.spice.SimError, match="does not cover"):
        pump.step_ratios(path, VDD, 1 / TREF, ICP, t_step)


def test_locked_window_ends_at_the_step(tmp_path):
    path, t_step = step_file(tmp_path / "step.dat", 3, 20, (1.0, 1.0), base=pump.WINDOW + 3)
    fig = pump.locked_figures(path, VDD, 1 / TREF, t_step)
    print(f"the window before the step reads {fig['spe_ps']:.3f} ps")
    assert fig["spe_ps"] == pytest.approx(3.0, abs=0.05)


def test_step_deck_senses_the_pump_port_and_steps_the_phase():
    corner = pump.spice.corner_from_env()
    deck = pump.lock_deck(corner, 0.6, 330e6, 0.65e-12, step=True)
    plain = pump.lock_deck(corner, 0.6, 330e6, 0.65e-12)
    print("the stepped deck carries vsense, istep and i(vsense) in lock.dat, the plain one no step")
    assert "xcp up upb dn dnb hold vcp vmid vrep vbn vdd 0 cp_split\nvsense vcp vctrl 0\n" in deck
    assert "\nistep ph 0 pulse(0 " in deck and "i(v.xcp.vleg_dn) i(vsense)\n" in deck
    assert f"{pump.step_time():.6g}" in deck
    assert "istep" not in plain and "vsense vcp vctrl 0" in plain
    stop = lambda text: float(re.search(r"(?m)^tran \S+ (\S+) ", text).group(1))
    assert stop(deck) - stop(plain) == pytest.approx(pump.STEP_CYCLES / 200e6, rel=1e-4)
    t_max = lambda text: float(re.search(r"(?m)^tran \S+ \S+ 0 (\S+)$", text).group(1))
    print(f"time steps: stepped {t_max(deck):.3g} s, plain {t_max(plain):.3g} s")
    assert t_max(deck) == pytest.approx(pump.T_STEP_STEP) and t_max(plain) == pytest.approx(pump.T_STEP_MAX)


def test_step_run_covers_cycle_15_and_its_window():
    after = pump.STEP_CYCLES - 0.5
    print(f"{after} periods after the step's reference edge, {pump.STEP_LOCK_CYCLES} locked before it")
    assert after >= pump.LATE[1] + 0.5 - 1e-9
    assert pump.STEP_LOCK_CYCLES >= pump.WINDOW + 2 and pump.run_cycles(pump.STEP_VCTRL) == pump.STEP_LOCK_CYCLES
    assert all(pump.run_cycles(v) == pump.CYCLES for v in TT_LOCK if v != pump.STEP_VCTRL)
    assert all(pump.run_cycles(v, None) == pump.CYCLES for v in TT_LOCK)


def test_step_run_at_tt_unless_asked(monkeypatch):
    monkeypatch.delenv("PUMP_STEP", raising=False)
    steps = {name: pump.stepped_vctrl(pump.spice.limits_corner(name)) for name in ("tt", "ss", "ff", "ff_hot")}
    print(f"stepped lock voltage by corner: {steps}")
    assert steps == {"tt": pump.STEP_VCTRL, "ss": None, "ff": None, "ff_hot": None}
    monkeypatch.setenv("PUMP_STEP", "1")
    assert pump.stepped_vctrl(pump.spice.limits_corner("ss")) == pump.STEP_VCTRL


def test_mismatch_deck_is_dc_alone():
    corner = pump.spice.limits_corner("tt")
    corner.seed = "3"
    deck = pump.trim_deck(corner, ac=False)
    print("the mismatch deck draws its sample and runs no AC sweep")
    assert "mos_tt_mismatch" in deck and ".option seed=3" in deck
    assert "\nac dec" not in deck and "ac_cross" not in deck and "buf_cross" not in deck
    assert all(not n.startswith(("ac_", "buf_")) for n in pump.trim_need(ac=False))
    assert set(pump.trim_need(ac=False)) < set(pump.trim_need())


def test_dc_figures_read_offset_and_mismatch():
    trim = {}
    for k, v in enumerate(TT_TRIM):
        trim.update({f"dc_iup_{k}": 360.0, f"dc_inet_{k}": 3.6 * (k - 2), f"dc_dump_mv_{k}": 0.1 * k, f"dc_vtr_{k}": 0.6})
    figs = pump.dc_figures(trim, TT_TRIM)
    for k, v in enumerate(TT_TRIM):
        iup, idn = 360.0, 360.0 - 3.6 * (k - 2)
        print(f"{v:.2f} V: {figs[v][0]:+.3f} mV, {figs[v][1]:+.4f} %")
        assert figs[v][0] == pytest.approx(0.1 * k)
        assert figs[v][1] == pytest.approx(100 * (iup - idn) / (0.5 * (iup + idn)))


def test_buffer_loop_is_broken_at_its_dump_input():
    text = (pump.spice.IP / "cp.sp").read_text()
    brk = pump.cp_variant(text)
    print("the broken pump senses fbrk on xf1 and injects through vfinj")
    assert re.search(r"(?m)^xf1 \S+ fbrk ", brk) and "vfinj finj 0 dc 0 ac 0" in brk
    with pytest.raises(pump.spice.SimError, match="xf1"):
        pump.cp_variant(re.sub(r"(?m)^xf1 (\S+) dump ", r"xf1 \1 dmp ", text))


def test_buffer_loops_read_with_their_own_prefix():
    figures = {"ac_cross_0": 1, "ac_gdc_0": 40.0, "ac_fc_0": 1.5e5, "ac_pm_0": 85.0,
               "buf_cross_0": 1, "buf_gdc_0": 55.0, "buf_fc_0": 1.2e8, "buf_pm_0": 62.0}
    trim = pump.trim_loops(figures, [0.6])
    buffer = pump.trim_loops(figures, [0.6], "buf")
    print(f"trim {trim[0.6]['fc']:.3g} Hz, buffer {buffer[0.6]['fc']:.3g} Hz")
    assert trim[0.6]["fc"] == pytest.approx(1.5e5) and buffer[0.6]["fc"] == pytest.approx(1.2e8)
    assert buffer[0.6]["pm"] == pytest.approx(62.0)
    del figures["buf_pm_0"]
    with pytest.raises(pump.spice.SimError, match="buf_pm_0"):
        pump.trim_loops(figures, [0.6], "buf")


def trim_run(name):
    return pump.spice.figures((CASES / name).read_text(), CASES / name)


def test_trim_margin_where_every_loop_crosses():
    loops = pump.trim_loops(trim_run("pump_trim_crossing.log"), TT_LOCK)
    print("trim run at tt: " + ", ".join(f"{v} V {loop['pm']} deg" for v, loop in loops.items()))
    assert loops[0.60]["fc"] == pytest.approx(6.7621e6)
    assert pump.trim_figure(loops) == ("trim_pm_min_deg", pytest.approx(70.7606))


def test_trim_gain_where_a_loop_never_crosses():
    loops = pump.trim_loops(trim_run("pump_trim_no_crossing.log"), TT_LOCK)
    print(f"trim run at ff_hot: 0.85 V has no crossing, {loops[0.85]['gain_low_db']} dB at 1 kHz")
    assert loops[0.85]["pm"] is None and loops[0.85]["fc"] is None
    assert loops[0.35]["pm"] == pytest.approx(99.2498)
    assert pump.trim_figure(loops) == ("trim_gain_low_db", pytest.approx(-10.653))


def test_trim_figure_picks_the_worst_in_either_order():
    crossing = {"fc": 1e6, "pm": 80.0, "gain_low_db": 30.0}
    for low, high in ((-12.0, -3.0), (-3.0, -12.0)):
        loops = {0.35: {"fc": None, "pm": None, "gain_low_db": low}, 0.6: crossing,
                 0.85: {"fc": None, "pm": None, "gain_low_db": high}}
        print(f"no crossing with {low} and {high} dB: {pump.trim_figure(loops)}")
        assert pump.trim_figure(loops) == ("trim_gain_low_db", -12.0)
    for first, last in ((60.0, 75.0), (75.0, 60.0)):
        loops = {0.35: dict(crossing, pm=first), 0.85: dict(crossing, pm=last)}
        assert pump.trim_figure(loops) == ("trim_pm_min_deg", 60.0)


def test_trim_run_missing_or_garbled_fails():
    with pytest.raises(pump.spice.SimError, match="not a number"):
        trim_run("pump_trim_garbled.log")
    with pytest.raises(pump.spice.SimError, match="has no ac_fc_2"):
        pump.trim_loops(trim_run("pump_trim_missing.log"), TT_LOCK)
    figures = trim_run("pump_trim_crossing.log")
    del figures["ac_cross_1"]
    with pytest.raises(pump.spice.SimError, match="no figure ac_cross_1"):
        pump.trim_loops(figures, TT_LOCK)
    for flag in (0.5, float("nan")):
        with pytest.raises(pump.spice.SimError, match="garbled"):
            pump.trim_loops(dict(trim_run("pump_trim_crossing.log"), ac_cross_0=flag), TT_LOCK)
    with pytest.raises(pump.spice.SimError):
        pump.trim_figure({})
    print("a lost crossing, a lost flag, a garbled flag and no loops each fail")


def test_trim_deck_measures_the_crossing_only_above_unity():
    deck = pump.trim_deck(pump.spice.limits_corner("tt"))
    print("the trim deck guards its crossing measure and reports each flag")
    assert deck.count("if gmax > 0\nmeas ac fc when mag=0 fall=1\n") == len(TT_LOCK)
    assert deck.count("if gmax > 0\nmeas ac bfc when mag=0 fall=1\n") == len(TT_LOCK)
    assert all(f'echo "RESULT ac_cross_{k} $ac_cross_{k}"' in deck for k in range(len(TT_LOCK)))


def test_unsettled_cases_in_either_order():
    still = {"spe_ps": -5.0, "spe_drift_ps": 0.03}
    moving = {"spe_ps": -123.3, "spe_drift_ps": 5.31}
    print("the moving case is picked first or last, and a missing drift counts as moving")
    assert pump.unsettled({0.35: still, 0.6: still, 0.85: moving}) == [0.85]
    assert pump.unsettled({0.35: moving, 0.6: still, 0.85: still}) == [0.35]
    assert pump.unsettled({0.6: {"spe_ps": 1.0, "spe_drift_ps": float("nan")}}) == [0.6]
    assert pump.unsettled({0.35: still, 0.85: still}) == []


def test_ring_settles_as_long_as_in_the_osc_bench_at_a_slow_crossing():
    corner = pump.spice.limits_corner("ss_bcs")
    t_stop = pump.osc.T_EN_NS + pump.osc.SETTLE_NS["ss"] + pump.RAMP[2]
    print(f"ss_bcs: the capacitance run settles {pump.osc.SETTLE_NS['ss']} ns and stops at {t_stop:.3f} ns")
    assert f" {t_stop:.3f}n 0 " in pump.ramp_deck(corner)


def test_lock_and_trim_voltages_follow_the_window():
    print("lock and trim points at vref_lo and vref_hi of each corner, as many at every corner")
    for name, edges in (("ss", (0.332, 0.808)), ("ff_hot", (0.332, 0.808)), ("tt", (0.35, 0.85)),
                        ("ff", (0.3675, 0.8925))):
        corner = pump.spice.limits_corner(name)
        lock, trims = pump.lock_vctrls(corner), pump.trim_vctrls(corner)
        print(f"{name}: locked at {lock}, trim DC at {trims}")
        assert (lock[0], lock[-1]) == pytest.approx(edges, abs=1e-3)
        assert (trims[0], trims[-1]) == pytest.approx(edges, abs=1e-3)
        assert len(lock) == len(TT_LOCK) and len(trims) == len(TT_TRIM) and pump.STEP_VCTRL in trims
    deck = pump.trim_deck(pump.spice.limits_corner("ff"))
    assert "alter vc dc=0.3675" in deck and "alter vc dc=0.8925" in deck and "alter vc dc=0.35\n" not in deck
