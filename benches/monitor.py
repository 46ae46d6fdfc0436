"""Monitor bench"""
from __future__ import annotations

import math
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

F_HZ = 6.4e9
PERIOD_S = 1 / F_HZ
IMPOSED_PS = 5.0
BITS = 7
CODE_ZERO = 64
# ladder pair at twice the average pair's gm
LADDER_WEIGHT = 2
# Twice the ladder's step over the average's gain, set between the bench's tt (0.291), ss (0.270)
# and ff (0.303) figures and the codes' span over 30 mismatch samples at tt (0.300).
PS_PER_CODE = 0.293
# Cap the time step at 13 ps, just under what the error control takes on the 30 ps edges. A cap of
# PERIOD/10 rejects about one step in five and costs more iterations, and a 9.8 ps cap gives the
# same codes and gain as this one.
POINTS = 12

# SAR timing
# Keep the logic's order of steps but shorten each to what it needs, because 56 clk_q cycles at
# the 6.4 GHz time step cost about 9 CPU-minutes a case. A close decision regenerates within 1 ns,
# and the latch holds it through the reset, so DECIDE follows the strobe's fall by 0.25 ns.
# MONITOR_CLOCK_S runs the logic's even clock.
CLOCK_S = float(os.environ.get("MONITOR_CLOCK_S", "0"))
STROBE_S = CLOCK_S or 1.0e-9
WAIT_S = 2 * CLOCK_S or 0.25e-9
# Give each trial the settle its code step needs, by the bit on trial. At ss the ladder settles
# from a step of 2**bit codes with about 0.75 ns, but every code change, one code or 32, also
# leaves a tail of a few tenths of a mV on rp - rn that decays over about 2 ns. Against 4.5 ns
# these settles move a decision by less than half a code at ss and over mismatch, so a code
# moves by one at most. The MSB's trial after the reload of code 64 keeps 4.5 ns for the
# average, whose sign the chop has just turned.
CODE_SETTLE_S = {6: 4.5e-9, 5: 4.5e-9, 4: 4.0e-9, 3: 4.0e-9, 2: 3.5e-9, 1: 3.5e-9, 0: 3.5e-9}
# Wait 5 ns for the AC-coupled average and replica levels (1.1 ns time constants at ss), which
# leaves at most 0.3 mV, under a code, for the MSB's first decision. At 3 ns the average was 2 mV
# short and turned a phase's first decision just below code 64.
SETTLE_S = 5e-9

# ring stand-in
# Ramp the swing up from the sources' mean, so the AC-coupled inputs start settled.
SWING_V = 0.5
RAMP_S = 1e-9
EDGE_PS = 30.0
SOURCE_OHM = 20
LOGIC_OHM = 2000
LOGIC_F = 10e-15

# stated port loads
C_DIST = "100f"
C_DIV_IN = "31f"
C_SMP = "10f"
C_XOR_PORT = "16f"

CASES = {"lag90": (0.0, IMPOSED_PS), "lag0": (IMPOSED_PS, 0.0)}
TRUTH_PS = {"lag90": IMPOSED_PS, "lag0": -IMPOSED_PS}
RAW = ["code0", "code1", "avg_v", "ref_last_v", "ripple_v", "idd_mon"]


def edge_sharpness(edge_ps: float) -> float:
    """k of tanh(k sin) whose 10-90 % edge lasts EDGE_PS."""
    low, high = 0.01, 50.0
    for _ in range(60):
        k = (low + high) / 2
        level = math.atanh(0.8 * math.tanh(k)) / k
        rise_s = 2 * math.asin(min(level, 1.0)) / (2 * math.pi * F_HZ)
        low, high = (k, high) if rise_s > edge_ps * 1e-12 else (low, k)
    return k


