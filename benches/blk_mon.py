"""Monitor level bench"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice
from blk_mon_xor import through_source  # noqa: E402
from monitor import LADDER_WEIGHT, PS_PER_CODE  # noqa: E402

F_HZ = 6.4e9
T_S = 1 / F_HZ
SETTLE_CYCLES = 64        # 10 ns, the average within 0.1 mV of its final value
PTS = 64                  # points a cycle (the XOR bench checks gain at 100)
CODE_ZERO = 64


def sources(d0_ps, d90_ps, shape):
    """p0 and p90: sines, or CML-like trapezoids 0.8..1.2 V a side with SHAPE ps 0-100 % edges."""
    if shape == "sine":
        ph_a = -360 * F_HZ * d0_ps * 1e-12
        ph_b = -90 - 360 * F_HZ * d90_ps * 1e-12
        return (f"vap p0p 0 SIN({{vdd-0.2}} 0.2 {F_HZ} 0 0 {ph_a})\n"
                f"van p0n 0 SIN({{vdd-0.2}} -0.2 {F_HZ} 0 0 {ph_a})\n"
                f"vbp p90p 0 SIN({{vdd-0.2}} 0.2 {F_HZ} 0 0 {ph_b})\n"
                f"vbm p90n 0 SIN({{vdd-0.2}} -0.2 {F_HZ} 0 0 {ph_b})\n")
    tr = float(shape) * 1e-12
    hi, lo, pw = "{vdd}", "{vdd-0.4}", T_S / 2 - tr
    da = d0_ps * 1e-12 + T_S / 2
    db = T_S / 4 + d90_ps * 1e-12 + T_S / 2
    return (f"vap p0p 0 PULSE({lo} {hi} {da - tr/2} {tr} {tr} {pw} {T_S})\n"
            f"van p0n 0 PULSE({hi} {lo} {da - tr/2} {tr} {tr} {pw} {T_S})\n"
            f"vbp p90p 0 PULSE({lo} {hi} {db - tr/2} {tr} {tr} {pw} {T_S})\n"
            f"vbm p90n 0 PULSE({hi} {lo} {db - tr/2} {tr} {tr} {pw} {T_S})\n")


def deck(corner, d0_ps, d90_ps, code, chop, en=1, shape="sine"):
    t_strobe = SETTLE_CYCLES * T_S
    tstop = t_strobe + 1.3e-9   # strobe high 1 ns, read the held bit after it falls
    step = T_S / PTS
    bits = "".join(f"vlc{k} lc{k} 0 {{{'vdd' if (code >> k) & 1 else 0}}}\n" for k in range(7))
    return f"""* blk_mon d0={d0_ps} ps d90={d90_ps} ps code={code} chop={chop} en={en}
{spice.header(corner)}{spice.blocks(["monitor"])}
* force
vdd vdd 0 {{vdd}}
ven mon_en 0 {{{'vdd' if en else 0}}}
vch mon_chop 0 {{{'vdd' if chop else 0}}}
xbias vbn vmid vvar vref_lo vref_hi vdd 0 bias
{through_source(sources(d0_ps, d90_ps, shape), ["p0p", "p0n", "p90p", "p90n"])}{bits}vclk cmp_strobe 0 PULSE(0 {{vdd}} {t_strobe} 20p 20p 1n 10n)
* DUT
xmon p0p p0n p90p p90n mon_en mon_chop lc0 lc1 lc2 lc3 lc4 lc5 lc6 cmp_strobe cmp_out vbn vdd 0 monitor
.options method=trap rshunt=1e12   ; rshunt: the ladder's op start can meet a singular matrix before gmin stepping
.control
tran {step} {tstop} 0 {step}
let avd = v(xmon.avp)-v(xmon.avn)
let rfd = v(xmon.rp)-v(xmon.rn)
meas tran avg_diff avg avd from={t_strobe - 2*T_S} to={t_strobe}
meas tran ref_diff avg rfd from={t_strobe - 2*T_S} to={t_strobe}
meas tran out find v(cmp_out) at={tstop}
meas tran idd avg i(vdd) from={t_strobe - 10*T_S} to={t_strobe}
echo "RESULT avg_diff $&avg_diff"
echo "RESULT ref_diff $&ref_diff"
echo "RESULT out $&out"
echo "RESULT idd $&idd"
.endc
.end
"""


def sar(corner, base, d0, d90, chop, log, shape="sine"):
    code = 0
    for bit in range(6, -1, -1):
        trial = code | (1 << bit)
        r = spice.run(deck(corner, d0, d90, trial, chop, shape=shape), base / f"c{chop}_b{bit}",
                      need=["avg_diff", "ref_diff", "out", "idd"])
        high = r["out"] > 0.6
        should = r["avg_diff"] > LADDER_WEIGHT * r["ref_diff"]
        keep = high != bool(chop)
        if keep:
            code = trial
        log.append((chop, trial, r["avg_diff"], r["ref_diff"], high, high == should))
    return code, r


def main():
    name = sys.argv[1] if len(sys.argv) > 1 else "tt"
    corner = spice.limits_corner(name)
    shape = sys.argv[2] if len(sys.argv) > 2 else "sine"
    base = spice.ROOT / "build" / "mon" / "sar" / name / shape
    cases = {"quad": (0, 0), "lag90_5ps": (0, 5), "lag0_5ps": (5, 0)}
    if len(sys.argv) > 3:
        cases = {k: cases[k] for k in sys.argv[3].split(",")}
    truth = {"quad": 0.0, "lag90_5ps": 5.0, "lag0_5ps": -5.0}
    avg = {}
    wrong = 0
    worst = 0.0
    for cname, (d0, d90) in cases.items():
        log = []
        c0, r0 = sar(corner, base / cname, d0, d90, 0, log, shape)
        c1, r1 = sar(corner, base / cname, d0, d90, 1, log, shape)
        for chop, trial, a, rf, high, ok in log:
            print(f"  {cname} chop={chop} code={trial:3d} avg={a*1e3:8.3f} mV ref={rf*1e3:8.3f} mV "
                  f"out={int(high)} {'right' if ok else 'WRONG'}")
            wrong += not ok
        mean = (c0 + c1) / 2
        reading = (mean - CODE_ZERO) * PS_PER_CODE
        avg[cname] = r0["avg_diff"]
        err = reading - truth[cname]
        worst = max(worst, abs(err))
        print(f"{cname}: code_chop0 = {c0}  code_chop1 = {c1}  mean = {mean}  reading_ps = {reading:.3f}"
              f"  imposed_ps = {truth[cname]}  error_ps = {err:.3f}  idd_ma = {-r0['idd']*1e3:.4f}", flush=True)
    if len(avg) == 3:
        g90 = (avg["lag90_5ps"] - avg["quad"]) / 5 * 1e3
        g0 = (avg["quad"] - avg["lag0_5ps"]) / 5 * 1e3
        print(f"gain_90_mv_per_ps = {g90:.4f}\ngain_0_mv_per_ps = {g0:.4f}")
    print(f"wrong_decisions = {wrong}  (decision against the 2-cycle mean of the average at the strobe, ladder weighted)")
    print(f"read_err_ps = {worst:.4f}")
    if len(sys.argv) > 3:
        return
    roff = spice.run(deck(corner, 0, 0, 64, 0, en=0), base / "off", need=["idd"])
    print(f"idd_off_ua = {-roff['idd']*1e6:.4f}   (with the bias block)")
    text = "".join((spice.IP / f"{b}.sp").read_text() for b in ["xor_cml", "rc_avg", "ladder", "strongarm"])
    mos = len(re.findall(r"^x\w+ .*sg13_lv_[np]mos", text, re.M))
    res = len(re.findall(r"^x\w+ .*rppd", text, re.M))
    cap = len(re.findall(r"^x\w+ .*cap_cmim", text, re.M))
    print(f"devices: mos = {mos}  rppd = {res}  cap_cmim = {cap}")


if __name__ == "__main__":
    main()
