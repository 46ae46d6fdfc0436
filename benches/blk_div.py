"""Designer bench of the feedback divider: cml_div2, cml2cmos, tspc_div2 and the div32 level.

Drive: an ideal differential sine about vdd/2 (the ring's common mode) at F_IN, amplitude 0.5 V a
side, into a tap_buf whose outputs carry 100 fF of distribution load each, as on the 0 degree tap.
vbn comes from an ideal unit-device diode fed 100 uA. Each DUT has its own supply source, so its
current is read alone.

    python3 benches/blk_div.py div2   [CORNER] [F_GHZ ...]   divide-by-2 (loaded by cml2cmos)
    python3 benches/blk_div.py c2c    [CORNER]               cml2cmos at 3.2 GHz from cml_div2
    python3 benches/blk_div.py tspc   [CORNER] [F_GHZ ...]   one tspc_div2 from an ideal rail clock
    python3 benches/blk_div.py div32  [CORNER] [F_GHZ ...]   the whole divider: div_clk
Output under build/cml/div/.
"""
from __future__ import annotations

import concurrent.futures as cf
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from blk_tap import VBN  # noqa: E402

OUT = spice.ROOT / "build" / "cml" / "div"
JOBS = int(os.environ.get("BENCH_JOBS", "2"))

FRONT = """* force: 0 degree tap, ideal sine into a tap_buf with its distribution load
vsp rp 0 sin({{vdd/2}} 0.5 {f} 0 0 0)
vsn rn 0 sin({{vdd/2}} 0.5 {f} 0 0 180)
vsup vdd 0 {{vdd}}
vdut vddd 0 {{vdd}}
{vbn}xbuf rp rn tp tn vbn vdd 0 tap_buf
ctp tp 0 100f
ctn tn 0 100f
"""


def _count_meas(sig: str, t0: float, m: int, name: str, lvl: str = "0") -> str:
    """Mean period of SIG over M rising crossings after t0 (SIG a vector name)."""
    return f"""  meas tran {name}_a when {sig}={lvl} rise=1 from={t0}
  meas tran {name}_b when {sig}={lvl} rise={m + 1} from={t0}
  let {name}_ps = 1e12*({name}_b-{name}_a)/{m}
  echo "RESULT {name}_ps $&{name}_ps"
"""


def _duty_meas(sig: str, t0: float) -> str:
    """Duty cycle of SIG (a vector) at the level vh, from the first rising crossing after t0."""
    return f"""  meas tran tr when {sig}=vh rise=1 from={t0}
  meas tran tf when {sig}=vh fall=1 from=tr
  meas tran tr2 when {sig}=vh rise=1 from=tf
  let duty_pct = 100*(tf-tr)/(tr2-tr)
  echo "RESULT duty_pct $&duty_pct"
"""


def _levels_meas(sig: str, t0, t1) -> str:
    """Highest and lowest level of SIG between t0 and t1."""
    return f"""  meas tran vmax max {sig} from={t0} to={t1}
  meas tran vmin min {sig} from={t0} to={t1}
  echo "RESULT vmax $&vmax"
  echo "RESULT vmin $&vmin"
"""


def _supply_meas(t0, t1, name: str = "idd_ma", scale: float = 1e3) -> str:
    """Mean current of the DUT's own supply source vdut between t0 and t1, scaled into NAME."""
    return f"""  let idut = -i(vdut)
  meas tran iavg avg idut from={t0} to={t1}
  let {name} = {scale:g}*iavg
  echo "RESULT {name} $&{name}"
"""


