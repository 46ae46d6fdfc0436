"""Phase detector input skew bench"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spice  # noqa: E402
from benches.waves import crossings, read_waves  # noqa: E402

FREF_HZ = 200e6
R_REF = 200              # the reference's source impedance (ohm), as in the loop bench
T_EDGE_REF = 50e-12      # and its 0-100 % edges
T_EDGE_C4 = 30e-12       # edges of the clock into the divider's tail
T_FIRST = 2.5e-9         # first reference edge of the equal-drive case
CYCLES = 3               # reference cycles a run
JUDGED = 2               # the last ones, judged
VCTRL = 0.57             # V, the pump's output at 6.4 GHz in band 7 at tt
MAX_STEP = "5p"

# div32's stages ahead of c4, cut from the tail that this bench runs
FRONT = ("xd2", "xcc", "xt1")
TAIL_PORTS = "c4 div_clk vdd vss"


def tail_netlist(path: Path) -> str:
    """div32 from c4 on, as subcircuit div32_tail: its own last stages, driver and wire loads."""
    text = Path(path).read_text()
    body = re.search(r"(?ims)^\.subckt\s+div32\b[^\n]*\n(.*?)^\.ends", text)
    if not body:
        raise spice.SimError(f"{path}: no subcircuit div32")
    lines = [ln for ln in body.group(1).splitlines() if ln.strip() and not ln.lstrip().startswith("*")]
    if any(ln.lstrip().startswith("+") for ln in lines):
        raise spice.SimError(f"{path}: continued lines in div32 are not read by this bench")
    names = [ln.split()[0].lower() for ln in lines]
    missing = [name for name in FRONT if name not in names]
    if missing:
        raise spice.SimError(f"{path}: div32 has no instance {', '.join(missing)} to cut")
    kept = [ln for ln in lines if ln.split()[0].lower() not in FRONT]

    # drop the wire loads left on nets of the cut stages
    def nets(ln: str) -> list[str]:
        return [tok.lower() for tok in ln.split()[1:] if "=" not in tok]
    devices = [ln for ln in kept if not ln.split()[0].lower().startswith("c")]
    live = {net for ln in devices for net in nets(ln)} | set(TAIL_PORTS.split())
    kept = [ln for ln in kept if ln in devices or nets(ln)[0] in live]
    return f".subckt div32_tail {TAIL_PORTS}\n" + "\n".join(kept) + "\n.ends div32_tail\n"


def clock(name: str, node: str, t_mid: float, period: float, edge: float, r_src: float | None) -> str:
    """A clock whose rising edges cross mid-level at T_MID + k PERIOD, through R_SRC if given."""
    out = node if r_src is None else f"{name}s"
    src = (f"v{name} {out} 0 pulse(0 {{vdd}} {t_mid - edge / 2:.6g} {edge:.3g} {edge:.3g} "
           f"{period / 2 - edge:.6g} {period:.6g})\n")
    return src + ("" if r_src is None else f"r{name} {out} {node} {r_src}\n")


def deck(corner: spice.Corner, div32: Path, case: str, t_ref: float, cycles: int, pump: bool = True) -> str:
    per = 1 / FREF_HZ
    tstop = T_FIRST + cycles * per
    ref = clock("ref", "ref_clk", t_ref, per, T_EDGE_REF, R_REF)
    if case == "chip":
        ref += "xrdiv ref_clk rst_n clk_q vdd 0 refdiv4\n"
    if case == "equal":
        div = clock("div", "div_clk", T_FIRST, per, T_EDGE_REF, R_REF)
    else:
        div = (tail_netlist(div32) + clock("c4", "c4", 1e-9, per / 8, T_EDGE_C4, None)
               + "xtail c4 div_clk vdd 0 div32_tail\n")
    load = ("xbias vbn vmid vvar vref_lo vref_hi vdd 0 bias\n"
            f"vvc vctrl 0 {VCTRL}\n"
            "vhold hold 0 0\n"
            "xcp up upb dn dnb hold vctrl vmid vrep vbn vdd 0 cp\n") if pump else ""
    return f"""* phase detector input skew bench: {case} at {corner.name}
{spice.header(corner)}{spice.blocks(stdcells=True)}
.options method=trap klu
vdd vdd 0 {{vdd}}
vrst rst_n 0 {{vdd}}

