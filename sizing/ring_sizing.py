"""Rotary ring sizing"""
from __future__ import annotations

import csv
import math
import sys
from functools import lru_cache
from pathlib import Path

TABLES = Path(__file__).resolve().parent / "tables"

# line geometry on TopMetal2
MU0 = 4e-7 * math.pi
C0_LIGHT = 299_792_458.0
T_UM, W_UM, S_UM = 3.0, 6.0, 24.0
EPS_EFF = 4.0
LENGTH_MM = 2.80
Q_LINE = 10.0
F_DESIGN_HZ = 6.4e9
N_CELLS = 8
K_DISP = math.sin(math.pi / 16) / (math.pi / 16)

# cell sizes, as in ip/rtwo_cell.sp
CELL = dict(
    wn_um=36.0, wp_um=28.0,
    wh_um=64.0,
    wk_um=16.0,
    w_lsb_um=3.95,
    w_an_um=10.8,
    c_couple_ff=13.4 * 13.4 * 1.5,
    r_feed_ohm=10.0e3,
)
VCTRL_POINTS = [0.30, 0.35, 0.45, 0.60, 0.75, 0.85, 0.90]
BOLTZMANN = 1.380649e-23


def l0_h_per_m() -> float:
    return MU0 / math.pi * math.log(math.pi * S_UM / (W_UM + T_UM) + 1)


def cline0_f_per_m() -> float:
    return EPS_EFF / (C0_LIGHT ** 2 * l0_h_per_m())


def ladder(line_r: float = 1.0, line_c: float = 1.0) -> dict[str, float]:
    """One segment a cell, series L and R in each conductor, C between and to ground."""
    l_tot = l0_h_per_m() * LENGTH_MM * 1e-3
    r_tot = 2 * math.pi * F_DESIGN_HZ * l_tot / Q_LINE
    c_seg = cline0_f_per_m() * LENGTH_MM * 1e-3 / N_CELLS
    # half of a segment's line C sits between the conductors, half through ground
    return dict(l_tot_h=l_tot, r_tot_ohm=r_tot * line_r,
                l_cond_h=l_tot / (2 * N_CELLS), r_cond_ohm=r_tot / (2 * N_CELLS),
                c_ab_f=c_seg / 2, c_gnd_f=c_seg, c_seg_diff_f=c_seg * line_c)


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
def _parts(corner: str) -> dict[str, tuple[float, float]]:
    out = {}
    for r in _rows("cellparts.csv"):
        if r["corner"] == corner:
            out[r["part"]] = (float(r["c_diff_ff"]), float(r["g_diff_ms"]))
    if not {"core", "core_small", "taps"} <= out.keys():
        raise ValueError(f"cellparts.csv lacks a part at corner {corner}")
    return out


def _interp(xy: list[tuple[float, float]], x: float) -> float:
    for (x0, y0), (x1, y1) in zip(xy, xy[1:]):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise ValueError(f"vctrl {x} outside the table")


def cell_c_ff(band: int, vctrl: float, corner: str = "tt") -> dict[str, float]:
    """Differential capacitance of one cell and its tap loads, fF."""
    var, parts = _var(corner), _parts(corner)

    # band bank, two devices in series between a and b
    bank = 0.0
    for k in range(4):
        state = "off" if (band >> k) & 1 else "on"
        bank += CELL["w_lsb_um"] * 2 ** k * var["band"][state] / 2

    # analog pair behind its coupling caps
    c_an = CELL["w_an_um"] * _interp(var["analog"], vctrl)
    cc = CELL["c_couple_ff"]
    analog = (c_an * cc / (c_an + cc)) / 2

    fixed = parts["core"][0] + parts["taps"][0]
    return dict(bank=bank, analog=analog, fixed=fixed, total=bank + analog + fixed)


# line R and C scales and temperature of each corner of the locked limits file
LINE_RC = {"tt": (1.0, 1.0), "ss": (1.35, 1.05), "ff": (0.77, 0.95), "ff_hot": (1.30, 0.95)}
TEMP_C = {"tt": 27, "ss": 125, "ff": -40, "ff_hot": 125}

# rppd sheet resistance at the corner (260, 286, 234 ohm/sq) and its tempco of 170 ppm/K
RPPD_CORNER = {"tt": 1.0, "ss": 286 / 260 * (1 + 170e-6 * 98), "ff": 234 / 260 * (1 - 170e-6 * 67),
               "ff_hot": 234 / 260 * (1 + 170e-6 * 98)}


def predict_ghz(band: int, vctrl: float, corner: str = "tt") -> float:
    """Predicted oscillator frequency of one band at one control voltage, GHz."""
    line_r, line_c = LINE_RC[corner]
    lad = ladder(line_r, line_c)
    c_tot = N_CELLS * (lad["c_seg_diff_f"] + cell_c_ff(band, vctrl, corner)["total"] * 1e-15)
    f0 = 1 / (2 * math.sqrt(lad["l_tot_h"] * c_tot))
    q = 2 * math.pi * f0 * lad["l_tot_h"] / lad["r_tot_ohm"]
    return f0 * K_DISP * math.sqrt(1 - 1 / q ** 2) / 1e9


def z_diff_ohm(band: int = 8, vctrl: float = 0.6, corner: str = "tt") -> float:
    lad = ladder(*LINE_RC[corner])
    c_tot = N_CELLS * (lad["c_seg_diff_f"] + cell_c_ff(band, vctrl, corner)["total"] * 1e-15)
    return math.sqrt(lad["l_tot_h"] / c_tot)


