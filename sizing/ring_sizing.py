"""Sizing of the rotary ring: the architecture's oscillator equations (Oscillator section).

python3 sizing/ring_sizing.py        prints the ladder rtwo_ring uses, each cell's capacitance
                                     and every band's predicted frequency at each vctrl.

    L0      = (mu0/pi) ln(pi s/(w+t) + 1)          differential loop inductance per length
    C_line0 = eps_eff / (c0^2 L0)                  the bare line's own capacitance per length
    R_tot   = 2 pi f L_tot / Q                     Q = 10 at 6.4 GHz (scaled by the corner's line_r)
    f       = k_disp k_R / (2 sqrt(L_tot C_tot))   C_tot = 8 (C_line seg + C_cell)
    k_disp  = sin(pi/16)/(pi/16)                   8 sections a lap, 16 a period (review R7)
    k_R     = sqrt(1 - 1/Q^2)                      pull of the series R (review R7)

Each cell's differential capacitance is the sum of the large-signal capacitances in
sizing/tables (sizing/kit_tables.py): the cross-coupled pair, the band bank, the analog pair
behind its coupling capacitors, and the tap loads. A capacitance C from one conductor to an
AC ground counts C/2 in the differential (odd-mode) capacitance.
"""
from __future__ import annotations

import csv
import math
import sys
from functools import lru_cache
from pathlib import Path

TABLES = Path(__file__).resolve().parent / "tables"

# --- line: TopMetal2 pair (architecture, Oscillator) ---
MU0 = 4e-7 * math.pi
C0_LIGHT = 299_792_458.0
T_UM, W_UM, S_UM = 3.0, 10.0, 20.0      # TopMetal2 thickness, conductor width, spacing
EPS_EFF = 4.0                           # TEM estimate
LENGTH_MM = 2.25                        # ring length: plan() gives 2.39 mm for 5.88 GHz at tt; the bench runs
                                        # 2-4 % below the prediction at ff, so 6 % less L for 6.56 GHz there
Q_LINE = 10.0                           # at 6.4 GHz, tt
F_DESIGN_HZ = 6.4e9
N_CELLS = 8
K_DISP = math.sin(math.pi / 16) / (math.pi / 16)

# --- cell (must match ip/rtwo_cell.sp) ---
CELL = dict(
    wn_um=64.0, wp_um=48.0,            # cross-coupled inverters, L = 0.26 um
    w_lsb_um=5.6,                      # band LSB varactor, L = 0.5 um (per conductor), from plan() (5.67)
    w_an_um=14.0,                      # analog varactor, L = 0.5 um (per conductor), from plan() (14.2)
    c_couple_ff=16 * 16 * 1.5,         # cap_cmim 16 x 16 um at about 1.5 fF/um2: 5x the analog's 78 fF
    c_fix_ff=0.0,                      # fixed cap_cmim between a and b (none)
)


def l0_h_per_m() -> float:
    return MU0 / math.pi * math.log(math.pi * S_UM / (W_UM + T_UM) + 1)


def cline0_f_per_m() -> float:
    return EPS_EFF / (C0_LIGHT ** 2 * l0_h_per_m())


def ladder(line_r: float = 1.0, line_c: float = 1.0) -> dict[str, float]:
    """One segment a cell: series L and R in each conductor, C between and to ground.

    The line's own C a segment (differential) is split half between the conductors and half
    through ground (c_gnd on each conductor counts c_gnd/2)."""
    l_tot = l0_h_per_m() * LENGTH_MM * 1e-3
    r_tot = 2 * math.pi * F_DESIGN_HZ * l_tot / Q_LINE
    c_seg = cline0_f_per_m() * LENGTH_MM * 1e-3 / N_CELLS
    return dict(l_tot_h=l_tot, r_tot_ohm=r_tot * line_r,
                l_cond_h=l_tot / (2 * N_CELLS), r_cond_ohm=r_tot / (2 * N_CELLS),
                c_ab_f=c_seg / 2, c_gnd_f=c_seg, c_seg_diff_f=c_seg * line_c)


# --- tables ---
def _rows(name: str) -> list[dict[str, str]]:
    with open(TABLES / name) as fh:
        lines = [ln for ln in fh if not ln.startswith("#")]
    return list(csv.DictReader(lines))


@lru_cache(maxsize=None)
def _var(corner: str) -> dict:
    band, analog = {}, []
    for r in _rows("varactor.csv"):
        if r["corner"] != corner or float(r["l_um"]) != 0.5:
            continue
        c_per_um = float(r["c_ff"]) / float(r["w_um"])
        if r["kind"] == "band":
            band["on" if float(r["vsd"]) == 0 else "off"] = c_per_um
        else:
            analog.append((float(r["vsd"]), c_per_um))
    return dict(band=band, analog=sorted(analog))


@lru_cache(maxsize=None)
def _pair(corner: str) -> dict[str, float]:
    """Large-signal differential C of the fixed parts of one cell, from tables/cellparts.csv."""
    out = {}
    for r in _rows("cellparts.csv"):
        if r["corner"] == corner:
            out[r["part"]] = float(r["c_diff_ff"])
    return out


def _interp(xy: list[tuple[float, float]], x: float) -> float:
    for (x0, y0), (x1, y1) in zip(xy, xy[1:]):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise ValueError(f"vctrl {x} outside the table")


