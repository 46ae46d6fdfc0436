"""Monitor XOR bench"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice

F_HZ = 6.4e9
T_S = 1 / F_HZ
CYCLES = 80            # 12.5 ns: the average settles to 0.1 % in ~9 ns
PTS = 100              # points a cycle
SOURCE_OHM = 290       # the tap buffer's load resistor


def through_source(src, nodes):
    """Each source behind the tap buffer's load resistance, as the XOR sees it."""
    for node in nodes:
        src = src.replace(f" {node} 0 ", f" s{node} 0 ")
        src += f"rs{node} s{node} {node} {SOURCE_OHM}\n"
    return src


def deck(corner, d0_ps, d90_ps, shape="sine", chop=0):
    ph_a = -360 * F_HZ * d0_ps * 1e-12
    ph_b = -90 - 360 * F_HZ * d90_ps * 1e-12
    if shape == "sine":
        src = (f"vap ap 0 SIN({{vdd-0.2}} 0.2 {F_HZ} 0 0 {ph_a})\n"
               f"van an 0 SIN({{vdd-0.2}} -0.2 {F_HZ} 0 0 {ph_a})\n"
               f"vbp bp 0 SIN({{vdd-0.2}} 0.2 {F_HZ} 0 0 {ph_b})\n"
               f"vbn_ bn 0 SIN({{vdd-0.2}} -0.2 {F_HZ} 0 0 {ph_b})\n")
    else:  # CML-like: trapezoid 0.8..1.2 V a side with 'shape' ps 0-100 % edges
        tr = float(shape) * 1e-12
        hi, lo, pw = "{vdd}", "{vdd-0.4}", T_S / 2 - tr
        da = d0_ps * 1e-12 + T_S / 2
        db = (T_S / 4 + d90_ps * 1e-12) + T_S / 2
        src = (f"vap ap 0 PULSE({lo} {hi} {da - tr/2} {tr} {tr} {pw} {T_S})\n"
               f"van an 0 PULSE({hi} {lo} {da - tr/2} {tr} {tr} {pw} {T_S})\n"
               f"vbp bp 0 PULSE({lo} {hi} {db - tr/2} {tr} {tr} {pw} {T_S})\n"
               f"vbn_ bn 0 PULSE({hi} {lo} {db - tr/2} {tr} {tr} {pw} {T_S})\n")
    src = through_source(src, ["ap", "an", "bp", "bn"])
    tstop = CYCLES * T_S
    step = T_S / PTS
    t1 = tstop - 20 * T_S
    return f"""* blk_mon_xor d0={d0_ps} ps d90={d90_ps} ps chop={chop}
{spice.header(corner)}{spice.blocks()}
.param vbias=0
* force
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vch chop 0 {{{"vdd" if chop else 0}}}
* bias
xbias vbn vmid vvar vref_lo vref_hi vdd 0 bias
{src}
* DUT
xx ap an bp bn op on ref_hi ref_lo en chop vbn vdd 0 xor_cml
xa op on ap_ an_ 0 rc_avg
.options method=trap
.control
tran {step} {tstop} 0 {step}
let xd = v(op)-v(on)
let ad = v(ap_)-v(an_)
let xc = (v(op)+v(on))/2
meas tran xor_mean avg xd from={t1} to={tstop}
meas tran avg_end avg ad from={tstop - 2*T_S} to={tstop}
meas tran avg_max max ad from={t1} to={tstop}
meas tran avg_min min ad from={t1} to={tstop}
meas tran cm_out avg xc from={t1} to={tstop}
let span = v(ref_hi)-v(ref_lo)
meas tran span avg span from={t1} to={tstop}
meas tran idd avg i(vdd) from={t1} to={tstop}
meas tran out_min min v(op) from={t1} to={tstop}
echo "RESULT xor_mean $&xor_mean"
echo "RESULT avg_end $&avg_end"
let rpp = avg_max - avg_min
echo "RESULT ripple_pp $&rpp"
echo "RESULT cm_out $&cm_out"
echo "RESULT span $&span"
echo "RESULT idd $&idd"
echo "RESULT out_min $&out_min"
.endc
.end
"""


def main():
    name = sys.argv[1] if len(sys.argv) > 1 else "tt"
    corner = spice.limits_corner(name)
    shape = sys.argv[2] if len(sys.argv) > 2 else "sine"
    base = spice.ROOT / "build" / "mon" / "xor" / name / shape
    cases = {"q": (0, 0), "d90p5": (0, 5), "d0p5": (5, 0)}
    need = ["xor_mean", "avg_end", "ripple_pp", "cm_out", "idd", "span"]

    # both chop phases: the average and the replica's span change sign together
    jobs = {f"{k}_chop{chop}": (deck(corner, *v, shape, chop), need) for k, v in cases.items() for chop in (0, 1)}
    res = spice.run_many(jobs, base, workers=1)
    for k in sorted(res):
        print(k, res[k])
    for chop in (0, 1):
        q = res[f"q_chop{chop}"]["avg_end"]
        g90 = (res[f"d90p5_chop{chop}"]["avg_end"] - q) / 5 * 1e3
        g0 = (res[f"d0p5_chop{chop}"]["avg_end"] - q) / 5 * 1e3
        print(f"chop {chop}: gain_90_mv_per_ps = {g90:.4f}  gain_0_mv_per_ps = {g0:.4f}  "
              f"offset_mv = {q * 1e3:.4f}  span_mv = {res[f'q_chop{chop}']['span'] * 1e3:.3f}")
    offset = (res["q_chop0"]["avg_end"] + res["q_chop1"]["avg_end"]) / 2
    print(f"offset_common_mv = {offset * 1e3:.4f}   (cancelled by the chop)")


if __name__ == "__main__":
    main()