def startup_margin(corner: str, band: int = 0, vctrl: float = 0.35) -> float:
    """Small-signal negative conductance of a cell over the line's loss conductance a section."""
    lad = ladder(*LINE_RC[corner])
    z = z_diff_ohm(band, vctrl, corner)
    g_line = lad["r_tot_ohm"] / N_CELLS / z ** 2
    g_core, g_taps = -_parts(corner)["core_small"][1] * 1e-3, _parts(corner)["taps"][1] * 1e-3
    return g_core / (g_line + g_taps)


def feed(corner: str = "tt", vctrl: float = 0.6, kvco_hz_per_v: float = 250e6) -> dict[str, float]:
    """Pole and zero of the analog varactor's gate feed, and its noise referred to vctrl."""
    temp_k = TEMP_C[corner] + 273.15
    r = CELL["r_feed_ohm"] * RPPD_CORNER[corner]
    cc = CELL["c_couple_ff"] * 1e-15
    cv = CELL["w_an_um"] * _interp(_var(corner)["analog"], vctrl) * 1e-15

    # the gate sees vctrl through cv and the line (an AC ground) through cc
    zero_hz = 1 / (2 * math.pi * r * cc)
    pole_hz = 1 / (2 * math.pi * r * (cc + cv))

    # sixteen independent feeds, each moving one sixteenth of the tuning
    vn_gate = math.sqrt(4 * BOLTZMANN * temp_k * r)
    vn_vctrl = vn_gate / math.sqrt(2 * N_CELLS)
    return dict(zero_hz=zero_hz, pole_hz=pole_hz, vn_gate_v_rthz=vn_gate,
                vn_vctrl_v_rthz=vn_vctrl, fn_hz_rthz=vn_vctrl * kvco_hz_per_v)


def plan(f_lo_ghz: float = 5.98, f_hi_ghz: float = 7.14, overlap: float = 0.45,
         corner: str = "tt") -> dict[str, float]:
    """Solve length, band LSB and analog width for the band plan's ends and overlap."""
    global LENGTH_MM
    for _ in range(60):
        lo, hi = predict_ghz(0, 0.35, corner), predict_ghz(15, 0.85, corner)
        step = predict_ghz(8, 0.6, corner) - predict_ghz(7, 0.6, corner)
        span = predict_ghz(8, 0.85, corner) - predict_ghz(8, 0.35, corner)
        CELL["w_lsb_um"] *= (math.log(f_hi_ghz / f_lo_ghz) / math.log(hi / lo)) ** 0.7
        LENGTH_MM *= (lo / f_lo_ghz) ** 1.6
        CELL["w_an_um"] *= ((step / (1 - overlap)) / span) ** 0.7
    return dict(length_mm=LENGTH_MM, w_lsb_um=CELL["w_lsb_um"], w_an_um=CELL["w_an_um"],
                f_lo=predict_ghz(0, 0.35, corner), f_hi=predict_ghz(15, 0.85, corner))


def main() -> None:
    if "--plan" in sys.argv:
        print("band plan solved:", {k: round(v, 4) for k, v in plan().items()})

    # line and ladder
    lad = ladder()
    print(f"L0 = {l0_h_per_m() * 1e6:.4f} nH/mm, C_line0 = {cline0_f_per_m() * 1e12:.2f} fF/mm, "
          f"l = {LENGTH_MM} mm, L_tot = {lad['l_tot_h'] * 1e9:.3f} nH, "
          f"R_tot = {lad['r_tot_ohm']:.3f} ohm (Q {Q_LINE:g}), Z_diff = {z_diff_ohm():.1f} ohm")
    print("ladder for ip/rtwo_ring.sp, one segment a cell:")
    print(f"  l_cond = {lad['l_cond_h'] * 1e12:.1f}p  r_cond = {lad['r_cond_ohm']:.4f}*line_r  "
          f"c_ab = {lad['c_ab_f'] * 1e15:.2f}f*line_c  c_gnd = {lad['c_gnd_f'] * 1e15:.2f}f*line_c")

    # varactor feed
    fd = feed()
    print(f"analog varactor feed {CELL['r_feed_ohm'] / 1e3:.1f} kOhm: zero {fd['zero_hz'] / 1e6:.1f} MHz, "
          f"pole {fd['pole_hz'] / 1e6:.1f} MHz (vctrl 0.6 V, tt); thermal noise "
          f"{fd['vn_gate_v_rthz'] * 1e9:.1f} nV/rtHz a gate, "
          f"{fd['vn_vctrl_v_rthz'] * 1e9:.2f} nV/rtHz referred to vctrl")

    # every corner
    for corner in LINE_RC:
        c8 = cell_c_ff(8, 0.6, corner)
        print(f"\ncorner {corner}: start-up margin {startup_margin(corner):.2f} (band 0, 0.35 V); "
              f"band 8 at 0.6 V cell C (fF) bank {c8['bank']:.1f} analog {c8['analog']:.1f} "
              f"fixed {c8['fixed']:.1f} total {c8['total']:.1f}")
        print("  band " + " ".join(f"{v:6.2f}" for v in VCTRL_POINTS))
        for b in range(16):
            print(f"  {b:4d} " + " ".join(f"{predict_ghz(b, v, corner):6.3f}" for v in VCTRL_POINTS))


if __name__ == "__main__":
    main()
