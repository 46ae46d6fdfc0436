"""Feedback divider bench"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spice  # noqa: E402
from benches.waves import crossings, read_waves  # noqa: E402

OUT = spice.ROOT / "build" / "div"

AMP = 0.5            # V a side, nearly rail to rail as on the ring
R_SRC = 25           # ohm a side, the ring conductor's source impedance
C_TAP = "138f"       # distribution 100, wiring 5, samplers 17, XOR 16 fF
STEPS = 60           # time steps an input cycle
PERIOD_TOL = 0.05    # every output period within 5 % of N input periods
SWING_MIN = 0.2      # V, least peak-to-peak differential swing of the divide-by-2

# Start the divider off its balanced state: a noiseless simulator holds a symmetric latch pair
# at balance forever. The node is the master latch's inverted output.
IC_NODE = "mn"
IC_VOLTS = 0.7       # below the load's low level, so the master starts with mn low

# blocks around the drawn divider, from ip/
DRAWN_NEIGHBOURS = ["tap_buf", "cml2cmos", "tspc_div2", "bias"]

FRONT = """* bias through the bias block
xbias vbn vmid vvar vref_lo vref_hi vdd 0 bias

* ring conductors of cell 0 through their source impedance
vsp sp 0 sin({vcm} {amp} {f} 0 0 0)
vsn sn 0 sin({vcm} {amp} {f} 0 0 180)
rsp sp rp {rsrc}
rsn sn rn {rsrc}

* supplies, the DUT on its own
vsup vdd 0 {{vdd}}
vdut vddd 0 {{vdd}}

* 0 degree tap buffer with its stated load
xbuf rp rn tp tn vbn vdd 0 tap_buf
ctp tp 0 {ctap}
ctn tn 0 {ctap}
"""


# edges

def periods_ok(edges: np.ndarray, period: float, count: int, tol: float = PERIOD_TOL) -> bool:
    """The last COUNT periods between EDGES all lie within TOL of PERIOD."""
    if len(edges) < count + 1:
        return False
    p = np.diff(edges[-(count + 1):])
    return bool(np.all(np.abs(p / period - 1) <= tol))


def preceding(edges: np.ndarray, t: float) -> float:
    """The last of EDGES before T."""
    before = edges[edges < t]
    if not len(before):
        raise spice.SimError(f"no edge before {t:.4g} s")
    return float(before[-1])


def chain_delay(t_out: float, stages: list[np.ndarray]) -> float:
    """Delay from the input edge that starts an output edge at T_OUT to that edge.

    STAGES lists each stage's triggering edges from the output back to the input, and each
    stage's edge is the last edge of the stage before it that precedes it.
    """
    t = t_out
    for edges in stages:
        t = preceding(edges, t)
    return t_out - t


# decks

def front(c: spice.Corner, f: float, amp: float = AMP, vcm: float | None = None) -> str:
    """Bias, the ring's cell 0 as two sines of AMP a side about VCM (default vdd/2), and the tap buffer."""
    return FRONT.format(f=f, amp=amp, vcm="{vdd/2}" if vcm is None else vcm, rsrc=R_SRC, ctap=C_TAP)


def start(path: str, ic: bool) -> str:
    return f".ic v({path}.{IC_NODE})={IC_VOLTS}\n" if ic else "* no initial condition on the divider\n"


def deck_div2(c: spice.Corner, f: float, ic: bool = True, ncyc: int = 128, drawn: bool = False) -> str:
    """Deck of the divide-by-2 and its next stage.

    With DRAWN the divider's outputs abut cml2cmos with no stated wire load, and the blocks
    around it come from ip/, because signoff's netlist holds the divider alone."""
    per = 1 / f
    step = per / STEPS
    blocks = spice.blocks(own=DRAWN_NEIGHBOURS) if drawn else spice.blocks()
    wires = "" if drawn else "cw1 outp 0 3f\ncw2 outn 0 3f\n"
    return f"""* feedback divider bench: cml_div2 at {c.name}, {f/1e9:.2f} GHz
{spice.header(c)}{blocks}
.option method=trap
{front(c, f)}
* DUT, its input current read through vcin
vcin tp tpd 0
xdiv tpd tn outp outn vbn vddd 0 cml_div2

* next stage and div32's stated wire loads
{wires}xc2c outp outn ck vbn vdd 0 cml2cmos
cw3 ck 0 3f
xt1 ck q1 vdd 0 tspc_div2
cw4 q1 0 2f
{start('xdiv', ic)}
.control
  tran {step:.4g} {ncyc * per:.6g} 0 {step:.4g}
  meas tran iavg avg i(vdut) from={ncyc * per / 2:.6g} to={ncyc * per:.6g}
  let idd_ma = -1000*iavg
  echo "RESULT idd_ma $&idd_ma"

  * input capacitance from the quadrature fundamental
  let vc = v(tp)*cos(2*pi*{f}*time)
  let vs = v(tp)*sin(2*pi*{f}*time)
  let ic = i(vcin)*cos(2*pi*{f}*time)
  let is = i(vcin)*sin(2*pi*{f}*time)
  meas tran qc integ ic from={ncyc * per / 2:.6g} to={ncyc * per:.6g}
  meas tran qs integ is from={ncyc * per / 2:.6g} to={ncyc * per:.6g}
  meas tran qv integ vc from={ncyc * per / 2:.6g} to={ncyc * per:.6g}
  meas tran qw integ vs from={ncyc * per / 2:.6g} to={ncyc * per:.6g}
  let cin_ff = 1e15*(qc*qw-qs*qv)/(2*pi*{f}*(qv*qv+qw*qw))
  echo "RESULT cin_ff $&cin_ff"

  set wr_singlescale
  set wr_vecnames
  wrdata wave.dat v(tp) v(tn) v(outp) v(outn) v(ck)
.endc
.end
"""


