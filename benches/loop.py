"""Loop bench"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import importlib.util
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(1, str(Path(__file__).resolve().parent))
from benches import spice  # noqa: E402

N_DIV = 32
FREF_HZ = 200e6          # nominal reference, which sets the time step
FREF_RANGE_HZ = (195e6, 205e6)
PRESET_BAND = 7          # 6.4 GHz at vctrl 0.57 V at tt
STEPS_PER_OSC = 50       # time steps an oscillator cycle
PHASE_STEP_PS = 50.0     # the reference leads the divided clock by this much at the release
# The reference runs at twice the nominal while the pump is held, so every divided edge finds UP
# set and the detector pairs the reference's first edge with the next divided edge.
F_HELD_REF_HZ = 2 * FREF_HZ
READ_FROM = 10e-9        # the ring has started and vctrl recovered from its pull
T_PAUSE = 17.3e-9        # end of the read; the step goes on the first divided edge after 17.475 ns
R_REF = 200              # the reference's source impedance (ohm)
T_EDGE_REF = 50e-12      # and its 0-100 % edges
LOCK_WINDOW = 32         # reference cycles judged for lock at the end of the run
LOCK_SPREAD_PS = 20.0    # each cycle's divided phase error within this of the window mean
LOCK_MEAN_PS = 100.0     # and the mean within this
# Run 40 reference cycles before the first settling test, so the lock window of the last 32
# starts after the step has crossed zero (edge 8 or 9 at tt).
FIRST_PIECE = LOCK_WINDOW + 8
PIECE = 8                # and between tests
MAX_CYCLES = 112         # the step fails unsettled at this count
SETTLE_EDGES = 9         # edges of the settling test, eight cycles
SETTLE_SPAN_PS = 1.0     # largest change of the divided error over them
BEHAVE = ["rtwo_ring", "tap_buf", "div32", "dir_sampler", "refdiv4", "pfd", "cp", "lpf", "bias", "vwin"]
# XOR port load on 0 and 90 degrees
C_XOR_PORT = "21f"


# C1 follows vctrl while the pump is held, as it does after the product's long hold, so no current
# flows in the filter's R at the release. The bench's hold is too short for R and C1 (318 ns) to
# get there, and the ring's start moves vmid by several mV.
C1_TRACK = """* bench: C1 kept at vctrl while cp_hold is high
ec1 c1_track 0 vctrl 0 1
sc1 c1_track xtop.xlpf.nz cp_hold 0 c1_switch
.model c1_switch sw vt={vdd/2} vh=0 ron=10 roff=1e12
"""

# blocks left out of the long run
LEAN_OUT = {"xdir": "dir_sampler", "xdirn": "dir_sampler", "xrdiv": "refdiv4", "xwin": "vwin"}
LEAN_LOADS = """* stated loads of the blocks left out of the long run, the direction samplers' ports first
csm0p ck0p vss {c_smp_clk+c_smp_d}
csm0n ck0n vss {c_smp_clk+c_smp_d}
csm90p ck90p vss {c_smp_clk+c_smp_d}
csm90n ck90n vss {c_smp_clk+c_smp_d}
* refdiv4's load on ref_clk: its first flop's clock inverter (nmos 0.74u, pmos 1.12u, both 0.13u),
* taken as the 2.8 fF that the kit's typical Liberty gives that flop's clock pin
crdiv ref_clk vss 2.8f
* vwin's load on vctrl: the gates of its two input pairs' vctrl sides (nmos 2u/0.5u, pmos 4u/0.5u),
* about 3 um2 of gate with the pairs' sources following, taken as 15 fF
cwin vctrl vss 15f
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


