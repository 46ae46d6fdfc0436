"""Taps bench"""
from __future__ import annotations

import os
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import osc  # noqa: E402
import spice  # noqa: E402
from reader import ReaderError, read_taps  # noqa: E402
from reader.taps import crossings, load_wrdata  # noqa: E402

BANDS = {"tt": 7, "ss": 4, "ff": 11}     # about 6.4 GHz at vctrl 0.6 V
F_RANGE_GHZ = (6.24, 6.56)
VCTRL = 0.6
R_CTRL = 200              # the control source's impedance, ohm
R_LOGIC = osc.R_EN_OHM     # ring_en and mon_en as logic outputs
T_OFF_NS = osc.T_OFF_NS    # the ring's start, as the osc bench makes it
T_EN_NS = osc.T_EN_NS
EDGE_NS = osc.T_EDGE_NS
# Read from 12 cycles after the first crossing at tt, which comes 0.54 ns after ring_en. The
# nominal ring reads the same spacing within 0.003 ps from cycle 8 on, but a mismatch sample
# still drifts by a few hundredths of a ps over the run. At ss the spacing still falls from 0.2
# to 0.1 ps over the window, so ss keeps its long run.
T_RISE_NS = {"tt": 0.6, "ss": 3.5}    # allowance for the ring's first cycles to grow
T_RISE_DEFAULT_NS = 2.0
N_SETTLE = {"tt": 12, "ss": 28}       # cycles left to the start-up after the first crossing
N_SETTLE_DEFAULT = 14
N_MEAS = {"tt": 6}                    # cycles read, at least
N_MEAS_DEFAULT = 12
N_SPARE = 1               # a cycle beyond those read, so the run reads 7 at tt
T_NOMINAL_NS = 1 / 6.0    # a long cycle, for the run's length
T_STEP_PS = 2.8           # 57 points a cycle
EXTRA_CELLS = ["div_dummy", "dir_dummy", "xor_dummy"]
TAPS = ["0", "90", "180", "270"]


def extra_blocks() -> str:
    """Port dummies, from ip/ when signoff's netlist does not carry them."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return ""
    return "".join(f".include {spice.IP / (cell + '.sp')}\n" for cell in EXTRA_CELLS
                   if cell not in spice.LEAVES)


def t_stop_ns(corner: spice.Corner) -> float:
    rise = T_RISE_NS.get(corner.name, T_RISE_DEFAULT_NS)
    return round(T_EN_NS + rise + (settle(corner) + cycles_read(corner) + N_SPARE) * T_NOMINAL_NS, 4)


def settle(corner: spice.Corner) -> int:
    return N_SETTLE.get(corner.name, N_SETTLE_DEFAULT)


def cycles_read(corner: spice.Corner) -> int:
    return N_MEAS.get(corner.name, N_MEAS_DEFAULT)


def divider() -> str:
    """The divider on 0 degrees, or its dummy by default."""
    if os.environ.get("TAPS_DIVIDER") == "1":
        return "xdiv ck0p ck0n div_clk vbn vdd 0 div32\ncdiv div_clk 0 5f"
    return "xdd0 ck0p ck0n 0 div_dummy"


def levels() -> list[str]:
    divider_level = ["div32"] if os.environ.get("TAPS_DIVIDER") == "1" else []
    return ["rtwo_ring", "monitor"] + divider_level


def band(corner: spice.Corner) -> int:
    return int(os.environ.get("TAPS_BAND", BANDS.get(corner.name, BANDS["tt"])))


def deck(corner: spice.Corner) -> str:
    code = band(corner)
    bits = "\n".join(f"vbd{k} bd{k} 0 {{{'vdd' if (code >> k) & 1 else 0}}}" for k in range(4))
    outs = " ".join(f"v(ck{tap}{side})" for tap in TAPS for side in "pn")
    loads = "\n".join(f"cd{tap}{side} ck{tap}{side} 0 100f\ncw{tap}{side} ck{tap}{side} 0 5f"
                      for tap in TAPS for side in "pn")
    title = f"* taps bench at {corner.name}" + (f", mismatch sample {corner.seed}" if corner.seed else "")
    return f"""{title}
{spice.header(corner)}{spice.blocks(levels())}{extra_blocks()}
.options method=trap
{osc.OP_OPTIONS}

* supplies, the buffers on their own
vdd vdd 0 {{vdd}}
vddb vddb 0 {{vdd}}

* band code and control voltage
{bits}
vctl vset 0 {VCTRL}
rctl vset vctrl {R_CTRL}

* ring start, ring_alt low
* Hold ring_en high for the operating point, then pulse it low.
ven ren 0 pwl(0 {{vdd}} {T_OFF_NS}n {{vdd}} {T_OFF_NS + EDGE_NS}n 0 {T_EN_NS - EDGE_NS}n 0 {T_EN_NS}n {{vdd}})
rren ren ring_en {R_LOGIC}
vmon mset 0 {{vdd}}
rmon mset mon_en {R_LOGIC}

* bias, ring and tap buffers
xbias vbn vmid vvar vref_lo vref_hi vdd 0 bias
xring t0p t0n t4p t4n vctrl vvar bd0 bd1 bd2 bd3 ring_en 0 vbn vdd 0 rtwo_ring
xb0   t0p t0n ck0p   ck0n   vbn vddb 0 tap_buf
xb180 t0n t0p ck180p ck180n vbn vddb 0 tap_buf
xb90  t4p t4n ck90p  ck90n  vbn vddb 0 tap_buf
xb270 t4n t4p ck270p ck270n vbn vddb 0 tap_buf