def deck_tspc(c: spice.Corner, f: float, ncyc: int = 24) -> str:
    """One tspc_div2 clocked through an inverter of cml2cmos's output size, loaded by the next."""
    per = 1 / f
    step = per / 100
    edge = min(30e-12, per / 4)
    return f"""* feedback divider bench: tspc_div2 at {c.name}, {f/1e9:.2f} GHz clock
{spice.header(c)}{spice.blocks()}
.option method=trap
vsup vdd 0 {{vdd}}
vdut vddd 0 {{vdd}}

* clock through a driver of cml2cmos's output size
vck ckb0 0 pulse({{vdd}} 0 {per / 4:.4g} {edge:.3g} {edge:.3g} {per / 2 - edge:.4g} {per:.4g})
rck ckb0 ckb 200
xdn ck ckb 0 0 sg13_lv_nmos w=2u l=0.13u
xdp ck ckb vdd vdd sg13_lv_pmos w=5u l=0.13u
cw3 ck 0 3f

* DUT
xt ck q vddd 0 tspc_div2
cw4 q 0 2f
xl q q2 vdd 0 tspc_div2

.control
  tran {step:.4g} {ncyc * per:.6g} 0 {step:.4g}
  meas tran iavg avg i(vdut) from={ncyc * per / 2:.6g} to={ncyc * per:.6g}
  let idd_ua = -1e6*iavg
  echo "RESULT idd_ua $&idd_ua"
  set wr_singlescale
  set wr_vecnames
  wrdata wave.dat v(ck) v(q)
.endc
.end
"""


def deck_div32(c: spice.Corner, f: float, ic: bool = True, nout: int = 6, amp: float = AMP,
               vcm: float | None = None) -> str:
    """The whole divider from the 0 degree tap buffer, the ring's conductors AMP a side about VCM;
    div_clk drives the PFD's div input."""
    per = 1 / f
    step = per / 50
    tstop = nout * 32 * per
    return f"""* feedback divider bench: div32 at {c.name}, {f/1e9:.2f} GHz
{spice.header(c)}{spice.blocks(["div32"], stdcells=True)}
.option method=trap
{front(c, f, amp, vcm)}
* DUT
xdiv tp tn div_clk vbn vddd 0 div32

* next stage, the PFD with ref held low
xpfd 0 div_clk up upb dn dnb vdd 0 pfd
{start('xdiv.xd2', ic)}
.control
  tran {step:.4g} {tstop:.6g} 0 {step:.4g}
  meas tran iavg avg i(vdut) from={tstop / 3:.6g} to={tstop:.6g}
  let idd_ma = -1000*iavg
  echo "RESULT idd_ma $&idd_ma"
  set wr_singlescale
  set wr_vecnames
  wrdata wave.dat v(tp) v(tn) v(xdiv.h2p) v(xdiv.h2n) v(xdiv.c2) v(xdiv.c4) v(xdiv.c8) v(xdiv.c16) v(div_clk)
.endc
.end
"""


# judging

def judge_div2(w: dict[str, np.ndarray], f: float, vdd: float) -> dict[str, float]:
    t = w["time"]
    vd = w["v(outp)"] - w["v(outn)"]
    late = t > t[-1] / 2
    swing = float(np.ptp(vd[late]))
    ok = periods_ok(crossings(t, vd, 0.0), 2 / f, 24) and swing >= SWING_MIN
    ck = w["v(ck)"]
    full = np.max(ck[late]) > 0.9 * vdd and np.min(ck[late]) < 0.1 * vdd
    ok_cmos = ok and full and periods_ok(crossings(t, ck, vdd / 2), 2 / f, 24)
    return {"divides": float(ok), "divides_cmos": float(ok_cmos), "swing_mv": 1000 * swing}


def judge_tspc(w: dict[str, np.ndarray], f: float, vdd: float) -> dict[str, float]:
    t, q = w["time"], w["v(q)"]
    late = t > t[-1] / 2
    full = np.max(q[late]) > 0.9 * vdd and np.min(q[late]) < 0.1 * vdd
    ok = full and periods_ok(crossings(t, q, vdd / 2), 2 / f, 6)
    return {"divides": float(ok)}