def loop_deck(corner: spice.Corner, band: int, behave: set[str], tstop: float, ref: str,
              hold: str, vc_ic: float | None, vc1_ic: float | None) -> str:
    """The closed loop: REF and HOLD drive ref_clk and cp_hold; vctrl and the filter's C1 start
    at VC_IC and VC1_IC, or (None) where the operating point puts them."""
    step = 1 / (N_DIV * FREF_HZ) / STEPS_PER_OSC
    t_meas0 = max(tstop - LOCK_WINDOW / FREF_HZ, tstop / 2)
    ic = "" if vc_ic is None else f" v(vctrl)={vc_ic:.5f} v(xtop.xlpf.nz)={vc1_ic:.5f}"
    ic += div_start("xtop.xdiv", behave)
    return f"""* nyarotaryclock loop bench: closed loop from preset band {band}
{spice.header(corner)}{includes(behave)}
{core_netlist(behave)}
* KLU runs this size a third faster than the default solver, with the same waveforms
.options method=trap klu
* force
vdd vdd 0 {{vdd}}
{ref}vrst rst_n 0 {{vdd}}
{hold}
* ring start, as in the osc bench
* Hold ring_en high for the operating point, so the varactor gates settle, then pulse it low.
ven ring_en 0 pwl(0 {{vdd}} 0.05n {{vdd}} 0.07n 0 0.43n 0 0.45n {{vdd}})
{band_sources(band)}
* DUT
xtop ref_clk rst_n bd0 bd1 bd2 bd3 cp_hold ring_en 0 ck0p ck0n ck90p ck90n ck180p ck180n
+ ck270p ck270n div_clk clk_q dir dir_n vwin_lo vwin_hi trim_lo trim_hi vctrl vbn vdd 0 pll_core
* stated loads of the monitor's XOR ports on 0 and 90 degrees (the monitor runs apart)
cmx0p ck0p 0 {{2*{C_XOR_PORT}}}
cmx0n ck0n 0 {{2*{C_XOR_PORT}}}
cmx90p ck90p 0 {{2*{C_XOR_PORT}}}
cmx90n ck90n 0 {{2*{C_XOR_PORT}}}
{".ic" + ic if ic else ""}
* control
.control
save v(ref_clk) v(div_clk) v(vctrl) v(ck0p) v(ck0n) v(xtop.xlpf.nz) v(xtop.vmid) i(vdd)
tran {step:.4g} {tstop:.6g} 0 {step:.4g}
meas tran idd avg i(vdd) from={t_meas0:.6g} to={tstop:.6g}
echo "RESULT idd $&idd"
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(ref_clk) v(div_clk) v(vctrl) v(ck0p) v(ck0n) v(xtop.xlpf.nz) v(xtop.vmid)
.endc
.end
"""


def div_start(path: str, behave: set[str]) -> str:
    """An initial condition on one latch of the divide-by-2 (it has no start-up device)."""
    return "" if "div32" in behave else f" v({path}.xd2.mn)=0.7"


def ref_source(fref: float, t_first: float) -> str:
    """The reference: a clock whose rising edges cross vdd/2 at T_FIRST + k / FREF, with real
    edges, through its source impedance."""
    per = 1 / fref
    return (f"vrefs refs 0 pulse(0 {{vdd}} {t_first - T_EDGE_REF / 2:.6g} {T_EDGE_REF:.3g} {T_EDGE_REF:.3g} "
            f"{per / 2 - T_EDGE_REF:.6g} {per:.6g})\n"
            f"rref refs ref_clk {R_REF}\n")


def hold_source(t_release: float | None) -> str:
    """cp_hold: high from the start, falling at T_RELEASE (None: a fall a second away, which the
    deck's control moves)."""
    if t_release is None:
        return "vhold cp_hold 0 pulse({vdd} 0 1 40p 40p 1 2)"
    return (f"vhold cp_hold 0 pwl(0 {{vdd}} {t_release - 20e-12:.6g} {{vdd}} "
            f"{t_release + 20e-12:.6g} 0)")