def ring_sources(delay0_ps: float, delay90_ps: float, edge: str) -> str:
    """Conductors of cells 0 and 4 as a forward wave leaves them, each through SOURCE_OHM."""
    k = 1e-3 if edge == "sine" else edge_sharpness(float(edge))
    lines = []
    taps = {"t0p": (delay0_ps, 0.0), "t0n": (delay0_ps, 0.5),
            "t4p": (delay90_ps, 0.25), "t4n": (delay90_ps, 0.75)}
    for node, (delay_ps, turn) in taps.items():
        start = turn * PERIOD_S + delay_ps * 1e-12
        phase = f"2*pi*{F_HZ:.6e}*(time-{start:.6e})"
        swing = f"{SWING_V}*min(1,time/{RAMP_S:.3e})"
        lines.append(f"b{node} s{node} 0 V={{vdd/2}}+{swing}*tanh({k:.5g}*sin({phase}))/tanh({k:.5g})")
        lines.append(f"rs{node} s{node} {node} {SOURCE_OHM}")
    return "\n".join(lines) + "\n"


def tap_loads() -> str:
    """Distribution load and stated ports on each buffer output, as pll_core carries them."""
    out = []
    for tap in ("0", "90", "180", "270"):
        for side in "pn":
            node = f"ck{tap}{side}"
            out.append(f"cd{tap}{side} {node} 0 {C_DIST}")
            out.append(f"cdv{tap}{side} {node} 0 {C_DIV_IN}")
            out.append(f"csm{tap}{side} {node} 0 {C_SMP}")
            if tap in ("180", "270"):
                out.append(f"cxr{tap}{side} {node} 0 {C_XOR_PORT}")
    return "\n".join(out) + "\n"


def code_settle(trial: int) -> float:
    """The time from the DECIDE edge that sets trial TRIAL's code to its strobe."""
    return CLOCK_S or CODE_SETTLE_S[BITS - 1 - trial % BITS]


def strobe_time(trial: int) -> float:
    """Rise of the strobe of trial TRIAL (0 to 13), its code's settle after the code was set."""
    if trial == 0:
        return SETTLE_S
    return decide_time(trial - 1) + code_settle(trial)


def decide_time(trial: int) -> float:
    """The DECIDE edge that ends trial TRIAL and sets the next code."""
    return strobe_time(trial) + STROBE_S + WAIT_S


def pulses(starts: list[float], width: float, edge: float, vdd: float) -> str:
    """PWL points of pulses to VDD whose rising edges start at STARTS."""
    points = ["0 0"]
    for start in starts:
        points += [f"{start:.6e} 0", f"{start + edge:.6e} {vdd}", f"{start + edge + width:.6e} {vdd}",
                   f"{start + 2 * edge + width:.6e} 0"]
    return "PWL(" + " ".join(points) + ")"


