"""Ring direction bench"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import spice  # noqa: E402
import osc  # noqa: E402
from blk_ring_start import blocks_with, scaled_start  # noqa: E402

OUT = spice.ROOT / "build" / "ring" / "direction"
T_KICK_NS = 0.3
C_DIST_F = 100e-15
SETTLE_NS = {"tt": 3.5, "ff": 3.0, "ss": 6.5}


def sampler_deck(corner: spice.Corner, band: int, vctrl: float, backward: bool) -> str:
    """The ring held enabled and balanced, started by two bench kicks phased for one direction."""
    f_hz = 6.5e9
    quarter_ns = 0.25e9 / f_hz
    t_stop = T_KICK_NS + SETTLE_NS[corner.process] + 0.6
    bits = "\n".join(f"vbd{k} bd{k} 0 {{{'vdd' if (band >> k) & 1 else 0}}}" for k in range(4))

    # kick a0, then a4 a quarter period later (forward) or b4 (backward, across the crossover)
    second = "t4n" if backward else "t4p"
    twin = "t4p" if backward else "t4n"
    pulse = "pwl(0 0 {t0}n 0 {t1}n {{vdd}} {t2}n {{vdd}} {t3}n 0)"
    kicks = []
    for name, node, twin_node, start in (("k0", "t0p", "t0n", T_KICK_NS),
                                         ("k4", second, twin, T_KICK_NS + quarter_ns)):
        src = pulse.format(t0=f"{start:.4f}", t1=f"{start + 0.03:.4f}", t2=f"{start + 0.07:.4f}",
                           t3=f"{start + 0.10:.4f}")
        kicks += [f"v{name} g{name}s 0 {src}", f"r{name} g{name}s g{name} 200",
                  f"xm{name} {node} g{name} 0 0 sg13_lv_nmos w=16u l=0.13u ng=4",
                  f"xm{name}d {twin_node} 0 0 0 sg13_lv_nmos w=16u l=0.13u ng=4"]
    t_read = t_stop - 0.3
    return f"""* direction samplers on a forced {'backward' if backward else 'forward'} wave, band {band}, corner {corner.name}
{spice.header(corner)}{spice.blocks(['rtwo_ring'])}
.options method=trap

* supplies, bits and control
* Hold ring_en high, so the ring's own kicks never fire.
vdd vdd 0 {{vdd}}
{bits}
vctl vctrl 0 {vctrl}
ven ring_en 0 {{vdd}}

* bench kicks, with off twins so both conductors carry the same junction C
{chr(10).join(kicks)}

* bias, ring, buffers and their distribution loads
xbias vbn vmid vvar vref_lo vref_hi vdd 0 bias
xring t0p t0n t4p t4n vctrl vvar bd0 bd1 bd2 bd3 ring_en 0 vbn vdd 0 rtwo_ring
xb0   t0p t0n ck0p   ck0n   vbn vdd 0 tap_buf
xb180 t0n t0p ck180p ck180n vbn vdd 0 tap_buf
xb90  t4p t4n ck90p  ck90n  vbn vdd 0 tap_buf
xb270 t4n t4p ck270p ck270n vbn vdd 0 tap_buf
""" + "\n".join(f"cd{n} ck{n} 0 {C_DIST_F:.3g}" for n in
                ["0p", "0n", "90p", "90n", "180p", "180n", "270p", "270n"]) + f"""

* samplers as in pll_core, each tap drives one clock and one data port
xdir  ck90p ck90n ck0p  ck0n  dir   vbn vdd 0 dir_sampler
xdirn ck0p  ck0n  ck90p ck90n dir_n vbn vdd 0 dir_sampler

* stated divider, sampler and XOR ports, as pll_core states them
cdv0p ck0p 0 15f
cdv0n ck0n 0 15f
""" + "\n".join(f"cdv{n} ck{n} 0 15f" for n in ["90p", "90n", "180p", "180n", "270p", "270n"]) + "\n" + \
        "\n".join(f"csm{n} ck{n} 0 10f" for n in ["180p", "180n", "270p", "270n"]) + "\n" + \
        "\n".join(f"cxr{n} ck{n} 0 16f" for n in ["0p", "0n", "90p", "90n", "180p", "180n", "270p", "270n"]) + f"""