def rising_edges(t: np.ndarray, v: np.ndarray, level: float) -> np.ndarray:
    """Times where V rises through LEVEL, interpolated linearly."""
    above = v >= level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def judge_lock(data: Path, vdd: float, tref: float, t_from: float = 0.0) -> dict[str, float]:
    """Lock and the divided phase error from the waveforms of one loop run, from the reference's
    first edge after T_FROM."""
    arr = np.loadtxt(data, skiprows=1)
    t, ref, div, vctrl = arr[:, 0], arr[:, 1], arr[:, 2], arr[:, 3]
    t_ref = rising_edges(t, ref, vdd / 2)
    t_ref = t_ref[t_ref >= t_from]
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
* Keep the default solver, because KLU finds no operating point for the whole top.
.options method=trap
vdd vdd 0 {{vdd}}
vddm vdd_mon 0 {{vdd}}
{ref_source(FREF_HZ, 2.5e-9)}vrst rst_n 0 {{vdd}}
vhold cp_hold 0 0
ven ring_en 0 pwl(0 {{vdd}} 0.05n {{vdd}} 0.07n 0 0.43n 0 0.45n {{vdd}})
vmen mon_en 0 {{vdd}}
vchop mon_chop 0 pulse(0 {{vdd}} 15n 20p 20p 10n 20n)
vstb cmp_strobe 0 pulse(0 {{vdd}} 5n 20p 20p 2.5n 5n)
{band_sources(band)}{lcs}
xtop ref_clk rst_n bd0 bd1 bd2 bd3 cp_hold ring_en 0 mon_en mon_chop lc0 lc1 lc2 lc3 lc4 lc5 lc6
+ cmp_strobe ck0p ck0n ck90p ck90n ck180p ck180n ck270p ck270n div_clk clk_q cmp_out dir dir_n
+ vwin_lo vwin_hi trim_lo trim_hi vctrl vdd vdd_mon 0 pll_top
.ic v(vctrl)={vc_start:.4f}{div_start("xtop.xcore.xdiv", set())}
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


def pump_probes() -> list[str]:
    """The pump's dump and trim nodes where its netlist has them, saved for the step's charge."""
    source = os.environ.get("SIGNOFF_NETLIST") or str(spice.IP / "cp.sp")
    found = re.search(r"(?ms)^\.subckt\s+cp\s.*?^\.ends", Path(source).read_text())
    if not found:
        raise spice.SimError(f"{source}: no .subckt cp")
    words = set(re.findall(r"[\w.]+", found.group(0).lower()))
    return [f"v(xtop.xcp.{node})" for node in ("dump", "vtr") if node in words]


