"""Direction sampler bench"""
from __future__ import annotations

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from blk_tap import VBN  # noqa: E402

OUT = spice.ROOT / "build" / "cml" / "dir"


def _cin(port: str, src: str, f: float, t0: float, t1: float, name: str) -> str:
    """Capacitance of the fundamental of i(src) against v(port), over [t0, t1]."""
    return f"""  let vs_{name} = v({port})*sin(2*pi*{f}*time)
  let vc_{name} = v({port})*cos(2*pi*{f}*time)
  let is_{name} = i({src})*sin(2*pi*{f}*time)
  let ic_{name} = i({src})*cos(2*pi*{f}*time)
  meas tran a_{name} integ vs_{name} from={t0} to={t1}
  meas tran b_{name} integ vc_{name} from={t0} to={t1}
  meas tran c_{name} integ ic_{name} from={t0} to={t1}
  meas tran d_{name} integ is_{name} from={t0} to={t1}
  let {name}_ff = 1e15*(c_{name}*a_{name}-d_{name}*b_{name})/(2*pi*{f}*(a_{name}*a_{name}+b_{name}*b_{name}))
  echo "RESULT {name}_ff $&{name}_ff"
"""


def deck(c: spice.Corner, lag_deg: float, f: float = 6.4e9) -> str:
    per = 1 / f
    ncyc = 24
    t0, t1 = (ncyc - 8) * per, ncyc * per
    step = per / 60
    td0 = max(-lag_deg, 0) / 360 * per
    td9 = max(lag_deg, 0) / 360 * per
    return f"""* blk_dir at {c.name}, {f/1e9:.2f} GHz, 90 degree tap lags by {lag_deg} degrees
{spice.header(c)}{spice.blocks()}
.option method=trap
* force 0 and 90 degree taps
* Start the later tap by a delay rather than a phase, so the AC-coupled inputs see no step at t = 0.
v0p r0p 0 sin({{vdd/2}} 0.5 {f} {td0} 0 0)
v0n r0n 0 sin({{vdd/2}} -0.5 {f} {td0} 0 0)
v9p r9p 0 sin({{vdd/2}} 0.5 {f} {td9} 0 0)
v9n r9n 0 sin({{vdd/2}} -0.5 {f} {td9} 0 0)
vsup vdd 0 {{vdd}}
vdut vddd 0 {{vdd}}
{VBN}x0 r0p r0n t0p t0n vbn vdd 0 tap_buf
x9 r9p r9n t9p t9n vbn vdd 0 tap_buf
c0p t0p 0 100f
c0n t0n 0 100f
c9p t9p 0 100f
c9n t9n 0 100f
* DUT, A metered
vcka t9p t9pa 0
vda t0p t0pa 0
xa t9pa t9n t0pa t0n qa vbn vddd 0 dir_sampler
xb t0p t0n t9p t9n qb vbn vddd 0 dir_sampler
.control
  tran {step} {t1} 0 {step}
  meas tran qa_v avg v(qa) from={t1 - 2 * per} to={t1}
  meas tran qb_v avg v(qb) from={t1 - 2 * per} to={t1}
  meas tran qa_min min v(qa) from={t0} to={t1}
  meas tran qa_max max v(qa) from={t0} to={t1}
  let qa_ripple = qa_max-qa_min
  echo "RESULT qa_v $&qa_v"
  echo "RESULT qb_v $&qb_v"
  echo "RESULT qa_ripple $&qa_ripple"
  let idut = -i(vdut)
  meas tran iavg avg idut from={t0} to={t1}
  let idd_ma = 500*iavg
  echo "RESULT idd_ma $&idd_ma"
{_cin('t9pa', 'vcka', f, t0, t1, 'cclk')}
{_cin('t0pa', 'vda', f, t0, t1, 'cd')}
.endc
.end
"""


def main(corners: list[str]) -> int:
    need = ["qa_v", "qb_v", "qa_ripple", "idd_ma", "cclk_ff", "cd_ff"]
    jobs = {}
    for name in corners:
        c = spice.limits_corner(name)
        for lag in (90, -90, 45, 135):
            for f in (5.5e9, 6.4e9, 7.5e9) if lag in (90, -90) else (6.4e9,):
                jobs[f"{name}_lag{lag}_{f/1e9:.1f}"] = (deck(c, lag, f), need)
    res = spice.run_many(jobs, OUT, workers=int(os.environ.get("BENCH_JOBS", "2")))
    bad = 0
    for run in sorted(res):
        r = res[run]
        vdd = spice.limits_corner(run.split("_lag")[0]).vdd
        fwd = "lag-" not in run
        ok = (r["qa_v"] > 0.9 * vdd and r["qb_v"] < 0.1 * vdd) if fwd else \
             (r["qa_v"] < 0.1 * vdd and r["qb_v"] > 0.9 * vdd)
        bad += not ok
        print(run, "ok" if ok else "WRONG", " ".join(f"{k}={v:.4g}" for k, v in sorted(r.items())))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or ["tt"]))