* inputs
{ref}{div}
* pump, held at the locked control voltage
{load}
* DUT
xpfd ref_clk div_clk up upb dn dnb vdd 0 pfd
.control
tran 0.5p {tstop:.6g} 0 {MAX_STEP}
set wr_singlescale
set wr_vecnames
wrdata pfd.dat v(ref_clk) v(div_clk) v(up) v(dn)
echo "RESULT done 1"
.endc
.end
"""


def edge_2080(t: np.ndarray, v: np.ndarray, t_mid: float, vdd: float) -> float:
    """20-80 % time of the rising edge that crosses mid-level at T_MID."""
    near = (t > t_mid - 0.3e-9) & (t < t_mid + 0.3e-9)
    lo = crossings(t[near], v[near], 0.2 * vdd)
    hi = crossings(t[near], v[near], 0.8 * vdd)
    if not len(lo) or not len(hi):
        raise spice.SimError("an input edge has no 20 or 80 % crossing")
    return float(hi[0] - lo[0])


def judge(path: Path, vdd: float, judged: int = JUDGED) -> dict[str, float]:
    """Mean figures of the last JUDGED reference cycles, in ps: the error (div less ref at
    mid-level), each output's rise after its input, the widths and the inputs' edges."""
    w = read_waves(path)
    t = w["time"]
    half = vdd / 2
    t_ref = crossings(t, w["v(ref_clk)"], half)
    t_div = crossings(t, w["v(div_clk)"], half)
    up_r, up_f = crossings(t, w["v(up)"], half), crossings(t, w["v(up)"], half, rising=False)
    dn_r, dn_f = crossings(t, w["v(dn)"], half), crossings(t, w["v(dn)"], half, rising=False)
    if len(t_ref) < judged + 1 or len(t_div) < judged:
        raise spice.SimError(f"{path}: {len(t_ref)} reference and {len(t_div)} divided edges")
    rows = []
    for r in t_ref[-judged - 1:-1]:
        d = t_div[np.argmin(abs(t_div - r))]
        first = min(r, d) - 0.2e-9
        try:
            u0 = up_r[up_r > first][0]
            n0 = dn_r[dn_r > first][0]
            u1 = up_f[up_f > u0][0]
            n1 = dn_f[dn_f > n0][0]
        except IndexError as exc:
            raise spice.SimError(f"{path}: an UP or DN pulse is missing near {r * 1e9:.3f} ns") from exc
        rows.append([d - r, u0 - r, n0 - d, u1 - u0, n1 - n0,
                     edge_2080(t, w["v(ref_clk)"], r, vdd), edge_2080(t, w["v(div_clk)"], d, vdd)])
    m = np.mean(np.array(rows), axis=0) * 1e12
    return {"error_ps": m[0], "up_delay_ps": m[1], "dn_delay_ps": m[2],
            "rise_skew_ps": m[1] - m[2], "up_width_ps": m[3], "dn_width_ps": m[4],
            "skew_ps": m[3] - m[4] - m[0], "ref_edge_ps": m[5], "div_edge_ps": m[6]}


def equal_phase(corner: spice.Corner, div32: Path, case: str, work: Path) -> float:
    """The reference's first edge, placed on the divided clock's own mid-level crossing. A short
    first run without the pump reads it, since the pump loads only the detector's outputs."""
    if case == "equal":
        return T_FIRST
    spice.run(deck(corner, div32, case, T_FIRST, 2, pump=False), work / "place", need=["done"], timeout_s=1800)
    w = read_waves(work / "place" / "pfd.dat")
    t_div = crossings(w["time"], w["v(div_clk)"], corner.vdd / 2)
    late = t_div[t_div > T_FIRST]
    if not len(late):
        raise spice.SimError(f"{work / 'place'}: div_clk has no rising edge after {T_FIRST * 1e9} ns")
    per = 1 / FREF_HZ
    t_ref = late[0] % per
    while t_ref < 1e-9:
        t_ref += per
    return t_ref


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(description="phase detector input skew bench")
    ap.add_argument("cases", nargs="*", default=["chip"], choices=["chip", "lean", "equal"])
    ap.add_argument("--div32", type=Path, default=spice.IP / "div32.sp",
                    help="the divider netlist whose tail drives div_clk")
    args = ap.parse_args(argv)
    corner = spice.corner_from_env()
    base = spice.work_dir("pfd_skew")
    for case in args.cases:
        work = base / case
        print(f"pfd skew: {case} at {corner.name}, placing the reference", flush=True)
        t_ref = equal_phase(corner, args.div32, case, work)
        print(f"pfd skew: {case}: {CYCLES} cycles from {t_ref * 1e9:.4f} ns", flush=True)
        spice.run(deck(corner, args.div32, case, t_ref, CYCLES), work / "run", need=["done"], timeout_s=3600)
        for name, value in judge(work / "run" / "pfd.dat", corner.vdd).items():
            spice.emit(f"{case}.{name}", value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except spice.SimError as exc:
        print("FAIL", exc, flush=True)
        sys.exit(2)