def loop_control(corner: spice.Corner, saves: str, step: str) -> str:
    """One transient from t = 0. Paused at T_PAUSE, it measures the held ring, sets the reference
    to the ring's frequency over N with its edges PHASE_STEP_PS ahead of the next divided edge and
    releases cp_hold half a period after that edge. It then runs FIRST_PIECE reference cycles,
    reporting every PIECE, and PIECE more at a time until the divided error moved less than
    SETTLE_SPAN_PS over its last SETTLE_EDGES edges, or MAX_CYCLES were run. A run of C cycles
    ends half a period after reference edge C - 1."""
    vdd = corner.vdd
    half = vdd / 2
    t_from = READ_FROM
    # Count the tap's crossings for the slowest ring the reference range allows, with 0.5 ns spare.
    count = int(0.5 * (T_PAUSE - READ_FROM - 0.5e-9) * N_DIV * FREF_RANGE_HZ[0])
    lead = PHASE_STEP_PS * 1e-12
    edge = T_EDGE_REF
    tmax = T_PAUSE + (MAX_CYCLES + 4) / FREF_RANGE_HZ[0]
    if FIRST_PIECE % PIECE:
        raise spice.SimError(f"the first piece ({FIRST_PIECE}) is not a whole number of pieces ({PIECE})")
    return f""".control
save {saves}
stop when time > {T_PAUSE:.6g}
tran {step} {tmax:.6g} 0 {step}

* measure the held ring and the last divided edge
let ckd = v(ck0p) - v(ck0n)
meas tran tfirst trig ckd val=0 rise=1 td={t_from:.6g} targ ckd val=0 rise={count + 1} td={t_from:.6g}
meas tran tsecond trig ckd val=0 rise={count + 1} td={t_from:.6g} targ ckd val=0 rise={2 * count + 1} td={t_from:.6g}
meas tran dlast when v(div_clk)={half} rise=last
let fring = {2 * count} / (tfirst + tsecond)
let fdrift = {count} / tsecond - {count} / tfirst
let tref = {N_DIV} / fring
let dnext = dlast + tref
if dnext - {lead + edge / 2:.6g} < {T_PAUSE + 0.1e-9:.6g}
  let dnext = dnext + tref
end
let tfirstref = dnext - {lead:.6g}
let trel = dnext + tref / 2
let tedge0 = tfirstref + tref
let stops = 1
echo "RESULT f_ring $&fring"
echo "RESULT f_drift $&fdrift"
echo "RESULT t_ref $&tref"
echo "RESULT t_first $&tfirstref"
echo "RESULT t_release $&trel"
let fghz = fring / 1e9
let fmhz = 1e-6 / tref
let tns = trel * 1e9
echo "loop: held, the ring runs $&fghz GHz: reference $&fmhz MHz, release at $&tns ns"

* release only with a reference inside the range
if (tref ge {1 / FREF_RANGE_HZ[1]:.9g}) & (tref le {1 / FREF_RANGE_HZ[0]:.9g})

  * reference at the ring's frequency over N, ahead of the next divided edge
  let tdref = tfirstref - {edge / 2:.6g}
  let pwref = tref / 2 - {edge:.6g}
  let tdhold = trel - 20p
  alter @vrefs[pulse] = [ 0 {vdd} $&tdref {edge:.6g} {edge:.6g} $&pwref $&tref ]
  alter @vhold[pulse] = [ {vdd} 0 $&tdhold 40p 40p 1 2 ]

  * run by pieces, testing the last edges from the first piece's end
  let cycles = 0
  let pieces = 0
  let settled = 0
  while 1
    let cycles = cycles + {PIECE}
    let tnext = tedge0 + (cycles - 0.5) * tref
    delete all
    stop when time > $&tnext
    resume
    let stops = stops + 1
    if cycles < {FIRST_PIECE}
      let tw = tedge0 + (cycles - 1.5) * tref
      meas tran tr when v(ref_clk)={half} rise=1 td=$&tw
      meas tran tv when v(div_clk)={half} rise=1 td=$&tw
      let e = (tv - tr) * 1e12
      let tns = tr * 1e9
      echo "loop: $&cycles cycles after the release, divided error $&e ps at $&tns ns"
    else
      let pieces = pieces + 1
      let lo = 1
      let hi = -1
      let j = cycles - {SETTLE_EDGES}
      while j < cycles
        let tw = tedge0 + (j - 0.5) * tref
        meas tran tr when v(ref_clk)={half} rise=1 td=$&tw
        meas tran tv when v(div_clk)={half} rise=1 td=$&tw
        let e = tv - tr
        if e < lo
          let lo = e
        end
        if e > hi
          let hi = e
        end
        let j = j + 1
      end
      let span = (hi - lo) * 1e12
      echo "loop: $&cycles cycles after the release, error spanned $&span ps over the last {SETTLE_EDGES} edges"
      if span < {SETTLE_SPAN_PS}
        let settled = 1
        break
      end
      if cycles >= {MAX_CYCLES}
        break
      end
    end
  end

  * supply current over the lock window
  let tend = time[length(time) - 1]
  let tfrom = tend - {LOCK_WINDOW} * tref
  meas tran idd avg i(vdd) from=$&tfrom to=$&tend
  echo "RESULT idd $&idd"
  echo "RESULT cycles $&cycles"
  echo "RESULT pieces $&pieces"
  echo "RESULT settled $&settled"
  echo "RESULT span_ps $&span"
end
echo "RESULT stops $&stops"
set wr_singlescale
set wr_vecnames
wrdata loop.dat {saves.replace(" i(vdd)", "")}
.endc
.end
"""