def logic_drives(vdd: float) -> str:
    """The logic's SAR as digital primitives, with CMOS outputs of real edges.

    Every bit is a JK flip-flop clocked at each DECIDE edge: the bit on trial takes the
    comparator's decision (inverted while chop is high), the next bit is set for its trial, and
    a one-hot token walks from bit 6 to bit 0. At the last DECIDE of the first phase a load
    pulse returns the code to 64 and chop rises, as the logic does in one edge.
    """
    t_swap = decide_time(BITS - 1)
    trials = range(2 * BITS)
    decides = [decide_time(trial) - 50e-12 for trial in trials]
    strobes = [strobe_time(trial) - 50e-12 for trial in trials]
    # hold the clock high for half the shortest settle
    high = min(code_settle(trial) for trial in trials[1:]) / 2
    out = [
        "* decide clock, load pulses and chop phase",
        f"vclk sclk 0 {pulses(decides, high, 50e-12, vdd)}",
        f"vload sload 0 PWL(0 {vdd} 0.5n {vdd} 0.55n 0 {t_swap - 80e-12:.6e} 0 "
        f"{t_swap - 30e-12:.6e} {vdd} {t_swap + high:.6e} {vdd} {t_swap + high + 50e-12:.6e} 0)",
        f"vchp schop 0 PWL(0 0 {t_swap - 25e-12:.6e} 0 {t_swap + 25e-12:.6e} {vdd})",
        f"rchop schop mon_chop {LOGIC_OHM}",
        f"cchop mon_chop 0 {LOGIC_F:.3g}",
        "* strobe high after each code settles",
        f"vstb sstb 0 {pulses(strobes, STROBE_S - 100e-12, 100e-12, vdd)}",
        f"rstb sstb cmp_strobe {LOGIC_OHM}",
        f"cstb cmp_strobe 0 {LOGIC_F:.3g}",
        "* comparator decision into the logic",
        "vlow slow 0 0",
        "aadc [sclk sload mon_chop cmp_out slow] [dclk dload dchop dq zero] adc",
        f".model adc adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)",
        ".model gate d_and(rise_delay=10p fall_delay=10p)",
        ".model gor d_or(rise_delay=10p fall_delay=10p)",
        ".model gxor d_xor(rise_delay=10p fall_delay=10p)",
        ".model ginv d_inverter(rise_delay=10p fall_delay=10p)",
        ".model ff d_jkff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)",
        ".model dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)",
        f".model dac dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)",
        "* keep the trial bit when the average is above the ladder",
        "axk [dq dchop] keep gxor",
        "anot keep nkeep ginv",
    ]
    for bit in range(BITS - 1, -1, -1):
        above = f"tok{bit + 1}" if bit < BITS - 1 else "zero"
        set_net, reset_net = ("dload", "zero") if bit == BITS - 1 else ("zero", "dload")
        out += [
            f"* bit {bit}",
            f"ak{bit} [tok{bit} keep] k{bit} gate",
            f"ac{bit} [tok{bit} nkeep] c{bit} gate",
            f"aj{bit} [{above} k{bit}] j{bit} gor",
            f"ab{bit} j{bit} c{bit} dclk {set_net} {reset_net} b{bit} nb{bit} ff",
            f"at{bit} {above} dclk {set_net} {reset_net} tok{bit} ntok{bit} dff",
            f"ad{bit} [b{bit}] [slc{bit}] dac",
            f"rlc{bit} slc{bit} lc{bit} {LOGIC_OHM}",
            f"clc{bit} lc{bit} 0 {LOGIC_F:.3g}",
        ]
    return "\n".join(out) + "\n"


def readout() -> str:
    """Each decision, read as the strobe falls, and the code of each phase's last trial.

    The latch holds cmp_out through the reset, so the later DECIDE edge takes the same
    value, and the run can end at the last strobe's fall.
    """
    lines = []
    for chop in (0, 1):
        last = strobe_time(BITS * (chop + 1) - 1)
        for bit in range(BITS):
            name = f"t{chop}_{bit}"
            lines.append(f"meas tran {name} find v(lc{bit}) at={last:.6e}")
            lines.append(f"echo \"RESULT {name} $&{name}\"")
        for step in range(BITS):
            trial = chop * BITS + step
            name = f"q{chop}_{BITS - 1 - step}"
            lines.append(f"meas tran {name} find v(cmp_out) at={strobe_time(trial) + STROBE_S - 0.05e-9:.6e}")
            lines.append(f"echo \"RESULT {name} $&{name}\"")
    return "\n".join(lines) + "\n"