def deck_div2(c: spice.Corner, f: float) -> str:
    per = 1 / f
    ncyc = 48
    t0 = 16 * per
    step = per / 60
    load = "xc2c outp outn ck vbn vdd 0 cml2cmos\n" if (spice.IP / "cml2cmos.sp").exists() \
        else "cop outp 0 10f\ncon outn 0 10f\n"
    return f"""* blk_div div2 at {c.name}, {f/1e9:.2f} GHz
{spice.header(c)}{spice.blocks()}
.option method=trap
{FRONT.format(f=f, vbn=VBN)}
* DUT
vcin tp tpd 0
xdiv tpd tn outp outn vbn vddd 0 cml_div2
{load}
.control
  tran {step} {ncyc * per} 0 {step}
  let vdo = v(outp)-v(outn)
{_count_meas('vdo', t0, 12, 'tout')}
  let ratio = tout_ps/{per * 1e12}
  echo "RESULT ratio $&ratio"
  meas tran vmax max v(outp) from={t0} to={ncyc * per}
  meas tran vmin min v(outp) from={t0} to={ncyc * per}
  let swing_mv = 1000*(vmax-vmin)
  echo "RESULT swing_mv $&swing_mv"
  let vcc = v(tp)*sin(2*pi*{f}*time)
  let vss_ = v(tp)*cos(2*pi*{f}*time)
  let icc = i(vcin)*cos(2*pi*{f}*time)
  let iss = i(vcin)*sin(2*pi*{f}*time)
  meas tran qc integ icc from={t0} to={ncyc * per}
  meas tran qs integ iss from={t0} to={ncyc * per}
  meas tran qv integ vcc from={t0} to={ncyc * per}
  meas tran qw integ vss_ from={t0} to={ncyc * per}
  let cin_ff = 1e15*(qc*qv-qs*qw)/(2*pi*{f}*(qv*qv+qw*qw))
  echo "RESULT cin_ff $&cin_ff"
{_supply_meas(t0, ncyc * per)}.endc
.end
"""


def deck_c2c(c: spice.Corner, f: float) -> str:
    """cml2cmos on its own supply, fed by cml_div2 at f/2, loaded by a tspc_div2 (else 10 fF)."""
    per_o = 2 / f
    ncyc = 40
    t0 = 24 * per_o
    step = per_o / 200
    load = "xt ck q1 vdd 0 tspc_div2\n" if (spice.IP / "tspc_div2.sp").exists() else "cck ck 0 10f\n"
    return f"""* blk_div c2c at {c.name}, {f/2e9:.2f} GHz out
{spice.header(c)}{spice.blocks()}
.option method=trap
{FRONT.format(f=f, vbn=VBN)}
xdiv tp tn dp dn vbn vdd 0 cml_div2
* DUT
xc2c dp dn ck vbn vddd 0 cml2cmos
{load}
vck ckm 0 0
.control
  tran {step} {ncyc * per_o} 0 {step}
  let vh = {c.vdd}/2
{_count_meas('v(ck)', t0, 8, 'tck', 'vh')}
{_duty_meas('v(ck)', t0)}  meas tran t10 when v(ck)={0.1 * c.vdd} rise=1 from={t0}
  meas tran t90 when v(ck)={0.9 * c.vdd} rise=1 from=t10
  let trise_ps = 1e12*(t90-t10)
  echo "RESULT trise_ps $&trise_ps"
{_levels_meas('v(ck)', t0, ncyc * per_o)}{_supply_meas(t0, ncyc * per_o)}.endc
.end
"""


def deck_tspc(c: spice.Corner, f: float) -> str:
    """One tspc_div2 clocked by an ideal rail-to-rail clock at f (20 ps edges), loaded by another."""
    per = 1 / f
    ncyc = 24
    t0 = 8 * per
    step = per / 100
    return f"""* blk_div tspc at {c.name}, {f/1e9:.2f} GHz clock
{spice.header(c)}{spice.blocks()}
.option method=trap
vsup vdd 0 {{vdd}}
vdut vddd 0 {{vdd}}
vck ck 0 pulse(0 {{vdd}} {per / 4} 20p 20p {per / 2 - 20e-12} {per})
* DUT
xt ck q vddd 0 tspc_div2
xl q q2 vdd 0 tspc_div2
.control
  tran {step} {ncyc * per} 0 {step}
  let vh = {c.vdd}/2
{_count_meas('v(q)', t0, 6, 'tq', 'vh')}
  let ratio = tq_ps/{per * 1e12}
  echo "RESULT ratio $&ratio"
{_duty_meas('v(q)', t0)}  meas tran tck when v(ck)=vh rise=1 from={t0}
  meas tran tqq when v(q)=vh cross=1 from=tck
  let tcq_ps = 1e12*(tqq-tck)
  echo "RESULT tcq_ps $&tcq_ps"
{_levels_meas('v(q)', t0, ncyc * per)}{_supply_meas(t0, ncyc * per, 'idd_ua', 1e6)}.endc
.end
"""


