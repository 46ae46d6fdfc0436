"""Tap port bench"""
from __future__ import annotations

import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import spice  # noqa: E402
from blk_dir import _cin  # noqa: E402
from reader import ReaderError, read_taps  # noqa: E402

OUT = spice.ROOT / "build" / "taps" / "ports"
F_HZ = 6.4e9
AMP = 0.5
N_CYC = 24
N_MEAS = 10

# Ports metered on the p side of each tap: (name, tap, deck lines with {p} for the metered node)
PORTS = [
    ("div0", "0", "xdiv {p} o0n div_clk vbn vdd 0 div32"),
    ("smpd0", "0", "xdira o90p o90n {p} o0n dir vbn vdd 0 dir_sampler"),
    ("smpc0", "0", "xdirb {p} o0n o90p o90n dir_n vbn vdd 0 dir_sampler"),
    ("xor0", "0", "xmon {p} o0n o90pq o90n mon_en 0 0 0 0 0 0 0 vdd 0 cmp_out vbn vdd 0 monitor"),
    ("xor90", "90", "vqx o90p o90pq 0"),
    ("divd90", "90", "xdd90 {p} o90n 0 div_dummy"),
    ("divd180", "180", "xdd180 {p} o180n 0 div_dummy"),
    ("divd270", "270", "xdd270 {p} o270n 0 div_dummy"),
    ("dird180", "180", "xsd180 {p} o180n 0 dir_dummy"),
    ("dird270", "270", "xsd270 {p} o270n 0 dir_dummy"),
    ("xord180", "180", "xxd180 {p} o180n 0 xor_dummy"),
    ("xord270", "270", "xxd270 {p} o270n 0 xor_dummy"),
]
C_WIRE = "5f"          # stated port wiring a side, every tap


def deck(c: spice.Corner, mon_en: bool = True) -> str:
    per = 1 / F_HZ
    t1 = N_CYC * per
    t0 = (N_CYC - N_MEAS) * per
    step = per / 60
    lines = []
    for name, tap, inst in PORTS:
        if name == "xor90":
            lines.append(inst)
            continue
        node = f"o{tap}p_{name}"
        lines += [f"vq{name} o{tap}p {node} 0", inst.format(p=node)]
    meters = "".join(_cin(f"o{tap}p", f"vq{name if name != 'xor90' else 'x'}", F_HZ, t0, t1, name)
                     for name, tap, _ in PORTS)
    delay = {"0": 0, "90": per / 4, "180": 0, "270": per / 4}
    sources = []
    for tap, sign in (("0", 1), ("90", 1)):
        sources += [f"vr{tap}p r{tap}p 0 sin({{vdd/2}} {sign * AMP} {F_HZ} {delay[tap]:.6g} 0 0)",
                    f"vr{tap}n r{tap}n 0 sin({{vdd/2}} {-sign * AMP} {F_HZ} {delay[tap]:.6g} 0 0)"]
    loads = "\n".join(f"cd{k} o{k} 0 100f\ncw{k} o{k} 0 {C_WIRE}" for k in
                      ["0p", "0n", "90p", "90n", "180p", "180n", "270p", "270n"])
    return f"""* blk_ports at {c.name}: tap loads, real ports and dummies, XOR {'on' if mon_en else 'off'}
{spice.header(c)}{spice.blocks(['div32', 'monitor'])}.option method=trap
* force tap cells, supply and bias
{chr(10).join(sources)}
vdd vdd 0 {{vdd}}
vmon mon_en 0 {'{vdd}' if mon_en else '0'}
ibn vdd vbn 100u
xmb vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u
* buffers, one per sense, as in pll_core
xb0   r0p r0n o0p   o0n   vbn vdd 0 tap_buf
xb180 r0n r0p o180p o180n vbn vdd 0 tap_buf
xb90  r90p r90n o90p  o90n  vbn vdd 0 tap_buf
xb270 r90n r90p o270p o270n vbn vdd 0 tap_buf
{loads}
* ports and dummies, p sides metered
{chr(10).join(lines)}
cq dir 0 2f
cqn dir_n 0 2f
ccmp cmp_out 0 2f
.control
  tran {step:.4g} {t1:.6g} 0 {step:.4g}
  set wr_singlescale
  wrdata taps.dat v(o0p) v(o0n) v(o90p) v(o90n) v(o180p) v(o180n) v(o270p) v(o270n)
{meters}
.endc
.end
"""


def main(corners: list[str]) -> int:
    mon = os.environ.get("PORTS_MON", "1") != "0"
    need = [f"{name}_ff" for name, _, _ in PORTS]
    jobs = {f"{name}{'' if mon else '_monoff'}": (deck(spice.limits_corner(name), mon), need)
            for name in corners}
    res = spice.run_many(jobs, OUT, workers=int(os.environ.get("BENCH_JOBS", "1")))
    per = 1 / F_HZ
    for run in sorted(res):
        r = res[run]
        print(f"# {run}: port C (fF, p side, large signal at 6.4 GHz)")
        for tap in ("0", "90", "180", "270"):
            parts = {n: r[f"{n}_ff"] for n, t, _ in PORTS if t == tap}
            print(f"  tap {tap:>3}: " + ", ".join(f"{n} {v:.2f}" for n, v in parts.items())
                  + f"; sum {sum(parts.values()):.2f}")
        try:
            rd = read_taps(OUT / run / "taps.dat", (N_CYC - N_MEAS) * per, N_CYC * per * 0.999)
        except ReaderError as exc:
            print(f"blk_ports: {exc}", file=sys.stderr)
            return 1
        print(f"  reader: direction {rd.direction}, worst {rd.worst_pair}, "
              + ", ".join(f"{p} {rd.rise_err_ps[p]:+.2f}/{rd.fall_err_ps[p]:+.2f}" for p in rd.pairs)
              + f", duty {rd.duty_min_pct:.2f}-{rd.duty_max_pct:.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or ["tt"]))