def deck(corner: spice.Corner, case: str, edge: str) -> str:
    delay0, delay90 = CASES[case]
    t_stop = strobe_time(2 * BITS - 1) + STROBE_S
    t_start = strobe_time(0) - 1e-9
    step = PERIOD_S / POINTS
    t_last = strobe_time(BITS - 1)
    window = 1e-9
    return f"""* monitor bench, {case}, edge {edge}
{spice.header(corner)}{spice.blocks(["monitor"])}
* KLU runs this deck about 14 % faster than the default solver, with the same codes and figures
.options method=trap rshunt=1e12 klu
* Keep the default trtol with the logic's XSPICE gates, which would cut it to 1 and more than
* double the steps. The logic samples cmp_out long after it settles, so its timing loses nothing.
.options xtrtol=7

* supplies and bias
vdd vdd 0 {{vdd}}
vddm vdd_mon 0 {{vdd}}
xbias vbn vmid vvar vref_lo vref_hi vdd 0 bias
vmen smen 0 {{vdd}}
rmen smen mon_en {LOGIC_OHM}

* ring conductors and tap buffers
{ring_sources(delay0, delay90, edge)}xb0   t0p t0n ck0p   ck0n   vbn vdd 0 tap_buf
xb180 t0n t0p ck180p ck180n vbn vdd 0 tap_buf
xb90  t4p t4n ck90p  ck90n  vbn vdd 0 tap_buf
xb270 t4n t4p ck270p ck270n vbn vdd 0 tap_buf
{tap_loads()}
* logic
{logic_drives(corner.vdd)}
* monitor
xmon ck0p ck0n ck90p ck90n mon_en mon_chop lc0 lc1 lc2 lc3 lc4 lc5 lc6 cmp_strobe cmp_out
+ vbn vdd_mon 0 monitor

.control
tran {step:.4e} {t_stop:.6e} 0 {step:.4e}
{readout()}let avd = v(xmon.avp) - v(xmon.avn)
let rfd = v(xmon.rp) - v(xmon.rn)
* gain and span from the first chop phase, because both change sign with the chop
meas tran avg_v avg avd from={t_start:.6e} to={t_last + STROBE_S:.6e}
meas tran ref_last_v avg rfd from={t_last - 0.5e-9:.6e} to={t_last:.6e}
meas tran ripple_hi max avd from={t_last - window:.6e} to={t_last:.6e}
meas tran ripple_lo min avd from={t_last - window:.6e} to={t_last:.6e}
meas tran idd_mon avg i(vddm) from={t_start:.6e} to={t_stop:.6e}
let span = v(xmon.ref_hi) - v(xmon.ref_lo)
meas tran span_v avg span from={t_start:.6e} to={t_last + STROBE_S:.6e}
let ripple_v = ripple_hi - ripple_lo
echo "RESULT avg_v $&avg_v"
echo "RESULT ripple_v $&ripple_v"
echo "RESULT ref_last_v $&ref_last_v"
echo "RESULT idd_mon $&idd_mon"
echo "RESULT span_v $&span_v"
.endc
.end
"""


def last_trial(code: int) -> int:
    """The code the ladder held at the last strobe of a phase."""
    return code | 1


def phase_codes(result: dict[str, float], vdd: float) -> tuple[int, int]:
    """Both phases' codes from the decisions, checked against the ladder's last trial codes."""
    missing = [f"{kind}{chop}_{bit}" for kind in "qt" for chop in (0, 1) for bit in range(BITS)
               if f"{kind}{chop}_{bit}" not in result]
    if missing:
        raise spice.SimError("decisions missing: " + ", ".join(missing))
    codes = []
    for chop in (0, 1):
        code = 0
        trial = 0
        for bit in range(BITS):
            above = result[f"q{chop}_{bit}"] > vdd / 2
            code |= (above != bool(chop)) << bit
            trial |= (result[f"t{chop}_{bit}"] > vdd / 2) << bit
        if trial != last_trial(code):
            raise spice.SimError(f"phase {chop}: the ladder held {trial} at the last strobe, "
                                 f"the decisions give {code}")
        codes.append(code)
    return codes[0], codes[1]


def logic_mean(code0: int, code1: int) -> int:
    """The mean of the two chop phases' codes as the logic forms it, rounded half up."""
    return (code0 + code1 + 1) >> 1


def readings(results: dict[str, dict[str, float]]) -> dict[str, float]:
    """Each case's reading and chopped offset, and the worse error."""
    missing = [f"{case}.{key}" for case in CASES for key in RAW if key not in results.get(case, {})]
    if missing:
        raise spice.SimError("figures missing: " + ", ".join(missing))
    figures = {}
    errors = []
    for case in CASES:
        code0, code1 = results[case]["code0"], results[case]["code1"]
        if not all(0 <= code <= 2 ** BITS - 1 and code == int(code) for code in (code0, code1)):
            raise spice.SimError(f"{case}: codes {code0} and {code1} are not {BITS}-bit codes")
        reading = (logic_mean(int(code0), int(code1)) - CODE_ZERO) * PS_PER_CODE
        figures[f"reading_{case}_ps"] = reading
        figures[f"offset_chopped_{case}_ps"] = (code0 - code1) / 2 * PS_PER_CODE
        errors.append(abs(reading - TRUTH_PS[case]))
    figures["read_err_ps"] = max(errors)
    return figures


