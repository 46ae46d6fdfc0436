"""Pump loop around an ideal oscillator"""
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice

F0, KVCO, N, V0, FREF = 6.4e9, 210e6, 32, 0.6, 201e6
T_END = 1.2e-6
START = "near"   # "near" starts vctrl at its locked value, "far" at 0.6 V

DECK = """* pfd + cp + lpf loop around an ideal oscillator
{hdr}
{blk}
vdd vdd 0 {{vdd}}
xb vbn vmid vvar vlo vhi vdd 0 bias
vref ref 0 pulse(0 {{vdd}} 1n 30p 30p {th:.6g} {tref:.6g})
xpfd ref div up upb dn dnb vdd 0 pfd
vhold hold 0 0
xcp up upb dn dnb hold vcp vmid vrep vbn vdd 0 cp
vm vcp vctrl 0
xlpf vctrl 0 lpf
* ideal oscillator, divided phase in cycles on 1 F
bph 0 ph i = {f0n:.6g} + {kn:.6g}*(v(vctrl)-{v0})
cph ph 0 1
bdiv div 0 v = {{vdd}}*0.5*(1+tanh(100*sin(6.283185307*v(ph)-1.5707963)))
.ic v(vctrl)={vi} v(xlpf.nz)={vi} v(ph)=0
.tran 50p {tend}
.options method=trap
.control
run
meas tran vc_end avg v(vctrl) from={t1} to={tend}
meas tran vc_pp pp v(vctrl) from={t2} to={tend}
meas tran tr when v(ref)={vh} rise=1 from={t2}
meas tran td when v(div)={vh} rise=1 from={t2}
meas tran tra when v(ref)={vh} rise=1 from={t3}
meas tran tda when v(div)={vh} rise=1 from={t3}
meas tran wu trig v(up) val={vh} rise=1 from={t2} targ v(up) val={vh} fall=1 from={t2}
meas tran wd trig v(dn) val={vh} rise=1 from={t2} targ v(dn) val={vh} fall=1 from={t2}
meas tran qc integ i(vm) from={t2} to={t4}
meas tran qcp max i(vm) from={t2} to={t4}
meas tran qcn min i(vm) from={t2} to={t4}
let wup = 1e12*wu
let wdn = 1e12*wd
let qcf = -1e15*qc
let ipk = -1e6*qcn
let ink = -1e6*qcp
echo "RESULT w_up_ps $&wup"
echo "RESULT w_dn_ps $&wdn"
echo "RESULT q_cycle_fc $&qcf"
echo "RESULT i_peak_up_ua $&ipk"
echo "RESULT i_peak_dn_ua $&ink"
let pe = 1e12*(td-tr)
let pea = 1e12*(tda-tra)
echo "RESULT phase_raw_mid_ps $&pea"
let ripmv = 1000*vc_pp
echo "RESULT vctrl_end $&vc_end"
echo "RESULT phase_raw_ps $&pe"
echo "RESULT ripple_mv $&ripmv"
.endc
.end
"""


def main(corners):
    out = {}
    tref = 1 / FREF
    for c in corners:
        cn = spice.limits_corner(c)
        vi = V0 if START == "far" else V0 + (FREF * N - F0) / KVCO
        deck = DECK.format(hdr=spice.header(cn), blk=spice.blocks(stdcells=True), th=tref / 2 - 30e-12,
                           tref=tref, f0n=F0 / N, kn=KVCO / N, v0=V0, tend=T_END, t1=T_END - 100e-9,
                           t2=T_END - 2 * tref, t3=T_END / 2, t4=T_END - tref, vh=cn.vdd / 2, vi=vi)
        r = spice.run(deck, spice.ROOT / "build" / "pump" / "cp_loop" / c,
                      need=["vctrl_end", "phase_raw_ps", "phase_raw_mid_ps", "ripple_mv"])
        for k in ("phase_raw_ps", "phase_raw_mid_ps"):
            r[k] = (r[k] + tref * 5e11) % (tref * 1e12) - tref * 5e11
        r["vctrl_expected"] = V0 + (FREF * N - F0) / KVCO
        out[c] = r
        print(c, " ".join(f"{k}={v:.4g}" for k, v in r.items()), flush=True)
    return out


if __name__ == "__main__":
    main(sys.argv[1:] or ["tt"])