def judge_div32(w: dict[str, np.ndarray], f: float, vdd: float) -> dict[str, float]:
    t, out = w["time"], w["v(div_clk)"]
    late = t > t[-1] / 3
    full = np.max(out[late]) > 0.9 * vdd and np.min(out[late]) < 0.1 * vdd
    rises = crossings(t, out, vdd / 2)
    ok = full and periods_ok(rises, 32 / f, 3)
    res = {"divides": float(ok)}
    if ok:
        vin = w["v(tp)"] - w["v(tn)"]
        vh = w["v(xdiv.h2p)"] - w["v(xdiv.h2n)"]
        stages = [crossings(t, w[f"v(xdiv.{n})"], vdd / 2) for n in ("c16", "c8", "c4", "c2")]
        stages += [crossings(t, vh, 0.0), crossings(t, vin, 0.0, rising=False)]
        res["delay_ps"] = 1e12 * chain_delay(float(rises[-1]), stages)
    return res


KINDS = {"div2": (deck_div2, judge_div2, "idd_ma", "cin_ff"),
         "tspc": (deck_tspc, judge_tspc, "idd_ua"),
         "div32": (deck_div32, judge_div32, "idd_ma")}


def point(kind: str, c: spice.Corner, f: float, ic: bool = True) -> dict[str, float]:
    """One run at input frequency F: its figures, judged, and its CPU time."""
    make, judge, *need = KINDS[kind]
    folder = OUT / c.name / f"{kind}_{f / 1e9:.3f}{'' if ic else '_noic'}"
    before = os.times()
    deck = make(c, f) if kind == "tspc" else make(c, f, ic=ic)
    res = spice.run(deck, folder, timeout_s=1800, need=need)
    after = os.times()
    res.update(judge(read_waves(folder / "wave.dat"), f, c.vdd))
    res["cpu_s"] = (after.children_user + after.children_system
                    - before.children_user - before.children_system)
    return res


def sweep(kind: str, c: spice.Corner, points_ghz: list[float], fails_allowed: int = 2) -> float:
    """Step the input frequency up until FAILS_ALLOWED points have failed; the highest frequency
    that divides with every point below it passing."""
    f_max, fails = 0.0, 0
    for f in points_ghz:
        r = point(kind, c, f * 1e9)
        print(f"{kind} {c.name} {f:.2f} GHz {'ok' if r['divides'] else 'fails'} "
              + " ".join(f"{k}={v:.4g}" for k, v in sorted(r.items())), flush=True)
        if not r["divides"]:
            fails += 1
        elif fails == 0:
            f_max = f
        if fails >= fails_allowed:
            break
    return f_max


def grid(first: list[float], step: float, stop: float) -> list[float]:
    """FIRST, then steps of STEP up to STOP."""
    return first + list(np.arange(first[-1] + step, stop + 1e-9, step))


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(description="feedback divider bench")
    ap.add_argument("kind", choices=sorted(KINDS) + ["fmax", "start"])
    ap.add_argument("--corner", help="a corner of the locked limits file (default $CORNER, else tt)")
    ap.add_argument("--ghz", type=float, nargs="*", default=[6.4])
    args = ap.parse_args(argv)
    c = spice.limits_corner(args.corner) if args.corner else spice.corner_from_env()
    c.seed = c.seed or os.environ.get("SEED", "")
    failed = False

    # fixed points
    if args.kind in KINDS:
        for ghz in args.ghz:
            r = point(args.kind, c, ghz * 1e9)
            failed |= not r["divides"]
            print(f"{args.kind} {c.name} {ghz:.2f} GHz {'ok' if r['divides'] else 'FAIL'}", flush=True)
            for name, value in sorted(r.items()):
                spice.emit(f"{args.kind}.{name}", value)

    # start without the bench's initial condition
    elif args.kind == "start":
        for kind in ("div2", "div32"):
            r = point(kind, c, 6.4e9, ic=False)
            print(f"{kind} {c.name} 6.40 GHz without .ic: {'divides' if r['divides'] else 'hangs'}",
                  flush=True)
            spice.emit(f"{kind}.divides_without_ic", r["divides"])

    # highest input frequency of each level
    else:
        f2 = sweep("div2", c, grid([5.5, 6.0, 6.4, 7.0, 7.5], 0.25, 14.0))
        ft = sweep("tspc", c, grid([3.0], 0.25, 9.0))
        f32 = sweep("div32", c, grid([5.5, 6.4, 7.0, 7.5], 0.5, 14.0), fails_allowed=1)
        spice.emit("div2.f_max_ghz", f2)
        spice.emit("tspc.f_max_ghz", ft)
        spice.emit("div32.f_max_ghz", f32)
        failed = min(f2, f32) < 7.5 or ft < 4.0
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except spice.SimError as exc:
        print("FAIL", exc, flush=True)
        sys.exit(2)