def loop_run(corner: spice.Corner, band: int, behave: set[str], work: Path) -> tuple[dict[str, float], float]:
    """The loop held while the ring starts, then released with the reference PHASE_STEP_PS ahead
    and run by count until settled, in one transient. Its figures, and ngspice's CPU seconds."""
    deck = loop_deck(corner, band, behave, T_PAUSE, ref_source(F_HELD_REF_HZ, 1e-9), hold_source(None),
                     None, None)
    head, control = deck.split(".control", 1)
    head = head.replace("* control\n", C1_TRACK + "* control\n")
    saves = re.search(r"(?m)^save (.*)$", control).group(1)
    probes = ["v(xtop.vvar)", "v(xtop.up)", "v(xtop.dn)"] + (pump_probes() if "cp" not in behave else [])
    saves = saves.replace(" i(vdd)", "") + " " + " ".join(probes) + " i(vdd)"
    step = re.search(r"(?m)^tran (\S+) ", control).group(1)
    res, cpu = spice.run(head + loop_control(corner, saves, step), work / "run", 3 * 3600,
                         ["f_ring", "f_drift", "t_ref", "t_first", "t_release"], stops="stops",
                         echo="loop:", cpu=True)
    fref = 1 / res["t_ref"]
    if not FREF_RANGE_HZ[0] <= fref <= FREF_RANGE_HZ[1]:
        raise spice.SimError(f"band {band} runs at {res['f_ring'] / 1e9:.4f} GHz with vctrl held: a reference "
                             f"of {fref / 1e6:.2f} MHz, outside 195-205 MHz; choose another preset band")
    missing = [name for name in ("idd", "cycles", "pieces", "settled", "span_ps") if name not in res]
    if missing:
        raise spice.SimError(f"{work / 'run'}: measures failed or missing: {', '.join(missing)}")
    return res, cpu


def held_figures(res: dict[str, float], data: Path) -> dict[str, float]:
    """The held ring's figures from the run, and vctrl and C1 over the last nanosecond before
    cp_hold falls."""
    arr = np.loadtxt(data, skiprows=1, usecols=(0, 3, 6))
    t_end = res["t_release"] - 20e-12
    last = (arr[:, 0] > t_end - 1e-9) & (arr[:, 0] <= t_end)
    if np.count_nonzero(last) < 10:
        raise spice.SimError(f"{data}: no held waveform before the release at {res['t_release'] * 1e9:.3f} ns")
    t = arr[last, 0]
    vctrl, vc1 = (float(np.trapezoid(arr[last, k], t) / (t[-1] - t[0])) for k in (1, 2))
    return {"f_held_hz": res["f_ring"], "drift_hz": res["f_drift"], "fref_hz": 1 / res["t_ref"],
            "vctrl_held_v": vctrl, "vc1_held_v": vc1, "t_first": res["t_first"],
            "t_release": res["t_release"]}


def settled_figures(phase_csv: Path, t_release: float, cycles: int) -> dict[str, float]:
    """Of the reference edges after the release: their count, the divided error's span over the
    last SETTLE_EDGES and its mean there, which is the settled phase error."""
    arr = np.loadtxt(phase_csv, delimiter=",", ndmin=2)
    if arr.shape[1] != 2 or not np.all(np.isfinite(arr)):
        raise spice.SimError(f"{phase_csv}: garbled phase error table")
    after = arr[arr[:, 0] > t_release, 1]
    if len(after) != cycles:
        raise spice.SimError(f"{phase_csv}: {len(after)} reference edges after the release, "
                             f"{cycles} cycles run")
    last = after[-SETTLE_EDGES:]
    return {"edges": float(len(after)), "span_ps": float(last.max() - last.min()), "mean_ps": float(last.mean())}