.control
save v(t0p) v(t0n) v(t4p) v(t4n) v(dir) v(dir_n)
tran {osc.T_STEP_PS}p {t_stop:.3f}n 0 {osc.T_STEP_PS}p
let d0 = v(t0p) - v(t0n)
let d4 = v(t4p) - v(t4n)
meas tran ta when d0=0 rise=1 td={t_read - 0.3:.3f}n
meas tran tb when d0=0 rise=2 td={t_read - 0.3:.3f}n
meas tran t4 when d4=0 rise=1 td=$&ta
let lag = 360 * (t4 - ta) / (tb - ta)
meas tran qd avg v(dir) from={t_read:.3f}n to={t_stop:.3f}n
meas tran qn avg v(dir_n) from={t_read:.3f}n to={t_stop:.3f}n
echo "RESULT lag $&lag"
echo "RESULT dir_v $&qd"
echo "RESULT dirn_v $&qn"
.endc
.end
"""


def level(volts: float, vdd: float) -> int:
    """A sampler output as a logic level; a level between the rails is no reading."""
    if volts > 0.8 * vdd:
        return 1
    if volts < 0.2 * vdd:
        return 0
    raise spice.SimError(f"sampler output {volts:.3f} V is neither high nor low")


def samplers(corner: spice.Corner) -> int:
    """Forced forward and backward waves, and what the two samplers read."""
    readings = {}
    for name, backward in (("forward", False), ("backward", True)):
        print(f"direction {corner.name}: forced {name} wave", flush=True)
        folder = OUT / corner.name / f"forced_{name}"
        r = spice.run(sampler_deck(corner, 8, 0.6, backward), folder, need=["lag", "dir_v", "dirn_v"])
        runs = "backward" if not osc.forward(r["lag"]) else "forward"
        readings[name] = (level(r["dir_v"], corner.vdd), level(r["dirn_v"], corner.vdd))
        print(f"  lag {r['lag']:.0f} deg ({runs}), dir {r['dir_v']:.3f} V, dir_n {r['dirn_v']:.3f} V",
              flush=True)
        if runs != name:
            print(f"direction: the forced {name} wave ran {runs}", file=sys.stderr)
            return 1
    spice.emit("dir_forward", readings["forward"][0])
    spice.emit("dirn_forward", readings["forward"][1])
    spice.emit("dir_backward", readings["backward"][0])
    spice.emit("dirn_backward", readings["backward"][1])
    right = readings["forward"] == (1, 0) and readings["backward"] == (0, 1)
    spice.emit("direction_read", 1 if right else 0)
    return 0


def margin(corner: spice.Corner, bands: list[int], vctrls: list[float]) -> int:
    """Starts with the launch timing moved, with the alternate launch and from a cold ring."""
    cases = [("r0.7", 0.7, 1.0, 0, False), ("r1.3", 1.3, 1.0, 0, False),
             ("c0.7", 1.0, 0.7, 0, False), ("c1.3", 1.0, 1.3, 0, False),
             ("alt", 1.0, 1.0, 1, False), ("cold", 1.0, 1.0, 0, True)]
    settle = SETTLE_NS[corner.process]
    backward = []
    count = 0
    for name, scale_r, scale_c, alt, cold in cases:
        for band in bands:
            for vctrl in vctrls:
                folder = OUT / corner.name / f"{name}_b{band:02d}_{vctrl:.2f}"
                blocks = blocks_with(scaled_start(scale_r, scale_c), folder, ["rtwo_ring"])
                text = osc.deck(corner, band, [vctrl], settle, 4, blocks=blocks, alt=alt)
                if cold:
                    # hold the ring off at the operating point, then start it once
                    text = text.replace(text[text.index("ven ring_en_src"):text.index("\nren ")],
                                        f"ven ring_en_src 0 pwl(0 0 {osc.T_EN_NS - osc.T_EDGE_NS}n 0 "
                                        f"{osc.T_EN_NS}n {{vdd}})")
                r = spice.run(text, folder, need=osc.need(1))
                count += 1
                ok = osc.forward(r["lag_0"])
                print(f"{corner.name} {name} band {band} vctrl {vctrl:.2f}: lag {r['lag_0']:.0f} deg, "
                      f"{'forward' if ok else 'BACKWARD'}, f {r['f_0']:.4f} GHz, vpp {r['vpp_0']:.3f} V",
                      flush=True)
                if not ok:
                    backward.append((name, band, vctrl))
    print(f"direction {corner.name}: {count} starts, backward at {backward or 'none'}")
    spice.emit("margin_starts", count)
    spice.emit("margin_forward", 1 if not backward else 0)
    return 0


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("mode", choices=["samplers", "margin"])
    ap.add_argument("--bands", default="0,7,15")
    ap.add_argument("--vctrls", default="0.35,0.85")
    args = ap.parse_args()
    corner = spice.corner_from_env()
    try:
        if args.mode == "samplers":
            return samplers(corner)
        return margin(corner, [int(b) for b in args.bands.split(",")],
                      [float(v) for v in args.vctrls.split(",")])
    except spice.SimError as exc:
        print(f"direction: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
