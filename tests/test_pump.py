"""The pump bench's measurements on synthetic waveforms of known answer."""
import numpy as np
import pytest

from benches import pump

VDD, TREF = 1.2, 5e-9
CASES = __import__("pathlib").Path(__file__).resolve().parent / "cases"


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
    cols = [t, ref, div, up, dn, vctrl, dump, np.full_like(t, -5e-4), i_up, i_dn]
    np.savetxt(path, np.column_stack(cols), header="time ref div up dn vctrl dump ivdd i_up i_dn", comments="")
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
             for v in pump.LOCK_VCTRL for s in (-1, 1)}
    kvco = pump.kvco_at(freqs)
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


def step_file(path, before_ps, after_ps, share, sign=1.0, base_amps=2e-6):
    """A stepped run: the divided clock BEFORE_PS late, then AFTER_PS late from half a period before
    the fifth-last reference edge; the pump hands on SHARE of ICP for each error, a steady
    BASE_AMPS beside it."""
    print(f"writing a stepped run: {before_ps} ps then {after_ps} ps, share {share}, sign {sign}")
    cycles = 12
    t = np.arange(0, (cycles + 0.5) * TREF, 1e-12)
    t_step = 1e-9 + (cycles - 4.5) * TREF
    ref = pulse_train(t, 1e-9, TREF / 2)
    late = np.where(t < t_step, before_ps, after_ps) * 1e-12
    div = pulse_train(t - late, 1e-9, TREF / 2)
    # count the phase in whole picoseconds, so every pulse spans the same number of samples
    phase = np.mod(np.rint((t - 1e-9) * 1e12).astype(int) + 2500, 5000) - 2500
    late_ps = np.rint(late * 1e12)
    pulse = np.where(late_ps >= 0, (phase >= 0) & (phase < late_ps), (phase >= late_ps) & (phase < 0))
    cur = sign * np.sign(late) * share * ICP * pulse + base_amps
    np.savetxt(path, np.column_stack([t, ref, div, cur]), header="time ref div i", comments="")
    return path, t_step


@pytest.mark.parametrize("before_ps, after_ps", [(2.0, 22.0), (-2.0, -22.0)])
def test_step_gain_is_the_share_in_either_direction(tmp_path, before_ps, after_ps):
    for share in (1.0, 0.5):
        path, t_step = step_file(tmp_path / "step.dat", before_ps, after_ps, share)
        gain = pump.step_gain(path, VDD, 1 / TREF, ICP, t_step)
        print(f"share {share}: gain {gain['gain']:.3f}, step {gain['step_ps']:+.2f} ps, "
              f"baseline {gain['q_base_fc']:.2f} fC")
        assert gain["gain"] == pytest.approx(share, abs=0.03)
        assert gain["step_ps"] == pytest.approx(after_ps - before_ps, abs=0.1)


def test_step_gain_keeps_its_sign(tmp_path):
    path, t_step = step_file(tmp_path / "step.dat", 0.0, 20.0, 1.0, sign=-1.0)
    gain = pump.step_gain(path, VDD, 1 / TREF, ICP, t_step)
    print(f"a pump that answers the wrong way reads {gain['gain']:.3f}")
    assert gain["gain"] == pytest.approx(-1.0, abs=0.03)


def test_step_gain_needs_a_step(tmp_path):
    path, t_step = step_file(tmp_path / "step.dat", 2.0, 2.5, 1.0)
    with pytest.raises(pump.spice.SimError, match="too little"):
        pump.step_gain(path, VDD, 1 / TREF, ICP, t_step)


def test_step_gain_fails_on_a_bad_file(tmp_path):
    for bad in (CASES / "pump_truncated.dat", CASES / "pump_step_garbled.dat", tmp_path / "none.dat"):
        with pytest.raises(pump.spice.SimError):
            pump.step_gain(bad, VDD, 1 / TREF, ICP, 40e-9)
        print(f"{bad.name} fails")


def test_step_gain_fails_when_the_step_is_outside_the_run(tmp_path):
    path, _ = step_file(tmp_path / "step.dat", 0.0, 20.0, 1.0)
    with pytest.raises(pump.spice.SimError, match="does not cover"):
        pump.step_gain(path, VDD, 1 / TREF, ICP, 10e-9)


def test_step_deck_senses_the_pump_port_and_steps_the_phase():
    deck = pump.step_deck(pump.spice.corner_from_env(), 330e6, 0.65e-12)
    print("the stepped deck carries vsense, istep and step.dat")
    assert "xcp up upb dn dnb hold vcp vmid vbn vdd 0 cp_split\nvsense vcp vctrl 0\n" in deck
    assert "\nistep ph 0 pulse(0 " in deck and "wrdata step.dat v(ref) v(div) i(vsense)" in deck
    assert f"{pump.step_time():.6g}" in deck


def trim_run(name):
    return pump.spice.figures((CASES / name).read_text(), CASES / name)


def test_trim_margin_where_every_loop_crosses():
    loops = pump.trim_loops(trim_run("pump_trim_crossing.log"), pump.LOCK_VCTRL)
    print("trim run at tt: " + ", ".join(f"{v} V {loop['pm']} deg" for v, loop in loops.items()))
    assert loops[0.60]["fc"] == pytest.approx(6.7621e6)
    assert pump.trim_figure(loops) == ("trim_pm_min_deg", pytest.approx(70.7606))


def test_trim_gain_where_a_loop_never_crosses():
    loops = pump.trim_loops(trim_run("pump_trim_no_crossing.log"), pump.LOCK_VCTRL)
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
        pump.trim_loops(trim_run("pump_trim_missing.log"), pump.LOCK_VCTRL)
    figures = trim_run("pump_trim_crossing.log")
    del figures["ac_cross_1"]
    with pytest.raises(pump.spice.SimError, match="no figure ac_cross_1"):
        pump.trim_loops(figures, pump.LOCK_VCTRL)
    for flag in (0.5, float("nan")):
        with pytest.raises(pump.spice.SimError, match="garbled"):
            pump.trim_loops(dict(trim_run("pump_trim_crossing.log"), ac_cross_0=flag), pump.LOCK_VCTRL)
    with pytest.raises(pump.spice.SimError):
        pump.trim_figure({})
    print("a lost crossing, a lost flag, a garbled flag and no loops each fail")


def test_trim_deck_measures_the_crossing_only_above_unity():
    deck = pump.trim_deck(pump.spice.limits_corner("tt"))
    print("the trim deck guards its crossing measure and reports each flag")
    assert deck.count("if gmax > 0\nmeas ac fc when mag=0 fall=1\n") == len(pump.LOCK_VCTRL)
    assert all(f'echo "RESULT ac_cross_{k} $ac_cross_{k}"' in deck for k in range(len(pump.LOCK_VCTRL)))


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