def deck_div32(c: spice.Corner, f: float) -> str:
    """The whole divider from the 0 degree tap_buf; div_clk loaded by a PFD input (a kit DFF clock, 5 fF)."""
    per_o = 32 / f
    nout = 7
    t0 = 2 * per_o
    step = 1 / f / 50
    return f"""* blk_div div32 at {c.name}, {f/1e9:.2f} GHz in
{spice.header(c)}{spice.blocks(["div32"])}
.option method=trap
{FRONT.format(f=f, vbn=VBN)}
* DUT
xdiv tp tn div_clk vbn vddd 0 div32
cpfd div_clk 0 5f
.control
  tran {step} {nout * per_o} 0 {step}
  let vh = {c.vdd}/2
  meas tran r1 when v(div_clk)=vh rise=1 from={t0}
  meas tran r2 when v(div_clk)=vh rise=2 from={t0}
  meas tran r3 when v(div_clk)=vh rise=3 from={t0}
  meas tran r4 when v(div_clk)=vh rise=4 from={t0}
  meas tran f1 when v(div_clk)=vh fall=1 from=r1
  let n1 = (r2-r1)*{f}
  let n2 = (r3-r2)*{f}
  let n3 = (r4-r3)*{f}
  echo "RESULT n1 $&n1"
  echo "RESULT n2 $&n2"
  echo "RESULT n3 $&n3"
  let duty_pct = 100*(f1-r1)/(r2-r1)
  echo "RESULT duty_pct $&duty_pct"
  meas tran t10 when v(div_clk)={0.1 * c.vdd} rise=1 from={t0}
  meas tran t90 when v(div_clk)={0.9 * c.vdd} rise=1 from=t10
  let trise_ps = 1e12*(t90-t10)
  echo "RESULT trise_ps $&trise_ps"
{_levels_meas('v(div_clk)', t0, nout * per_o)}{_supply_meas('r1', 'r4')}.endc
.end
"""


def _judge(what: str, r: dict[str, float], f: float, vdd: float) -> bool:
    """Pass rules: the division is exact and the CMOS levels reach the rails."""
    if what in ("div2", "tspc") and abs(r["ratio"] - 2) > 1e-3:
        return False
    if what == "c2c" and (abs(r["tck_ps"] - 2e12 / f) > 0.5 or not 40 < r["duty_pct"] < 60):
        return False
    if what in ("tspc", "div32", "c2c") and (r["vmax"] < 0.9 * vdd or r["vmin"] > 0.1 * vdd):
        return False
    if what == "div32" and any(abs(r[k] - 32) > 0.01 for k in ("n1", "n2", "n3")):
        return False
    return True


def main(argv: list[str]) -> int:
    what = argv[0] if argv else "div2"
    corner = argv[1] if len(argv) > 1 else "tt"
    freqs = [float(x) * 1e9 for x in argv[2:]] or [5.5e9, 6.4e9, 7.5e9]
    c = spice.limits_corner(corner)
    make = {"div2": (deck_div2, ["ratio", "swing_mv", "idd_ma", "cin_ff"]),
            "c2c": (deck_c2c, ["tck_ps", "duty_pct", "trise_ps", "vmax", "vmin", "idd_ma"]),
            "tspc": (deck_tspc, ["ratio", "duty_pct", "tcq_ps", "vmax", "vmin", "idd_ua"]),
            "div32": (deck_div32, ["n1", "n2", "n3", "duty_pct", "trise_ps", "vmax", "vmin", "idd_ma"])}
    if what not in make:
        raise SystemExit(f"unknown bench {what}")
    deck, need = make[what]
    bad = 0
    with cf.ThreadPoolExecutor(max_workers=JOBS) as pool:
        futs = {f: pool.submit(spice.run, deck(c, f), OUT / f"{what}_{corner}_{f/1e9:.2f}", 3600, need)
                for f in freqs}
        for f, fut in futs.items():
            name = f"{what}_{corner}_{f/1e9:.2f}"
            try:
                r = fut.result()
            except spice.SimError as exc:
                bad += 1
                print(name, "FAIL", str(exc).splitlines()[0][-160:])
                continue
            ok = _judge(what, r, f, c.vdd)
            bad += not ok
            print(name, "ok" if ok else "FAIL", " ".join(f"{k}={v:.4g}" for k, v in sorted(r.items())))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
