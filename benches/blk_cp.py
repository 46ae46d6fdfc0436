"""Charge pump bench"""
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice

VCTRL = [0.30, 0.35, 0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70, 0.75, 0.80, 0.85, 0.90]


def pwl(name, node, pulses, inv=False):
    """PWL source: PULSES is a list of (start_ns, width_ns); 30 ps edges; INV gives the complement."""
    lo, hi = ("{vdd}", "0") if inv else ("0", "{vdd}")
    pts = [f"0 {lo}"]
    for t, w in pulses:
        pts += [f"{t:.3f}n {lo}", f"{t + 0.03:.3f}n {hi}", f"{t + w:.3f}n {hi}", f"{t + w + 0.03:.3f}n {lo}"]
    return f"{name} {node} 0 pwl(" + " ".join(pts) + ")"


def deck(hdr, blk, vc):
    # both first (from the settled idle state), then the overlap pulse, then UP alone, DN alone
    t_b, t_s, t_up, t_dn = 100e-9, 400e-9, 700e-9, 1200e-9
    ups = [(100, 5), (400, 0.5), (700, 5)]
    dns = [(100, 5), (400, 0.5), (1200, 5)]
    src = "\n".join([pwl("vup", "up", ups), pwl("vupb", "upb", ups, True),
                     pwl("vdn", "dn", dns), pwl("vdnb", "dnb", dns, True)])
    return f"""* cp bench, vctrl = {vc}
{hdr}
{blk}
vdd vdd 0 {{vdd}}
xb vbn vmid vvar vlo vhi vdd 0 bias
{src}
vhold hold 0 0
vc vctrl 0 {vc}
xdut up upb dn dnb hold vctrl vmid vrep vbn vdd 0 cp
.tran 0.2n 1.3u
.options method=trap
.control
run
meas tran iup avg i(vc) from={t_up + 1.5e-9} to={t_up + 4.5e-9}
meas tran idn avg i(vc) from={t_dn + 1.5e-9} to={t_dn + 4.5e-9}
meas tran qu integ i(vc) from={t_up - 0.2e-9} to={t_up + 8e-9}
meas tran qd integ i(vc) from={t_dn - 0.2e-9} to={t_dn + 8e-9}
meas tran qb integ i(vc) from={t_b - 0.2e-9} to={t_b + 8e-9}
meas tran qs integ i(vc) from={t_s - 0.2e-9} to={t_s + 4e-9}
meas tran q0 integ i(vc) from={t_s - 10.2e-9} to={t_s - 6e-9}
meas tran ivdd avg i(vdd) from=50n to=95n
let idnp = -idn
let mism = 100*qb/(0.5*(iup+idnp)*5e-9)
let qovl = 1e15*(qs-q0)
let mdc = 100*(qb-(qs-q0))/(0.5*(iup+idnp)*4.5e-9)
echo "RESULT mism_dc_pct $&mdc"
let ipwr = -ivdd
let wu = 1e12*qu/iup
let wd = 1e12*qd/idn
echo "RESULT wup_eff_ps $&wu"
echo "RESULT wdn_eff_ps $&wd"
echo "RESULT iup $&iup"
echo "RESULT idn $&idnp"
echo "RESULT mism_pct $&mism"
echo "RESULT q_ovl_fc $&qovl"
echo "RESULT i_vdd $&ipwr"
.endc
.end
"""


def main(corners):
    res = {}
    for c in corners:
        cn = spice.limits_corner(c)
        hdr, blk = spice.header(cn), spice.blocks(stdcells=False)
        jobs = {f"v{int(round(vc * 1000))}": (deck(hdr, blk, vc), ["iup", "idn", "mism_pct", "q_ovl_fc"])
                for vc in VCTRL}
        r = spice.run_many(jobs, spice.ROOT / "build" / "pump" / "cp" / c, workers=1)
        res[c] = r
        print(f"corner {c}")
        print(" vctrl   Iup_uA  Idn_uA  mism_%  q_ovl_fC  i_vdd_uA(bias+cp) wup_eff wdn_eff mism_dc_%")
        for vc in VCTRL:
            x = r[f"v{int(round(vc * 1000))}"]
            print(f" {vc:4.2f}  {x['iup']*1e6:7.2f} {x['idn']*1e6:7.2f} {x['mism_pct']:7.3f} {x['q_ovl_fc']:8.3f}"
                  f"  {x.get('i_vdd', float('nan'))*1e6:7.1f}  {x['wup_eff_ps']:7.1f} {x['wdn_eff_ps']:7.1f} {x['mism_dc_pct']:7.3f}", flush=True)
        win = [r[f"v{int(round(v * 1000))}"]["mism_pct"] for v in VCTRL if 0.349 < v < 0.851]
        print(f" worst |mismatch| over 0.35-0.85 V: {max(abs(m) for m in win):.3f} %", flush=True)
        wdc = [r[f"v{int(round(v * 1000))}"]["mism_dc_pct"] for v in VCTRL if 0.349 < v < 0.851]
        print(f" worst |current mismatch, edges removed| over 0.35-0.85 V: {max(abs(m) for m in wdc):.3f} %", flush=True)
    return res


if __name__ == "__main__":
    main(sys.argv[1:] or ["tt"])
