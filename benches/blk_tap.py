"""Tap buffer bench"""
from __future__ import annotations

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

OUT = spice.ROOT / "build" / "cml" / "tap"
F_HZ = 6.4e9
AMP = 0.5          # V a side, nearly rail to rail as on the ring
C_LOAD = "165f"    # 100 fF distribution, 5 fF wiring, about 60 fF of ports

VBN = """* bias: ideal unit-device diode fed 100 uA (the bias convention of the interfaces page)
ibn vdd vbn 100u
xmb vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u
"""


def deck(corner: spice.Corner, dut: str = "tap_buf", amp: float = AMP, f_hz: float = F_HZ) -> str:
    per = 1.0 / f_hz
    ncyc = 20
    tstop = ncyc * per
    t0 = (ncyc - 6) * per          # measure over the last 6 cycles
    step = per / 100
    if dut == "tap_buf":
        inst = "xdut inp inn outp outn vbn vddd 0 tap_buf\n" \
               f"cop outp 0 {C_LOAD}\ncon outn 0 {C_LOAD}\n"
        outs = True
    else:
        inst = "xdut inp inn vbn vddd 0 tap_dummy\n"
        outs = False
    meas_out = f"""
  meas tran vop_max max v(outp) from={t0} to={tstop}
  meas tran vop_min min v(outp) from={t0} to={tstop}
  meas tran von_max max v(outn) from={t0} to={tstop}
  meas tran von_min min v(outn) from={t0} to={tstop}
  let swing_mv = 1000*(vop_max-vop_min)
  let cm_v = (vop_max+vop_min+von_max+von_min)/4
  let vdo = v(outp)-v(outn)
  meas tran tr1 when vdo=0 rise=last
  meas tran tf1 when vdo=0 fall=last
  meas tran tout2 when vdo=0 rise=1 from={(ncyc - 4) * per}
  let delay_ps = 1e12*(tout2-{(ncyc - 4) * per})
  let duty_pct = 100*((tr1-tf1)/{per} - floor((tr1-tf1)/{per}))
  let duty_pct = 100 - duty_pct
  echo "RESULT swing_mv $&swing_mv"
  echo "RESULT cm_v $&cm_v"
  echo "RESULT delay_ps $&delay_ps"
  echo "RESULT duty_pct $&duty_pct"
""" if outs else ""
    return f"""* blk_tap: {dut} at {corner.name}, {f_hz/1e9:.2f} GHz, {amp} V per side
{spice.header(corner)}{spice.blocks()}
.option method=trap
* force
vsp inp 0 dc {{vdd/2}} ac 0.5 sin({{vdd/2}} {amp} {f_hz} 0 0 0)
vsn inn 0 dc {{vdd/2}} ac 0.5 180 sin({{vdd/2}} {amp} {f_hz} 0 0 180)
vsup vdd 0 {{vdd}}
vdut vddd 0 {{vdd}}
{VBN}
* DUT
{inst}
.control
  op
  let idd_ma = -1000*i(vdut)
  echo "RESULT idd_op_ma $&idd_ma"
  ac lin 1 {f_hz} {f_hz}
  let cin_ss_ff = 1e15*imag(-i(vsp))/(2*pi*{f_hz}*0.5)
  echo "RESULT cin_ss_ff $&cin_ss_ff"
  tran {step} {tstop} 0 {step}
  let idd = -i(vdut)
  meas tran iavg avg idd from={t0} to={tstop}
  let idd_ma = 1000*iavg
  echo "RESULT idd_ma $&idd_ma"
  let ic = -i(vsp)*cos(2*pi*{f_hz}*time)
  let is = -i(vsp)*sin(2*pi*{f_hz}*time)
  meas tran qc integ ic from={t0} to={tstop}
  meas tran qs integ is from={t0} to={tstop}
  let cin_ls_ff = 1e15*2*qc/({tstop - t0}*{amp}*2*pi*{f_hz})
  let gin_us = 1e6*2*qs/({tstop - t0}*{amp})
  echo "RESULT cin_ls_ff $&cin_ls_ff"
  echo "RESULT gin_us $&gin_us"
  {meas_out}
.endc
.end
"""


def main(corners: list[str]) -> int:
    need_buf = ["idd_ma", "cin_ss_ff", "cin_ls_ff", "swing_mv", "delay_ps", "duty_pct", "cm_v"]
    need_dum = ["idd_ma", "cin_ss_ff", "cin_ls_ff"]
    jobs = {}
    for name in corners:
        c = spice.limits_corner(name)
        jobs[f"{name}_buf"] = (deck(c, "tap_buf"), need_buf)
        if (spice.IP / "tap_dummy.sp").exists():
            jobs[f"{name}_dummy"] = (deck(c, "tap_dummy"), need_dum)
    res = spice.run_many(jobs, OUT, workers=int(os.environ.get("BENCH_JOBS", "2")))
    for run in sorted(res):
        print(run, " ".join(f"{k}={v:.4g}" for k, v in sorted(res[run].items())))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or ["tt"]))