* distribution loads and port wiring
{loads}

* divider port, direction samplers and monitor on 0 and 90, dummies on the rest
{divider()}
xdir  ck90p ck90n ck0p  ck0n  dir   vbn vdd 0 dir_sampler
xdirn ck0p  ck0n  ck90p ck90n dir_n vbn vdd 0 dir_sampler
xmon ck0p ck0n ck90p ck90n mon_en 0 0 0 0 0 0 0 vdd 0 cmp_out vbn vdd 0 monitor
xdd90 ck90p ck90n 0 div_dummy
xdd180 ck180p ck180n 0 div_dummy
xdd270 ck270p ck270n 0 div_dummy
xsd180 ck180p ck180n 0 dir_dummy
xsd270 ck270p ck270n 0 dir_dummy
xxd180 ck180p ck180n 0 xor_dummy
xxd270 ck270p ck270n 0 xor_dummy

* logic inputs
cdir dir 0 2f
cdirn dir_n 0 2f
ccmp cmp_out 0 2f

.control
save {outs} i(vddb)
tran {T_STEP_PS}p {t_stop_ns(corner):.4f}n 0 {T_STEP_PS}p
set wr_singlescale
wrdata taps.dat {outs}
meas tran ibuf avg i(vddb) from={t_stop_ns(corner) - (cycles_read(corner) + 2) * T_NOMINAL_NS:.4f}n to={t_stop_ns(corner):.4f}n
let buf_ma = -1000 * ibuf
echo "RESULT buf_ma $&buf_ma"
.endc
.end
"""


def window_start(path: Path, count: int) -> float:
    """Time of tap 0's rising crossing COUNT cycles after its first one."""
    t, signals = load_wrdata(path)
    rises, _ = crossings(t, signals[:, 0] - signals[:, 1])
    rises = rises[rises > T_EN_NS * 1e-9]
    if rises.size <= count:
        raise ReaderError(f"{path}: tap 0 made {rises.size} cycles, {count} are left to the start-up")
    return float(rises[count])


def main() -> int:
    corner = spice.corner_from_env()
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        name = corner.name + (f"_seed{corner.seed}" if corner.seed else "")
        name += "_div32" if os.environ.get("TAPS_DIVIDER") == "1" else ""
        folder = spice.ROOT / "build" / "taps" / name
    sample = f", sample {corner.seed}" if corner.seed else ""
    print(f"# taps: {corner.name}{sample}, band {band(corner)}, vctrl {VCTRL} V, run in {folder}", flush=True)

    # Run the ring, its buffers and their loads
    t0, c0 = time.time(), os.times()
    try:
        res = spice.run(deck(corner), folder, need=["buf_ma"])
    except spice.SimError as exc:
        print(f"taps: simulation failed: {exc}", file=sys.stderr)
        return 1
    c1 = os.times()
    cpu = (c1.children_user + c1.children_system) - (c0.children_user + c0.children_system)
    print(f"# ngspice: wall {time.time() - t0:.0f} s, CPU {cpu:.0f} s", flush=True)

    # Read the taps after the start-up, then the window's last half alone
    wave = folder / "taps.dat"
    try:
        start = window_start(wave, settle(corner))
        n_read = cycles_read(corner)
        r = read_taps(wave, start, t_stop_ns(corner) * 1e-9, min_cycles=n_read)
        t, signals = load_wrdata(wave)
        half = start + (n_read // 2) * r.period_ps * 1e-12
        late = read_taps(wave, half, min_cycles=n_read // 2 - 1)
    except ReaderError as exc:
        print(f"taps: {exc}", file=sys.stderr)
        return 1

    # Measure swing and common mode over the window
    window = t >= start
    levels = signals[window]
    swing = [float(levels[:, k].max() - levels[:, k].min()) for k in range(8)]
    common = float(levels.mean())

    print(f"# window from {start * 1e9:.3f} ns, {r.cycles} cycles, period {r.period_ps:.2f} ps, "
          f"direction {'forward' if r.direction else 'backward'} ({' '.join(r.order)})")
    for pair in r.pairs:
        print(f"# {pair:>9}: rise {r.rise_err_ps[pair]:+.3f} ps, fall {r.fall_err_ps[pair]:+.3f} ps")
    print("# duty " + ", ".join(f"{tap} {r.duty_pct[tap]:.2f} %" for tap in TAPS))
    print(f"# worst {r.worst_pair[0]} ({r.worst_pair[1]}) {r.worst_pair[2]:+.3f} ps; "
          f"last half alone {late.spacing_err_ps:.3f} ps; cycle-to-cycle spread {r.spread_ps:.3f} ps")
    f_ghz = 1e3 / r.period_ps
    if not F_RANGE_GHZ[0] <= f_ghz <= F_RANGE_GHZ[1]:
        print(f"# note: the ring runs at {f_ghz:.3f} GHz, outside {F_RANGE_GHZ[0]}-{F_RANGE_GHZ[1]} GHz; "
              f"set TAPS_BAND or the band table")
    spice.emit("spacing_err_ps", r.spacing_err_ps)
    spice.emit("duty_min_pct", r.duty_min_pct)
    spice.emit("duty_max_pct", r.duty_max_pct)
    spice.emit("direction", r.direction)
    spice.emit("f_ghz", f_ghz)
    spice.emit("swing_mv", 1e3 * min(swing))
    spice.emit("cm_v", common)
    spice.emit("buf_mw", res["buf_ma"] * corner.vdd)
    return 0


if __name__ == "__main__":
    sys.exit(main())
