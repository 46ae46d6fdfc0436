"""Loop bench: the whole transistor PLL at one corner, from a preset band code.

A command bench (`signoff` runs it at tt; `make loop CORNER=tt` by hand).  It
1. finds, with a short oscillator run in the preset band, the control voltage
   that puts the ring on N * fref, and starts the loop there (near lock);
2. runs the closed loop (pll_core: ring, taps, divider, samplers, reference
   divider, PFD, pump, filter, bias; the direction samplers, reference divider
   and window comparator, whose outputs go only to the logic, are left out and
   their input loads stated) for a fixed count of reference cycles at 50 time
   steps an oscillator cycle;
3. runs the whole top, every block on and the monitor stepped by the deck, for
   a short while: supply power and the direction samplers' reading;
and prints locked, phase_err_ps (mean divided phase error once locked, div
after ref positive), power_mw and direction (1 forward).

Development: --behave ring,div32,... swaps named blocks for the behavioural
stand-ins of benches/behave.sp, to close the loop one block at a time.
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spice  # noqa: E402

N_DIV = 32
FREF_HZ = 200e6
PRESET_BAND = 7          # band code for the loop run: 6.4 GHz at vctrl 0.57 V at tt (osc bench at tt)
STEPS_PER_OSC = 50       # time steps an oscillator cycle (tool notes: 50 for frequency)
PHASE_STEP_PS = 20.0     # the reference starts this much late against the divided clock: a phase step
T_PRE = 16e-9            # pre-runs: the ring starts and the divider settles, pump at rest
VC_PROBE = (0.50, 0.70)  # control voltages of the two pre-runs that find the target's vctrl
LOCK_WINDOW = 32         # reference cycles judged for lock at the end of the run
LOCK_SPREAD_PS = 20.0    # each cycle's divided phase error within this of the window mean
LOCK_MEAN_PS = 100.0     # and the mean within this
BEHAVE = ["rtwo_ring", "tap_buf", "div32", "dir_sampler", "refdiv4", "pfd", "cp", "lpf", "bias", "vwin"]
# stated loads of the monitor's real XOR ports on the 0 and 90 degree taps, when the
# monitor itself is left out of the long run (pll_core states the same on 180 and 270)
C_XOR_PORT = "8f"
BEH_RING = {"f0": 6.4e9, "kvco": 210e6, "vc0": 0.6}


# Blocks whose outputs go only to the logic are left out of the long run; the
# direction samplers' ports stay as stated loads on the 0 and 90 degree taps
# (pll_core states the same for the dummies on 180 and 270). The whole-top run
# has them all, and gives the power and the direction.
LEAN_OUT = {"xdir": "dir_sampler", "xdirn": "dir_sampler", "xrdiv": "refdiv4", "xwin": "vwin"}
LEAN_LOADS = """* stated loads of the direction samplers' ports, left out of the long run
csm0p ck0p vss {c_smp_clk+c_smp_d}
csm0n ck0n vss {c_smp_clk+c_smp_d}
csm90p ck90p vss {c_smp_clk+c_smp_d}
csm90n ck90n vss {c_smp_clk+c_smp_d}
"""


def core_netlist(behave: set[str]) -> str:
    """pll_core, lean for the long run, with the named blocks swapped for stand-ins."""
    text = (spice.IP / "pll_core.sp").read_text()
    for inst, cell in LEAN_OUT.items():
        text, n = re.subn(rf"(?m)^{inst}\s.*\s{cell}\s*$\n", "", text)
        if n != 1:
            raise spice.SimError(f"pll_core has no instance {inst} of {cell} to leave out")
    text = text.replace(".ends pll_core", LEAN_LOADS + ".ends pll_core")
    for name in behave:
        text = re.sub(rf"(?m)^(x.*\s){name}(\s*)$", rf"\1beh_{name}\2", text)
    return text


def includes(behave: set[str], top: bool = False) -> str:
    levels = [lvl for lvl in ("rtwo_ring", "div32") if lvl not in behave]
    if top:
        levels += ["monitor"]
    text = spice.blocks(levels, stdcells=True)
    if behave:
        text += f".include {spice.ROOT / 'benches' / 'behave.sp'}\n"
    return text


def band_sources(band: int) -> str:
    return "".join(f"vbd{k} bd{k} 0 {{{'vdd' if band >> k & 1 else 0}}}\n" for k in range(4))


def loop_deck(corner: spice.Corner, band: int, vc_start: float, n_ref: int, behave: set[str],
              t0: float | None = None, vc1_start: float | None = None) -> str:
    """The closed loop; with T0 None, the pre-run whose reference is its own divided clock.
    VC_START is vctrl's initial value, VC1_START that of the filter's C1 (default the same)."""
    vc1_start = vc_start if vc1_start is None else vc1_start
    tref = 1 / FREF_HZ
    tstop = n_ref * tref if t0 is not None else T_PRE
    step = 1 / (N_DIV * FREF_HZ) / STEPS_PER_OSC
    t_meas0 = max(tstop - LOCK_WINDOW * tref, tstop / 2)
    return f"""* nyarotaryclock loop bench: closed loop from preset band {band}
{spice.header(corner)}{includes(behave)}
{core_netlist(behave)}
.options method=trap
* force
vdd vdd 0 {{vdd}}
{ref_source(t0, tref)}vrst rst_n 0 {{vdd}}
vhold cp_hold 0 0
* ring_en high at the operating point (the ring biased and balanced, its varactor gates settled),
* low for 0.4 ns, then rising: the start, as in the osc bench
ven ring_en 0 pwl(0 {{vdd}} 0.05n {{vdd}} 0.07n 0 0.43n 0 0.45n {{vdd}})
{band_sources(band)}
* DUT
xtop ref_clk rst_n bd0 bd1 bd2 bd3 cp_hold ring_en ck0p ck0n ck90p ck90n ck180p ck180n
+ ck270p ck270n div_clk clk_q dir dir_n vwin_lo vwin_hi vctrl vbn vdd 0 pll_core
* stated loads of the monitor's XOR ports on 0 and 90 degrees (the monitor runs apart)
cmx0p ck0p 0 {{2*{C_XOR_PORT}}}
cmx0n ck0n 0 {{2*{C_XOR_PORT}}}
cmx90p ck90p 0 {{2*{C_XOR_PORT}}}
cmx90n ck90n 0 {{2*{C_XOR_PORT}}}
.ic v(vctrl)={vc_start:.4f} v(xtop.xlpf.nz)={vc1_start:.4f}
* control
.control
save v(ref_clk) v(div_clk) v(vctrl) v(ck0p) v(ck0n) v(xtop.xlpf.nz) i(vdd)
tran {step:.4g} {tstop:.6g} 0 {step:.4g}
meas tran idd avg i(vdd) from={t_meas0:.6g} to={tstop:.6g}
meas tran vc1_end find v(xtop.xlpf.nz) at={tstop:.6g}
echo "RESULT idd $&idd"
echo "RESULT vc1_end $&vc1_end"
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(ref_clk) v(div_clk) v(vctrl) {'v(ck0p) v(ck0n)' if t0 is None else ''}
.endc
.end
"""


def ref_source(t0: float | None, tref: float) -> str:
    """The reference: the divided clock itself until a quarter period after its edge
    at T0 (no phase error, so the pump rests while the ring starts), then an ideal
    clock whose rising edges fall at T0 + k Tref.  T0 None: the divided clock only."""
    if t0 is None:
        return "bref ref_clk 0 v = v(div_clk)\n"
    tsw = t0 + tref / 4
    return (f"bref ref_clk 0 v = time < {tsw:.6g} ? v(div_clk) : "
            f"{{vdd}}*0.5*(1+tanh(100*sin(2*pi*(time-{t0:.6g})/{tref:.6g})))\n")


def rising_edges(t: np.ndarray, v: np.ndarray, level: float) -> np.ndarray:
    """Times where V rises through LEVEL, interpolated linearly."""
    above = v >= level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pre_run_figures(data: Path, vdd: float) -> tuple[float, float, float]:
    """Of a pre-run: the ring's frequency (0 degree tap's differential crossings over the last
    third), the mean vctrl over the same time, and the last rising edge of the divided clock half
    a reference period before its end."""
    arr = np.loadtxt(data, skiprows=1)
    t, div, ckd = arr[:, 0], arr[:, 2], arr[:, 4] - arr[:, 5]
    vc = float(arr[t > t[-1] * 2 / 3, 3].mean())
    cross = rising_edges(t, ckd, 0.0)
    cross = cross[cross > t[-1] * 2 / 3]
    edges = rising_edges(t, div, vdd / 2)
    edges = edges[edges < t[-1] - 0.5 / FREF_HZ]
    if len(cross) < 8 or len(edges) < 2:
        raise spice.SimError(f"{data}: the ring or the divider did not run in the pre-run "
                             f"({len(cross)} tap crossings, {len(edges)} divided edges)")
    f_hz = (len(cross) - 1) / (cross[-1] - cross[0])
    return f_hz, vc, float(edges[-1])


def judge_lock(data: Path, vdd: float, tref: float) -> dict[str, float]:
    """Lock and the divided phase error from the waveforms of one loop run."""
    arr = np.loadtxt(data, skiprows=1)
    t, ref, div, vctrl = arr[:, 0], arr[:, 1], arr[:, 2], arr[:, 3]
    t_ref = rising_edges(t, ref, vdd / 2)
    t_div = rising_edges(t, div, vdd / 2)
    if len(t_ref) < LOCK_WINDOW + 2 or len(t_div) < 2:
        raise spice.SimError(f"{data}: too few edges (ref {len(t_ref)}, div {len(t_div)})")
    # each reference edge against the nearest divided edge
    nearest = np.searchsorted(t_div, t_ref)
    nearest = np.clip(nearest, 1, len(t_div) - 1)
    pick = np.where(np.abs(t_div[nearest - 1] - t_ref) < np.abs(t_div[nearest] - t_ref), nearest - 1, nearest)
    err = t_div[pick] - t_ref
    win = err[-LOCK_WINDOW:]
    t_lo = t_ref[-LOCK_WINDOW] - tref / 2
    n_div_win = np.count_nonzero(t_div >= t_lo)
    mean_ps, spread_ps = win.mean() * 1e12, np.abs(win - win.mean()).max() * 1e12
    locked = (n_div_win == LOCK_WINDOW and spread_ps < LOCK_SPREAD_PS and abs(mean_ps) < LOCK_MEAN_PS)
    # lock time: the first reference edge after which every error stays within the spread
    inside = np.abs(err - win.mean()) < LOCK_SPREAD_PS * 1e-12
    outside = np.nonzero(~inside)[0]
    first = outside[-1] + 1 if len(outside) else 0
    np.savetxt(data.with_name("phase_error.csv"), np.column_stack([t_ref, err * 1e12]), delimiter=",",
               header="t_ref_s,phase_err_ps (div after ref positive); written by benches/loop.py", fmt="%.6e")
    sel = t >= t_lo
    return {"locked": 1.0 if locked else 0.0, "phase_err_ps": mean_ps, "phase_spread_ps": spread_ps,
            "lock_time_ns": t_ref[min(first, len(t_ref) - 1)] * 1e9, "vctrl_final_v": float(vctrl[sel].mean()),
            "div_edges_window": float(n_div_win)}


def top_deck(corner: spice.Corner, band: int, vc_start: float) -> str:
    """The whole top for a short while, every block on: the ring started through ring_en,
    the monitor chopped and strobed by the deck (the logic does not exist yet)."""
    tstop = 20e-9
    step = 1 / (N_DIV * FREF_HZ) / STEPS_PER_OSC
    code = 64
    lcs = "".join(f"vlc{k} lc{k} 0 {{{'vdd' if code >> k & 1 else 0}}}\n" for k in range(7))
    return f"""* nyarotaryclock whole top, short run: monitor supply current
{spice.header(corner)}{includes(set(), top=True)}.include {spice.IP / 'pll_core.sp'}
.include {spice.IP / 'pll_top.sp'}
.options method=trap
vdd vdd 0 {{vdd}}
vddm vdd_mon 0 {{vdd}}
vref ref_clk 0 pulse(0 {{vdd}} 2.5n 20p 20p 2.48n 5n)
vrst rst_n 0 {{vdd}}
vhold cp_hold 0 0
ven ring_en 0 pwl(0 {{vdd}} 0.05n {{vdd}} 0.07n 0 0.43n 0 0.45n {{vdd}})
vmen mon_en 0 {{vdd}}
vchop mon_chop 0 pulse(0 {{vdd}} 15n 20p 20p 10n 20n)
vstb cmp_strobe 0 pulse(0 {{vdd}} 5n 20p 20p 2.5n 5n)
{band_sources(band)}{lcs}
xtop ref_clk rst_n bd0 bd1 bd2 bd3 cp_hold ring_en mon_en mon_chop lc0 lc1 lc2 lc3 lc4 lc5 lc6
+ cmp_strobe ck0p ck0n ck90p ck90n ck180p ck180n ck270p ck270n div_clk clk_q cmp_out dir dir_n
+ vwin_lo vwin_hi vctrl vdd vdd_mon 0 pll_top
.ic v(vctrl)={vc_start:.4f}
.control
tran {step:.4g} {tstop:.6g} 0 {step:.4g}
meas tran imon avg i(vddm) from=10n to={tstop:.6g}
meas tran idd avg i(vdd) from=10n to={tstop:.6g}
meas tran vdir avg v(dir) from=15n to={tstop:.6g}
meas tran vdirn avg v(dir_n) from=15n to={tstop:.6g}
echo "RESULT imon $&imon"
echo "RESULT idd $&idd"
echo "RESULT vdir $&vdir"
echo "RESULT vdirn $&vdirn"
.endc
.end
"""


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--behave", default="", help="comma list of blocks to swap for stand-ins, or 'all'")
    ap.add_argument("--cycles", type=int, default=48, help="reference cycles of the loop run")
    ap.add_argument("--band", type=int, default=PRESET_BAND)
    ap.add_argument("--vc-start", type=float, default=None, help="skip the probe pre-runs; start here")
    ap.add_argument("--no-top", action="store_true", help="skip the whole-top run (development)")
    args = ap.parse_args()
    behave = set(BEHAVE) if args.behave == "all" else {b for b in args.behave.split(",") if b}
    unknown = behave - set(BEHAVE)
    if unknown:
        ap.error(f"no stand-in for {', '.join(sorted(unknown))}")
    corner = spice.corner_from_env()
    work = spice.work_dir("loop")
    f_target = N_DIV * FREF_HZ
    pool = cf.ThreadPoolExecutor(max_workers=3)
    top = None
    if not args.no_top and not behave:
        top = pool.submit(spice.run, top_deck(corner, args.band, 0.6), work / "top",
                          3600, ["imon", "idd", "vdir", "vdirn"])
    if args.vc_start is not None:
        vc_start = args.vc_start
    elif "rtwo_ring" in behave:
        vc_start = BEH_RING["vc0"] + (f_target - BEH_RING["f0"]) / BEH_RING["kvco"]
    else:
        # the bench's own short oscillator runs, in the loop's own loads: two control voltages
        probes = [pool.submit(spice.run, loop_deck(corner, args.band, v, 0, behave), work / f"pre_{v:.2f}",
                              3600, ["idd", "vc1_end"]) for v in VC_PROBE]
        for fut in probes:
            fut.result()
        fa, va, _ = pre_run_figures(work / f"pre_{VC_PROBE[0]:.2f}" / "loop.dat", corner.vdd)
        fb, vb, _ = pre_run_figures(work / f"pre_{VC_PROBE[1]:.2f}" / "loop.dat", corner.vdd)
        kvco = (fb - fa) / (vb - va)
        vc_start = va + (f_target - fa) / kvco
        print(f"loop: ring {fa/1e9:.4f} GHz at {va:.4f} V, {fb/1e9:.4f} GHz at {vb:.4f} V "
              f"({kvco/1e6:.0f} MHz/V): {f_target/1e9:.3f} GHz at {vc_start:.4f} V", flush=True)
        spice.emit("kvco_loop_mhz_per_v", kvco / 1e6)
        if not 0.35 <= vc_start <= 0.85:
            raise spice.SimError(f"band {args.band} puts {f_target/1e9:.3f} GHz at vctrl {vc_start:.3f} V, "
                                 "outside the loop's window 0.35-0.85 V: choose another preset band")
    print(f"loop: corner {corner.name}, band {args.band}, vctrl start {vc_start:.4f} V, "
          f"{args.cycles} reference cycles, stand-ins: {', '.join(sorted(behave)) or 'none'}", flush=True)
    pre = spice.run(loop_deck(corner, args.band, vc_start, 0, behave), work / "pre", need=["idd", "vc1_end"])
    f_pre, _, t0 = pre_run_figures(work / "pre" / "loop.dat", corner.vdd)
    spice.emit("f_start_offset_mhz", (f_pre - f_target) / 1e6)
    # The ring's start draws charge from vctrl into the varactors' channels, and C1 gives some of
    # it back; start C1 that much higher so that it ends the start-up where the pre-run began.
    vc1_start = vc_start + (vc_start - pre["vc1_end"])
    spice.emit("vc1_startup_drop_mv", (vc_start - pre["vc1_end"]) * 1e3)
    t0 += PHASE_STEP_PS * 1e-12
    print(f"loop: ring at {f_pre/1e9:.5f} GHz; the reference takes over {PHASE_STEP_PS} ps after the "
          f"divided edge at {(t0 - PHASE_STEP_PS * 1e-12)*1e9:.4f} ns (a phase step)", flush=True)
    res = spice.run(loop_deck(corner, args.band, vc1_start, args.cycles, behave, t0, vc1_start), work / "run",
                    timeout_s=3 * 3600, need=["idd"])
    fig = judge_lock(work / "run" / "loop.dat", corner.vdd, 1 / FREF_HZ)
    p_core_mw = -res["idd"] * corner.vdd * 1e3
    spice.emit("locked", fig["locked"])
    spice.emit("phase_err_ps", fig["phase_err_ps"])
    spice.emit("phase_spread_ps", fig["phase_spread_ps"])
    spice.emit("lock_time_ns", fig["lock_time_ns"])
    spice.emit("vctrl_final_v", fig["vctrl_final_v"])
    spice.emit("vctrl_start_v", vc_start)
    spice.emit("power_loop_run_mw", p_core_mw)
    if top is not None:
        top = top.result()
        p_mon_mw = -top["imon"] * corner.vdd * 1e3
        spice.emit("power_monitor_mw", p_mon_mw)
        spice.emit("power_mw", -(top["idd"] + top["imon"]) * corner.vdd * 1e3)
        forward = top["vdir"] > corner.vdd / 2 and top["vdirn"] < corner.vdd / 2
        spice.emit("direction", 1.0 if forward else 0.0)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimError as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