def cell_c_ff(band: int, vctrl: float, corner: str = "tt") -> dict[str, float]:
    """Differential (odd-mode) capacitance of one cell and its tap loads, fF."""
    v, p = _var(corner), _pair(corner)
    bank = 0.0
    for k in range(4):
        w = CELL["w_lsb_um"] * 2 ** k
        state = "off" if (band >> k) & 1 else "on"       # bit high: source/drain at vdd, low C
        bank += w * v["band"][state] / 2                  # two devices in series a-b
    c_an = CELL["w_an_um"] * _interp(v["analog"], vctrl)
    cc = CELL["c_couple_ff"]
    analog = (c_an * cc / (c_an + cc)) / 2                # behind its coupling cap, a-b series
    fixed = p["core"] + p["taps"] + CELL["c_fix_ff"]
    return dict(bank=bank, analog=analog, fixed=fixed, total=bank + analog + fixed)


LINE_RC = {"tt": (1.0, 1.0), "ss": (1.35, 1.05), "ff": (0.77, 0.95)}


def predict_ghz(band: int, vctrl: float, corner: str = "tt") -> float:
    """Predicted oscillator frequency of one band at one control voltage, GHz."""
    line_r, line_c = LINE_RC[corner]
    lad = ladder(line_r, line_c)
    c_seg = lad["c_seg_diff_f"] + cell_c_ff(band, vctrl, corner)["total"] * 1e-15
    c_tot = N_CELLS * c_seg
    f0 = 1 / (2 * math.sqrt(lad["l_tot_h"] * c_tot))
    w0 = 2 * math.pi * f0
    q = w0 * lad["l_tot_h"] / lad["r_tot_ohm"]
    return f0 * K_DISP * math.sqrt(1 - 1 / q ** 2) / 1e9


def plan(f_lo_ghz: float = 5.88, f_hi_ghz: float = 6.96, overlap: float = 0.45,
         corner: str = "tt") -> dict[str, float]:
    """Solve the band plan: ring length, band LSB width and analog width such that band 0 at
    0.35 V gives f_lo, band 15 at 0.85 V gives f_hi, and the analog span over 0.35-0.85 V is
    1/(1 - overlap) band steps (adjacent bands then overlap by that share)."""
    global LENGTH_MM
    for _ in range(60):
        lo, hi = predict_ghz(0, 0.35, corner), predict_ghz(15, 0.85, corner)
        step = (predict_ghz(8, 0.6, corner) - predict_ghz(7, 0.6, corner))
        span = predict_ghz(8, 0.85, corner) - predict_ghz(8, 0.35, corner)
        # ratio hi/lo moves with the bank; lo moves with the length; span/step with the analog
        CELL["w_lsb_um"] *= (math.log(f_hi_ghz / f_lo_ghz) / math.log(hi / lo)) ** 0.7
        LENGTH_MM *= (lo / f_lo_ghz) ** 1.6
        CELL["w_an_um"] *= ((step / (1 - overlap)) / span) ** 0.7
    return dict(length_mm=LENGTH_MM, w_lsb_um=CELL["w_lsb_um"], w_an_um=CELL["w_an_um"],
                f_lo=predict_ghz(0, 0.35, corner), f_hi=predict_ghz(15, 0.85, corner))


def main() -> None:
    if "--plan" in sys.argv:
        print("band plan solved:", {k: round(v, 4) for k, v in plan().items()})
    lad = ladder()
    z = math.sqrt(lad["l_tot_h"] / (N_CELLS * (lad["c_seg_diff_f"]
                                                + cell_c_ff(8, 0.6)["total"] * 1e-15)))
    print(f"L0 = {l0_h_per_m() * 1e6:.4f} nH/mm, C_line0 = {cline0_f_per_m() * 1e12:.2f} fF/mm, "
          f"l = {LENGTH_MM} mm, L_tot = {lad['l_tot_h'] * 1e9:.3f} nH, "
          f"R_tot = {lad['r_tot_ohm']:.3f} ohm (Q {Q_LINE:g}), Z_diff = {z:.1f} ohm")
    print("* ladder for ip/rtwo_ring.sp (one segment a cell), from sizing/ring_sizing.py:")
    print(f"*   l_cond = {lad['l_cond_h'] * 1e12:.1f}p  r_cond = {lad['r_cond_ohm']:.4f}*line_r  "
          f"c_ab = {lad['c_ab_f'] * 1e15:.2f}f*line_c  c_gnd = {lad['c_gnd_f'] * 1e15:.2f}f*line_c")
    for corner in LINE_RC:
        print(f"\ncorner {corner}: cell C (fF, differential) and predicted GHz")
        c8 = cell_c_ff(8, 0.6, corner)
        print(f"  band 8 at 0.6 V: bank {c8['bank']:.1f} analog {c8['analog']:.1f} "
              f"fixed {c8['fixed']:.1f} total {c8['total']:.1f}")
        vs = [0.30, 0.35, 0.45, 0.60, 0.75, 0.85, 0.90]
        print("  band " + " ".join(f"{v:6.2f}" for v in vs))
        for b in range(16):
            print(f"  {b:4d} " + " ".join(f"{predict_ghz(b, v, corner):6.3f}" for v in vs))


if __name__ == "__main__":
    main()