def model_bench():
    """The model bench's script as a module (its name would hide the model package)."""
    spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).with_name("model.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def model_error_pct(phase_csv: Path, held: dict[str, float], params, band: int, cycles: int) -> float:
    """Largest difference of the transistor loop's divided phase error at every reference edge
    after the release from the model's, fitted at the same corner, as a share of the step. The
    model starts from the transistors' first error after the release (the 50 ps step less the
    ring's drift since the read) at the held vctrl and reference frequency."""
    from model.loop import static_phase_error_s, step_response

    arr = np.loadtxt(phase_csv, delimiter=",", ndmin=2)
    after = arr[arr[:, 0] > held["t_release"], 1]
    if len(after) != cycles:
        raise spice.SimError(f"{phase_csv}: {len(after)} reference edges after the release, {cycles} cycles run")
    offset_ps = static_phase_error_s(params, held["vctrl_held_v"]) * 1e12
    model = step_response(params, band, held["vctrl_held_v"], after[0] - offset_ps, cycles, held["fref_hz"])
    diff = np.abs(after - model)
    worst = int(np.argmax(diff))
    print("loop: model against transistors, divided phase error (ps) every 4th edge:\n"
          + "\n".join(f"  {k:3d} {after[k]:8.2f} {model[k]:8.2f}" for k in range(0, cycles, 4))
          + f"\nloop: first error {after[0]:.2f} ps, the model's static error {offset_ps:.2f} ps, largest "
          f"difference {diff[worst]:.2f} ps at edge {worst}", flush=True)
    # as a share of the step the transistors got, where the ring's drift made it smaller
    return float(diff.max() / min(PHASE_STEP_PS, abs(after[0])) * 100)


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--behave", default="", help="comma list of blocks to swap for stand-ins, or 'all'")
    ap.add_argument("--band", type=int, default=PRESET_BAND)
    ap.add_argument("--no-top", action="store_true", help="skip the whole-top run (development)")
    args = ap.parse_args()
    behave = set(BEHAVE) if args.behave == "all" else {b for b in args.behave.split(",") if b}
    unknown = behave - set(BEHAVE)
    if unknown:
        ap.error(f"no stand-in for {', '.join(sorted(unknown))}")
    corner = spice.corner_from_env()
    work = spice.work_dir("loop")
    cpu0 = os.times()
    wall0 = time.time()

    # run the fit and the whole top beside the loop run
    workers = max(1, int(os.environ.get("BENCH_JOBS", "2")))
    side = {}
    if not behave:
        side["fitted"] = (model_bench().fit, (corner, work / "model", max(1, workers - 2)),
                          {"bands": [args.band], "noise": False})
    if not args.no_top and not behave:
        side["top"] = (spice.run, (top_deck(corner, args.band, 0.6), work / "top", 3600,
                                   ["imon", "idd", "vdir", "vdirn"]), {})
    with cf.ThreadPoolExecutor(max_workers=max(1, workers - 1)) as pool:
        # With BENCH_JOBS=1 they run after the loop run instead, one at a time.
        started = {name: pool.submit(fn, *a, **kw) for name, (fn, a, kw) in side.items()} if workers > 1 else {}

        def side_result(name: str):
            if name not in side:
                return None
            if name in started:
                return started[name].result()
            fn, a, kw = side[name]
            return fn(*a, **kw)

        print(f"loop: corner {corner.name}, band {args.band}: held from t = 0, the ring read from "
              f"{READ_FROM * 1e9:.1f} to {T_PAUSE * 1e9:.1f} ns, then released and run in pieces ({FIRST_PIECE} "
              f"reference cycles, then {PIECE} at a time) until the divided error moves less than "
              f"{SETTLE_SPAN_PS:.0f} ps over {SETTLE_EDGES - 1} cycles, at most {MAX_CYCLES} cycles; stand-ins: "
              f"{', '.join(sorted(behave)) or 'none'}", flush=True)
        res, cpu_run = loop_run(corner, args.band, behave, work)
        held = held_figures(res, work / "run" / "loop.dat")
        print(f"loop: held at {held['vctrl_held_v']:.4f} V (C1 {held['vc1_held_v']:.4f} V) the ring ran "
              f"{held['f_held_hz'] / 1e9:.5f} GHz (drift {held['drift_hz'] / 1e6:+.2f} MHz between the halves of "
              f"the read): reference {held['fref_hz'] / 1e6:.4f} MHz, {PHASE_STEP_PS:.0f} ps ahead of the divided "
              f"edge at {(held['t_first'] * 1e9 + PHASE_STEP_PS * 1e-3):.4f} ns; release at "
              f"{held['t_release'] * 1e9:.4f} ns", flush=True)
        spice.emit("f_held_ghz", held["f_held_hz"] / 1e9)
        spice.emit("f_drift_held_mhz", held["drift_hz"] / 1e6)
        spice.emit("fref_mhz", held["fref_hz"] / 1e6)
        spice.emit("vctrl_held_v", held["vctrl_held_v"])

        cycles = int(res["cycles"])
        tref = 1 / held["fref_hz"]
        fig = judge_lock(work / "run" / "loop.dat", corner.vdd, tref, held["t_first"] - tref / 4)
        tail = settled_figures(work / "run" / "phase_error.csv", held["t_release"], cycles)
        # Judge by the waveform's span. The run's own test, which stops the transient, reads its
        # measures to about 0.1 ps (0.300 against 0.180 ps on the tt run of 53f6e35).
        settled = tail["span_ps"] < SETTLE_SPAN_PS
        print(f"loop: the run's own settling test read {res['span_ps']:.3f} ps", flush=True)
        print(f"loop: {cycles} reference cycles run in {int(res['pieces'])} pieces, the divided error's span "
              f"over the last {SETTLE_EDGES - 1} cycles {tail['span_ps']:.3f} ps "
              f"({'settled' if settled else 'not settled'}); phase error is their mean", flush=True)
        p_core_mw = -res["idd"] * corner.vdd * 1e3
        spice.emit("cycles_run", cycles)
        spice.emit("settle_span_ps", tail["span_ps"])
        spice.emit("settled", 1.0 if settled else 0.0)
        spice.emit("locked", fig["locked"])
        spice.emit("phase_err_ps", abs(tail["mean_ps"]))
        spice.emit("phase_err_signed_ps", tail["mean_ps"])
        spice.emit("phase_spread_ps", fig["phase_spread_ps"])
        spice.emit("lock_time_ns", fig["lock_time_ns"] - held["t_release"] * 1e9)
        spice.emit("vctrl_final_v", fig["vctrl_final_v"])
        spice.emit("power_loop_run_mw", p_core_mw)
        fitted = side_result("fitted")
        if fitted is not None:
            params, _ = fitted
            err = model_error_pct(work / "run" / "phase_error.csv", held, params, args.band, cycles)
            spice.emit("model_err_pct", err)
        top = side_result("top")
        if top is not None:
            p_mon_mw = -top["imon"] * corner.vdd * 1e3
            spice.emit("power_monitor_mw", p_mon_mw)
            spice.emit("power_mw", -(top["idd"] + top["imon"]) * corner.vdd * 1e3)
            forward = top["vdir"] > corner.vdd / 2 and top["vdirn"] < corner.vdd / 2
            spice.emit("direction", 1.0 if forward else 0.0)
    cpu1 = os.times()
    cpu = (cpu1.children_user + cpu1.children_system) - (cpu0.children_user + cpu0.children_system)
    print(f"loop: ngspice CPU {cpu:.0f} s in all, {cpu_run:.0f} s of it the loop run; wall "
          f"{time.time() - wall0:.0f} s", flush=True)
    if not settled:
        print(f"loop bench failed: the step did not settle within {MAX_CYCLES} reference cycles "
              f"(span {tail['span_ps']:.3f} ps over the last {SETTLE_EDGES - 1})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimError as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