def gains(results: dict[str, dict[str, float]], vdd: float) -> dict[str, float]:
    """The average's gain, the ladder's step between the two cases, ripple and power."""
    lag90, lag0 = results["lag90"], results["lag0"]
    gain_mv_per_ps = (lag90["avg_v"] - lag0["avg_v"]) / (2 * IMPOSED_PS) * 1e3
    codes = last_trial(int(lag90["code0"])) - last_trial(int(lag0["code0"]))
    if codes == 0:
        raise spice.SimError("both cases ended the first phase on one code")
    step_mv = (lag90["ref_last_v"] - lag0["ref_last_v"]) / codes * 1e3
    if gain_mv_per_ps <= 0 or step_mv <= 0:
        raise spice.SimError(f"gain {gain_mv_per_ps:.3g} mV/ps or step {step_mv:.3g} mV has the wrong sign")
    ps_per_code = LADDER_WEIGHT * step_mv / gain_mv_per_ps
    return {
        "gain_mv_per_ps": gain_mv_per_ps,
        "step_mv": step_mv,
        "ps_per_code": ps_per_code,
        "gain_error_pct": (PS_PER_CODE / ps_per_code - 1) * 100,
        "ripple_ps": max(results[case]["ripple_v"] for case in CASES) * 1e3 / gain_mv_per_ps,
        "power_mw": -lag90["idd_mon"] * vdd * 1e3,
    }


def evaluate(results: dict[str, dict[str, float]], vdd: float) -> dict[str, float]:
    """Readings, errors and gains from the two cases' raw figures."""
    return {**readings(results), **gains(results, vdd)}


def work_folder(corner: spice.Corner) -> Path:
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    name = corner.name + (f"_seed{corner.seed}" if corner.seed else "")
    return Path(os.environ.get("MONITOR_DIR", spice.ROOT / "build" / "monitor")) / name


def main() -> int:
    corner = spice.corner_from_env()
    edge = os.environ.get("EDGE", f"{EDGE_PS:g}")
    base = work_folder(corner) / (f"edge{edge}" if "EDGE" in os.environ else "")
    need = ([key for key in RAW if not key.startswith("code")]
            + [f"{kind}{chop}_{bit}" for kind in "qt" for chop in (0, 1) for bit in range(BITS)])

    # run both cases
    settles = " ".join(f"{code_settle(trial) * 1e9:g}" for trial in range(1, 2 * BITS))
    print(f"SAR: first settle {SETTLE_S * 1e9:g} ns, code settles {settles} ns, strobe {STROBE_S * 1e9:g} ns, "
          f"decide {WAIT_S * 1e9:g} ns later, run {strobe_time(2 * BITS - 1) * 1e9 + STROBE_S * 1e9:g} ns", flush=True)
    results = {}
    start, times = time.time(), os.times()
    for case in CASES:
        print(f"running {case} at {corner.name}, seed {corner.seed or 'none'}, edge {edge}", flush=True)
        results[case] = spice.run(deck(corner, case, edge), base / case, need=need)
        results[case]["code0"], results[case]["code1"] = phase_codes(results[case], corner.vdd)
        decisions = "".join(str(int(results[case][f"q{chop}_{bit}"] > corner.vdd / 2))
                            for chop in (0, 1) for bit in range(BITS - 1, -1, -1))
        print(f"  decisions {decisions[:BITS]} {decisions[BITS:]}, codes "
              f"{results[case]['code0']} and {results[case]['code1']}", flush=True)

    now = os.times()
    cpu = (now.children_user + now.children_system) - (times.children_user + times.children_system)
    print(f"ngspice: wall {time.time() - start:.0f} s, CPU {cpu:.0f} s", flush=True)

    # report readings before gains, which need the cases to differ
    figures = readings(results)
    for name, value in figures.items():
        spice.emit(name, value)
    if results["lag90"]["code0"] == results["lag0"]["code0"]:
        # keep a reading pinned at one code, since only the gain needs two
        print("monitor: both cases ended the first phase on one code, so the gain and step are "
              f"not measured; read_err_ps {figures['read_err_ps']:.3g} stands", file=sys.stderr)
        return 0
    for name, value in gains(results, corner.vdd).items():
        spice.emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
