"""Decks and readers of the model bench"""
from __future__ import annotations

import math
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import osc  # noqa: E402
import spice  # noqa: E402
# read_waves is served from here to the model and lock benches
from waves import crossings, read_waves  # noqa: E402,F401

K_BOLTZMANN = 1.380649e-23
F_LOW, F_HIGH = 6.24e9, 6.56e9
# the sweeps' points inside the window, whose edges come from the corner's supply
GRID_INSIDE = [0.45, 0.60, 0.75]
T_STEP_PS = osc.T_STEP_PS
T_EN_NS = osc.T_EN_NS

# Read the ring only at full swing. From ring_en it takes about 2.5 ns at tt and ff but 8 to 9 ns
# at ss, where the cells' small-signal margin over the line is only about 1.4.
SETTLE_NS = {"tt": 3.6, "ff": 3.6, "ss": 9.5}

# band slots of the sweep: settle after the switch, then the periods read
SLOT_SETTLE_NS = 0.5
SLOT_CYCLES = 5
SLOT_GROWTH = 0.02

# The model's sweeps away from vmid start reading at tt and ff once the ring's frequency holds
# within 0.02 % (2.6 ns after ring_en), and read four periods a slot, which moves no band by more
# than 0.01 % (tt, commit e1185a5). At ss the frequency still wanders by 0.03 % near 9.5 ns, so
# the start stays there. The lock bench keeps the settle and slot above.
FIT_SETTLE_NS = {"tt": 2.8, "ff": 2.8, "ss": 9.5}
FIT_SLOT_CYCLES = 4

# dynamic step of vctrl
STEP_FROM, STEP_TO = 0.60, 0.75
STEP_RAMP_PS = 40.0

# impulse sensitivity run
KICKS = 10
KICK_SPACING_CYCLES = 4
KICK_CHARGE_C = 10e-15
KICK_WIDTH_PS = 4.0
ISF_STEP_PS = 1.5
BIAS_POINTS = 16

# pump, PFD and divider
F_REF = 200e6
R_SOURCE = 200.0
T_EDGE = 50e-12
PUMP_INSIDE = [0.55, 0.75]
PUMP_SHORT_S = 0.1e-9
PUMP_LONG_S = 1.5e-9
PUMP_BEFORE_S = 2.0e-9
PUMP_SWITCH_S = 0.6e-9
# Stop 1.5 ns after the last reference edge. The up edge that ends the long early pulse comes
# 0.48 ns after it at tt and 0.66 ns at ss. The clocks keep their full last cycle, so the
# waveform up to there is the full run's (tt, commit e480a56).
PUMP_AFTER_S = 1.5e-9
PUMP_STEP_PS = 20.0
R_TAP_SOURCE = 10.0
# Stop after div_clk's second rising edge. Its first two, at 1.1 and 2.1 of its periods, give the
# delay of its second and third within 0.01 ps (tt, commit e1185a5).
FIT_DIV_OUTPUTS = 2.5
C_TAP_LOAD = "126f"
NOISE_FREQS = [10.0 ** (k / 2) for k in range(6, 19)]

# capacitance on vctrl, the loop's band and the ramp's
LOOP_HZ = 5e6
RAMP_HZ = 100e6

BIAS_STANDINS = ("ibn", "xbn", "irep", "xrep", "bvar")


# ring netlist, from the osc bench's deck

def window(corner: spice.Corner) -> tuple[float, float]:
    """vref_lo and vref_hi at the corner's supply."""
    return osc.window(corner)


def grid(corner: spice.Corner) -> list[float]:
    """The sweeps' control voltages, the window's edges first and last."""
    low, high = window(corner)
    return [low, *GRID_INSIDE, high]


def pump_vctrls(corner: spice.Corner) -> list[float]:
    low, high = window(corner)
    return [low, *PUMP_INSIDE, high]


def with_bias_block(deck: str, supply: str = "vddb") -> str:
    """DECK with the osc bench's vbn and vvar stand-ins replaced by the bias block."""
    kept = []
    for line in deck.splitlines():
        head = line.split()[0].lower() if line.split() else ""
        if head in BIAS_STANDINS:
            continue
        if line.startswith("*") and "stands in for the bias block" in line:
            continue
        kept.append(line)
    text = "\n".join(kept) + "\n"
    if not re.search(r"(?m)^x\S*\s.*\sbias\s*$", text):
        text = text.replace("* --- DUT ---", f"xbias vbn vmid vvar vref_lo vref_hi {supply} 0 bias\n* --- DUT ---", 1)
    drivers = [ln for ln in text.splitlines()
               if ln and ln[0] not in "*.+" and re.search(r"\bvvar\b", ln)]
    if len(drivers) != 2 or not any(d.rstrip().endswith(" bias") for d in drivers):
        raise spice.SimError("osc deck: vvar is not driven by the bias block alone: " + "; ".join(drivers))
    return text


def ring_netlist(corner: spice.Corner, band: int) -> str:
    """The osc bench's ring, buffers and loads, biased by the bias block, without its control."""
    deck = osc.deck(corner, band, [0.6], osc.SETTLE_NS.get(corner.name, osc.T_SETTLE_NS), 1)
    body = deck[:deck.index(".control")]
    if not re.search(r"(?m)^vctl vctrl 0 ", body):
        raise spice.SimError("osc deck: no vctl source on vctrl")
    return with_bias_block(body)


def set_source(netlist: str, name: str, node: str, value: str) -> str:
    """Replace the element NAME (NAME NODE 0 ...) by NAME NODE 0 VALUE."""
    text, n = re.subn(rf"(?m)^{name} {node} 0 .*$", f"{name} {node} 0 {value}", netlist)
    if n != 1:
        raise spice.SimError(f"deck has no single source {name} on {node}")
    return text


def band_pwl(bands: list[int], t0_ns: float, slot_ns: float, bit: int) -> str:
    """PWL of band bit BIT for the band sequence BANDS, each held SLOT_NS from T0_NS."""
    level = lambda b: "{vdd}" if (b >> bit) & 1 else "0"  # noqa: E731
    pts = [f"0 {level(bands[0])}"]
    for k in range(1, len(bands)):
        t = t0_ns + k * slot_ns
        pts += [f"{t - 0.01:.4f}n {level(bands[k - 1])}", f"{t + 0.01:.4f}n {level(bands[k])}"]
    return "pwl(" + " ".join(pts) + ")"


def settle_ns(corner: spice.Corner, fit: bool = False) -> float:
    table = FIT_SETTLE_NS if fit else SETTLE_NS
    return table.get(corner.name, max(table.values()))


def sweep_timing(corner: spice.Corner, n_bands: int, fit: bool = False) -> tuple[float, float, float]:
    """First slot's start, slot length and stop time (ns) of a band sweep (FIT as the fit reads it)."""
    slot = SLOT_SETTLE_NS + (FIT_SLOT_CYCLES if fit else SLOT_CYCLES) / 5.8 + 0.15
    t0 = T_EN_NS + settle_ns(corner, fit) - SLOT_SETTLE_NS
    return t0, slot, t0 + n_bands * slot


def sweep_deck(corner: spice.Corner, bands: list[int], vctrl: float, tail: str = "", fit: bool = False) -> str:
    """The ring from a DC start at VCTRL, stepping through BANDS, one slot each.

    TAIL "step" or "ramp" holds the last band after its slot while vctrl steps (step_tail) or
    ramps (ramp_tail), and the current into vctrl is kept as well. FIT times it as the model's
    own fit reads it."""
    t0, slot, stop = sweep_timing(corner, len(bands), fit)
    net = ring_netlist(corner, bands[0])
    for k in range(4):
        net = set_source(net, f"vbd{k}", f"bd{k}", band_pwl(bands, t0, slot, k))
    source, vectors = f"{vctrl}", "v(t0p) v(t0n) v(t4p) v(t4n)"
    if tail == "step":
        _, t_step, stop = step_tail(corner, len(bands), fit)
        ramp = STEP_RAMP_PS * 1e-3
        source = f"pwl(0 {vctrl} {t_step:.4f}n {vctrl} {t_step + ramp:.4f}n {vctrl + STEP_TO - STEP_FROM:.4f})"
    elif tail == "ramp":
        t_ramp0, t_ramp, v1 = ramp_tail(corner, len(bands), vctrl, fit)
        stop = t_ramp0 + t_ramp
        source = f"pwl(0 {vctrl} {t_ramp0:.4f}n {vctrl} {stop:.4f}n {v1})"
    elif tail:
        raise spice.SimError(f"sweep deck: unknown tail {tail!r}")
    if tail:
        vectors += " i(vctl)"
    net = set_source(net, "vctl", "vctrl", source)
    return f"""* model bench: ring sweep of bands {min(bands)}-{max(bands)} at vctrl {vctrl}{f', then a {tail}' if tail else ''}
{net}
.control
save {vectors}
tran {T_STEP_PS}p {stop:.4f}n 0 {T_STEP_PS}p
set wr_singlescale
set wr_vecnames
wrdata sweep.dat {vectors}
echo "RESULT done 1"
.endc
.end
"""


def step_tail(corner: spice.Corner, n_bands: int, fit: bool = False) -> tuple[float, float, float]:
    """Start of the first window, the step and the stop (ns) of a step after a sweep's last slot."""
    t0, slot, _ = sweep_timing(corner, n_bands, fit)
    t_a = t0 + (n_bands - 1) * slot + SLOT_SETTLE_NS
    t_step = t_a + 1.3
    return t_a, t_step, t_step + 0.4 + 1.3


def ramp_tail(corner: spice.Corner, n_bands: int, v0: float, fit: bool = False) -> tuple[float, float, float]:
    """Start and length (ns) and end voltage of a ramp after a sweep's last slot, 0.6 V up in 3 ns.

    From the window's foot the ramp gives four capacitance points of four periods each, at about
    0.43, 0.56, 0.68 and 0.81 V. A falling ramp reads about 5 % less at the same vctrl (old
    bias, tt), so the ramp rises as the separate ramp run before it did."""
    _, _, end = sweep_timing(corner, n_bands, fit)
    return end, 3.0, v0 + 0.6


def feed_deck(corner: spice.Corner, band: int, vctrl: float, noise: bool = True) -> str:
    """AC from vctrl to a varactor gate and, with NOISE, .noise at that gate and vvar, the ring
    balanced with its heads on."""
    net = ring_netlist(corner, band)
    net = set_source(net, "vctl", "vctrl", f"dc {vctrl} ac 1")
    net = set_source(net, "ven", "ring_en_src", "{vdd}")
    gate = "xring.xc2.ga"
    noise_runs = f"""noise v({gate}) vctl dec 5 1k 1g 1
setplot noise1
set filetype=ascii
write gate_noise.raw all
noise v(vvar) vctl dec 5 1k 1g
setplot noise3
write vvar_noise.raw all
""" if noise else ""
    return f"""* model bench: varactor gate feed, band {band}, vctrl {vctrl}
{net}
.control
ac dec 20 1k 1g
set wr_singlescale
set wr_vecnames
let gr = real(v({gate}))
let gi = imag(v({gate}))
let yr = real(i(vctl))
let yi = imag(i(vctl))
wrdata feed_ac.dat gr gi yr yi
{noise_runs}echo "RESULT done 1"
.endc
.end
"""


def isf_deck(corner: spice.Corner, band: int, vctrl: float, f_hz: float) -> tuple[str, list[float]]:
    """The ring at BAND, VCTRL with KICKS charge kicks into t4p, each a cycle plus 1/KICKS apart."""
    per = 1 / f_hz
    t_first = (T_EN_NS + settle_ns(corner)) * 1e-9 + 2 * per
    spacing = KICK_SPACING_CYCLES * per + per / KICKS
    times = [t_first + j * spacing for j in range(KICKS)]
    stop = times[-1] + (KICK_SPACING_CYCLES + 1) * per
    i_peak = 2 * KICK_CHARGE_C / (KICK_WIDTH_PS * 1e-12)
    half = KICK_WIDTH_PS * 1e-12 / 2
    pts = ["0 0"]
    for t in times:
        pts += [f"{t - half:.6e} 0", f"{t:.6e} {i_peak:.6g}", f"{t + half:.6e} 0"]
    net = ring_netlist(corner, band)
    net = set_source(net, "vctl", "vctrl", f"{vctrl}")
    step = ISF_STEP_PS
    deck = f"""* model bench: impulse sensitivity of the ring, band {band}, vctrl {vctrl}
{net}
* charge kicks into conductor a of cell 4, {KICK_CHARGE_C * 1e15:.0f} fC each
ikick 0 t4p pwl({' '.join(pts)})
.control
save v(t4p) v(t4n)
tran {step}p {stop * 1e9:.4f}n 0 {step}p
set wr_singlescale
set wr_vecnames
wrdata isf.dat v(t4p) v(t4n)
echo "RESULT done 1"
.endc
.end
"""
    return deck, times


def cell_noise_deck(corner: spice.Corner, band: int, vctrl: float,
                    points: list[tuple[float, float]]) -> str:
    """Noise of the current into a, device by device, of one rtwo_cell held at each (a, b) of POINTS."""
    bits = "".join(f"vbd{k} bd{k} 0 {{{'vdd' if (band >> k) & 1 else 0}}}\n" for k in range(4))
    runs = []
    for k, (va, vb) in enumerate(points):
        runs += [f"alter va dc = {va:.5f}", f"alter vb dc = {vb:.5f}",
                 "noise v(nout) va dec 5 1k 1g 1", f"setplot noise{2 * k + 1}", "set filetype=ascii",
                 f"write cell_noise_{k}.raw all"]
    return f"""* model bench: device noise of one ring cell at {len(points)} points of its cycle
{spice.header(corner)}{spice.blocks()}
vdd vdd 0 {{vdd}}
xbias vbn vmid vvar vref_lo vref_hi vdd 0 bias
{bits}vctl vctrl 0 {vctrl}
va na 0 dc 0.6 ac 1
vb nb 0 dc 0.6
* ammeter into a, read as a voltage of 1 V per A
vam na a 0
hout nout 0 vam 1
xcell a nb vctrl vvar bd0 bd1 bd2 bd3 0 0 vdd 0 rtwo_cell
.control
{chr(10).join(runs)}
echo "RESULT done 1"
.endc
.end
"""


def clock_pwl(edges: list[float], period: float, stop: float) -> str:
    """A CMOS clock: a rise at each of EDGES, a fall half a period later, T_EDGE 0-100 % edges."""
    pts = ["0 0"]
    for t in edges:
        pts += [f"{t - T_EDGE / 2:.6e} 0", f"{t + T_EDGE / 2:.6e} {{vdd}}",
                f"{t + period / 2 - T_EDGE / 2:.6e} {{vdd}}", f"{t + period / 2 + T_EDGE / 2:.6e} 0"]
    pts.append(f"{stop:.6e} 0")
    return "pwl(" + " ".join(pts) + ")"


def pump_timing() -> dict[str, object]:
    """Reference and divided edges of the pump run.

    Locked cycles alternate with three cycles of div late by PUMP_SHORT_S, three of div early,
    one of div late by PUMP_LONG_S and one of div early, whose reset ends the run (END). The
    clocks are written up to STOP, the end of the last cycle's window.

    Each cycle's charge is read over its own window, from PUMP_BEFORE_S before its reference
    edge to the next window. The third of three equal short cycles is read, because the trim
    loop carries part of each pulse into the next cycles."""
    per = 1 / F_REF
    short, long = PUMP_SHORT_S, PUMP_LONG_S
    offsets = [0, 0, short, short, short, 0, 0, -short, -short, -short, 0, 0, long, 0, 0, -long]
    ref = [PUMP_BEFORE_S + 0.5e-9 + k * per for k in range(len(offsets))]
    div = [r + o for r, o in zip(ref, offsets)]
    return {"per": per, "ref": ref, "div": div, "stop": ref[-1] + per - PUMP_BEFORE_S,
            "end": ref[-1] + PUMP_AFTER_S,
            "lock": [1, 6, 11], "up_short": 4, "dn_short": 9, "up_long": 12, "dn_long": 15}


def pump_deck(corner: spice.Corner, vctrl: float) -> str:
    """PFD, pump and bias block at VCTRL, with an AC run of the pump's output."""
    tm = pump_timing()
    per, stop = tm["per"], tm["stop"]
    return f"""* model bench: PFD and pump at vctrl {vctrl}
{spice.header(corner)}{spice.blocks(stdcells=True)}
.options method=trap
vdd vdd 0 {{vdd}}
xbias vbn vmid vvar vref_lo vref_hi vdd 0 bias
vrefs refs 0 {clock_pwl(tm['ref'], per, stop)}
rref refs ref {R_SOURCE}
vdivs divs 0 {clock_pwl(tm['div'], per, stop)}
rdiv divs div {R_SOURCE}
xpfd ref div up upb dn dnb vdd 0 pfd
vhold hold 0 0
vc vctrl 0 dc {vctrl} ac 1
xcp up upb dn dnb hold vctrl vmid vrep vbn vdd 0 cp
.control
save v(ref) v(div) v(up) v(dn) i(vc)
ac lin 1 10meg 10meg
let yi = imag(i(vc))
echo "RESULT y_out_imag $&yi"
tran {PUMP_STEP_PS / 4:.3g}p {tm['end']:.6e} 0 {PUMP_STEP_PS:.3g}p
set wr_singlescale
set wr_vecnames
wrdata pump.dat v(ref) v(div) v(up) v(dn) i(vc)
echo "RESULT done 1"
.endc
.end
"""


def pump_noise_deck(corner: spice.Corner, vctrl: float) -> str:
    """Noise of the pump's output current into a source held at VCTRL, with both sources on vctrl
    and then both in the dump branch."""
    return f"""* model bench: pump noise at vctrl {vctrl}
{spice.header(corner)}{spice.blocks()}
vdd vdd 0 {{vdd}}
xbias vbn vmid vvar vref_lo vref_hi vdd 0 bias
vup up 0 {{vdd}}
vupb upb 0 0
vdn dn 0 {{vdd}}
vdnb dnb 0 0
vhold hold 0 0
vc vcs 0 dc {vctrl} ac 1
* ammeter on the pump's output, read as a voltage of 1 V per A
vam vcs vctrl 0
hout nout 0 vam 1
xcp up upb dn dnb hold vctrl vmid vrep vbn vdd 0 cp
.control
set filetype=ascii
noise v(nout) vc dec 5 1k 1g
setplot noise1
write pump_on.raw onoise_spectrum
alter vup dc = 0
alter vupb dc = {corner.vdd}
alter vdn dc = 0
alter vdnb dc = {corner.vdd}
noise v(nout) vc dec 5 1k 1g
setplot noise3
write pump_off.raw onoise_spectrum
echo "RESULT done 1"
.endc
.end
"""


def lpf_deck(corner: spice.Corner) -> str:
    """The loop filter driven by an AC current: its impedance."""
    return f"""* model bench: loop filter impedance
{spice.header(corner)}{spice.blocks()}
iin 0 vctrl dc 0 ac 1
* DC path for the operating point only (1 TOhm)
rdc vctrl 0 1e12
xlpf vctrl 0 lpf
.control
ac dec 1 1k 10meg
let zr = real(v(vctrl))
let zi = imag(v(vctrl))
set wr_singlescale
set wr_vecnames
wrdata lpf.dat zr zi
echo "RESULT done 1"
.endc
.end
"""


def div_deck(corner: spice.Corner, f_hz: float, vcm: float, amp: float, outputs: float = 3.6) -> str:
    """The 0 degree tap buffer and div32 from a conductor pair at F_HZ through R_TAP_SOURCE, for
    OUTPUTS periods of div_clk."""
    per = 1 / f_hz
    stop = outputs * 32 / f_hz
    step = per / 60
    return f"""* model bench: divider delay at {f_hz / 1e9:.3f} GHz
{spice.header(corner)}{spice.blocks(['div32'], stdcells=True)}
* Go from the failed Newton start straight to source stepping, which converges in under 400
* iterations. Gmin stepping fails at tt and ff after about 5000, half the run's CPU, and takes
* about 3000 at ss to a point that gives the same delay within 0.001 ps.
.options method=trap gminsteps=0
vdd vdd 0 {{vdd}}
xbias vbn vmid vvar vref_lo vref_hi vdd 0 bias
vsp sp 0 sin({vcm:.4f} {amp:.4f} {f_hz:.6g} 0 0 0)
vsn sn 0 sin({vcm:.4f} {amp:.4f} {f_hz:.6g} 0 0 180)
rsp sp rp {R_TAP_SOURCE}
rsn sn rn {R_TAP_SOURCE}
xb0 rp rn ck0p ck0n vbn vdd 0 tap_buf
ctp ck0p 0 {C_TAP_LOAD}
ctn ck0n 0 {C_TAP_LOAD}
xdiv ck0p ck0n div_clk vbn vdd 0 div32
* next stage, the PFD flop's clock pin (2.8 fF in the kit's typical Liberty)
* A capacitor stands in for the PFD, because with the PFD itself the operating point fails at
* the last TSPC stage.
cpfd div_clk 0 2.8f
.ic v(xdiv.xd2.mn)=0.7
.control
save v(ck0p) v(ck0n) v(xdiv.h2p) v(xdiv.h2n) v(xdiv.c2) v(xdiv.c4) v(xdiv.c8) v(xdiv.c16) v(div_clk)
tran {step:.4e} {stop:.6e} 0 {step:.4e}
set wr_singlescale
set wr_vecnames
wrdata div.dat v(ck0p) v(ck0n) v(xdiv.h2p) v(xdiv.h2n) v(xdiv.c2) v(xdiv.c4) v(xdiv.c8) v(xdiv.c16) v(div_clk)
echo "RESULT done 1"
.endc
.end
"""


# readers

def read_raw(path: Path) -> dict[str, np.ndarray]:
    """Vectors of an ngspice ASCII raw file (real or complex), by name."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimError(f"{path}: no raw file")
    lines = path.read_text().splitlines()
    try:
        n_vars = int(next(ln for ln in lines if ln.startswith("No. Variables:")).split(":")[1])
        n_pts = int(next(ln for ln in lines if ln.startswith("No. Points:")).split(":")[1])
        at_vars = lines.index("Variables:")
        at_vals = lines.index("Values:")
    except (StopIteration, ValueError) as exc:
        raise spice.SimError(f"{path}: not an ASCII raw file") from exc
    names = [lines[at_vars + 1 + k].split()[1].lower() for k in range(n_vars)]
    names = [n[2:-1] if n.startswith("v(") and n.endswith(")") else n for n in names]
    tokens = " ".join(lines[at_vals + 1:]).split()
    if len(tokens) != n_pts * (n_vars + 1):
        raise spice.SimError(f"{path}: {len(tokens)} values, {n_pts * (n_vars + 1)} expected")
    values = np.zeros((n_pts, n_vars))
    for p in range(n_pts):
        row = tokens[p * (n_vars + 1):(p + 1) * (n_vars + 1)]
        if int(row[0]) != p:
            raise spice.SimError(f"{path}: point {p} out of order")
        values[p] = [float(x.split(",")[0]) for x in row[1:]]
    return {name: values[:, k] for k, name in enumerate(names)}


def frequency(edges: np.ndarray, t_from: float, t_to: float, least: int = 4) -> float:
    """Mean frequency of the rising EDGES between T_FROM and T_TO."""
    inside = edges[(edges >= t_from) & (edges <= t_to)]
    if len(inside) < least + 1:
        raise spice.SimError(f"{len(inside)} edges between {t_from:.4g} and {t_to:.4g} s, "
                             f"{least + 1} needed")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def sweep_frequencies(waves: dict[str, np.ndarray], bands: list[int], t0_ns: float,
                      slot_ns: float, cycles: int = SLOT_CYCLES) -> dict[int, tuple[float, float]]:
    """Band -> (frequency Hz, lag of cell 4 behind cell 0 in degrees) of each slot, whose read
    holds at least CYCLES - 1 whole periods down to 5.8 GHz."""
    t = waves["time"]
    d0 = waves["v(t0p)"] - waves["v(t0n)"]
    d4 = waves["v(t4p)"] - waves["v(t4n)"]
    e0, e4 = crossings(t, d0), crossings(t, d4)
    out = {}
    for k, band in enumerate(bands):
        a = (t0_ns + k * slot_ns + SLOT_SETTLE_NS) * 1e-9
        b = (t0_ns + (k + 1) * slot_ns - 0.02) * 1e-9
        f = frequency(e0, a, b, least=cycles - 1)
        check_settled(t, d0, a, b, f"band {band}")
        first = e0[e0 >= a][0]
        lag_t = e4[e4 >= first][0] - first
        out[band] = (f, (360 * lag_t * f) % 360)
    return out


def check_settled(t: np.ndarray, y: np.ndarray, t_from: float, t_to: float, what: str) -> None:
    """Fail when the swing of Y in the last third of T_FROM-T_TO differs from the first third's by
    more than SLOT_GROWTH."""
    third = (t_to - t_from) / 3
    first = np.abs(y[(t >= t_from) & (t < t_from + third)])
    last = np.abs(y[(t > t_to - third) & (t <= t_to)])
    if len(first) < 3 or len(last) < 3:
        raise spice.SimError(f"{what}: too few points to judge the swing")
    growth = last.max() / first.max() - 1
    if abs(growth) > SLOT_GROWTH:
        raise spice.SimError(f"{what}: the swing still moves by {growth * 100:+.1f} % while it is read")


def fit_isf(edges: np.ndarray, kicks: list[float], period: float, skip: int = 2
            ) -> tuple[np.ndarray, np.ndarray, float]:
    """Kick phases (0-1 after a rising crossing) and the timing shift each kick leaves (s).

    The crossings are fitted as t_n = a + b n + c n^2 + the sum of the shifts of the kicks before
    them; SKIP crossings after every kick are left out while the ring's amplitude recovers.
    Returns the phases, the shifts and the fit's rms residual (s)."""
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if len(kicks) < 3 or len(edges) < 3 * len(kicks):
        raise spice.SimError(f"ISF fit: {len(edges)} crossings for {len(kicks)} kicks")
    n = np.rint((edges - edges[0]) / period)
    if np.any(np.diff(n) != 1):
        raise spice.SimError("ISF fit: a crossing is missing or doubled")
    after = np.searchsorted(edges, kicks)
    if np.any(after == 0) or np.any(after >= len(edges)):
        raise spice.SimError("ISF fit: a kick lies outside the crossings")
    use = np.ones(len(edges), bool)
    for a in after:
        use[a:a + skip] = False
    cols = [np.ones_like(n), n, n ** 2]
    cols += [(np.arange(len(edges)) >= a).astype(float) for a in after]
    design = np.column_stack(cols)[use]
    coef, *_ = np.linalg.lstsq(design, edges[use], rcond=None)
    resid = edges[use] - design @ coef
    phases = ((kicks - edges[after - 1]) / period) % 1.0
    return phases, coef[3:], float(np.sqrt(np.mean(resid ** 2)))


def fit_white_flicker(freqs: np.ndarray, psd: np.ndarray) -> tuple[float, float]:
    """W and K of PSD = W + K/f, fitted by least squares on the relative error."""
    freqs, psd = np.asarray(freqs, float), np.asarray(psd, float)
    if len(freqs) < 3 or np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise spice.SimError("noise fit: too few or garbled points")
    design = np.column_stack([np.ones_like(freqs), 1 / freqs]) / psd[:, None]
    coef, *_ = np.linalg.lstsq(design, np.ones_like(freqs), rcond=None)
    return max(coef[0], 0.0), max(coef[1], 0.0)


def ring_phase_noise(phases: np.ndarray, shifts_per_c: np.ndarray, f0: float,
                     white: np.ndarray, flicker: dict[str, np.ndarray], nodes: int,
                     white_stationary: float, offsets: list[float]) -> list[tuple[float, float]]:
    """L(f) in dBc/Hz of a ring whose NODES equal nodes each see, at the kick phases, the timing
    sensitivity SHIFTS_PER_C (s/C), a white current noise WHITE (A^2/Hz, one-sided), flicker
    coefficients K per device (A^2, PSD = K/f) and a stationary white WHITE_STATIONARY.

    Timing diffuses at <h^2 S_w>/2 a second, so L(f) = f0^2 (<h^2 S_w> + sum <h sqrt K>^2 / f)
    / (2 f^2) for each node; the nodes' sources are independent."""
    order = np.argsort(phases)
    h = np.asarray(shifts_per_c, float)[order]
    w = np.asarray(white, float)[order] + white_stationary
    white_term = np.mean(h ** 2 * w)
    flicker_term = sum(np.mean(h * np.sqrt(np.asarray(k, float)[order])) ** 2
                       for k in flicker.values())
    out = []
    for f in offsets:
        ell = nodes * f0 ** 2 * (white_term + flicker_term / f) / (2 * f ** 2)
        out.append((f, 10 * math.log10(ell)))
    return out


def feed_pole(freqs: np.ndarray, real: np.ndarray, imag: np.ndarray) -> float:
    """Frequency where the gate's response to vctrl, a high-pass, falls through 45 degrees of
    phase after its peak (the corner of the AC-coupled gates, their feeds and vvar).

    The phase is unwrapped and its peak must reach 60 degrees. Below the peak a slower corner
    (the bias block's own loop on vvar) can pull the phase down again, so the search starts there."""
    phase = np.degrees(np.unwrap(np.arctan2(imag, real)))
    top = int(np.argmax(phase))
    after = phase[top:]
    below = np.nonzero((after[:-1] >= 45) & (after[1:] < 45))[0]
    if phase[top] < 60 or not len(below):
        raise spice.SimError(f"gate feed: no 45 degree point (phase {phase[0]:.0f}, peak {phase[top]:.0f}, "
                             f"end {phase[-1]:.0f} degrees)")
    k = top + int(below[0])
    x0, x1 = math.log(freqs[k]), math.log(freqs[k + 1])
    return math.exp(x0 + (45 - phase[k]) * (x1 - x0) / (phase[k + 1] - phase[k]))


def vctrl_capacitance(freqs: np.ndarray, current_imag: np.ndarray, f_hz: float) -> float:
    """Capacitance on vctrl at F_HZ from the AC current of the source that drives it with 1 V."""
    freqs, current_imag = np.asarray(freqs, float), np.asarray(current_imag, float)
    if not freqs[0] <= f_hz <= freqs[-1]:
        raise spice.SimError(f"vctrl capacitance: {f_hz:.3g} Hz outside the AC run's {freqs[0]:.3g}-{freqs[-1]:.3g} Hz")
    c = -current_imag / (2 * math.pi * freqs)
    if not np.all(np.isfinite(c)) or np.any(c <= 0):
        raise spice.SimError("vctrl capacitance: the source does not see a capacitive load")
    return float(np.exp(np.interp(math.log(f_hz), np.log(freqs), np.log(c))))


def lpf_fit(freqs: np.ndarray, z: np.ndarray) -> tuple[float, float, float]:
    """R, C1 and the filter's own shunt C of Z = (R + 1/sC1) || 1/sC2, from its impedance at a
    low frequency (C1) and at the highest (R and C2)."""
    w_lo = 2 * math.pi * freqs[0]
    c1 = -1 / (w_lo * z[0].imag)
    w = 2 * math.pi * freqs[-1]
    y = 1 / z[-1]
    # above 1/(w C1) the series branch's conductance falls as R grows, so bisect on log R there
    lo, hi = 1 / (w * c1), 1e9
    for _ in range(200):
        r = math.sqrt(lo * hi)
        g = (1 / (r + 1 / (1j * w * c1))).real
        lo, hi = (r, hi) if g > y.real else (lo, r)
    r = math.sqrt(lo * hi)
    c2 = (y - 1 / (r + 1 / (1j * w * c1))).imag / w
    if not (c1 > 0 and r > 0):
        raise spice.SimError(f"loop filter fit: R {r:.4g}, C1 {c1:.4g}")
    return r, c1, max(c2, 0.0)


def pulse_widths(t: np.ndarray, v: np.ndarray, level: float) -> list[tuple[float, float]]:
    """(rise time, width) of every high pulse of V at LEVEL."""
    up, down = crossings(t, v, level), crossings(t, v, level, rising=False)
    out = []
    for r in up:
        after = down[down > r]
        if len(after):
            out.append((float(r), float(after[0] - r)))
    return out


def pump_figures(waves: dict[str, np.ndarray], vdd: float) -> dict[str, float]:
    """Up and down currents, the detector's gain near lock, the reset overlap and the net charge
    of a locked cycle.

    The steady currents are read inside the long pulses, once the switch has settled. The gain
    near lock is the difference of charge between the short pulses of either sign over their
    difference of width, so it holds the switching edges and the trim loop's share as the loop
    sees them in lock."""
    tm = pump_timing()
    t, i = waves["time"], waves["i(vc)"]
    per, ref = tm["per"], tm["ref"]
    if t[0] > ref[0] - PUMP_BEFORE_S or t[-1] < tm["end"] - 1e-12:
        raise spice.SimError(f"pump run: the waveform ({t[0]:.3g}-{t[-1]:.3g} s) does not cover every cycle")

    def charge(k: int) -> float:
        a = ref[k] - PUMP_BEFORE_S
        m = (t >= a) & (t <= a + per)
        if np.count_nonzero(m) < 50:
            raise spice.SimError(f"pump run: too few points in cycle {k}")
        return float(np.trapezoid(i[m], t[m]))

    def steady(k: int, first: str, second: str) -> float:
        """Mean current while only FIRST's source drives vctrl, after its switch has settled."""
        ones = crossings(t, waves[first], vdd / 2)
        twos = crossings(t, waves[second], vdd / 2)
        start = ones[(ones > ref[k] - PUMP_BEFORE_S) & (ones < ref[k] + per - PUMP_BEFORE_S)]
        if len(start) != 1:
            raise spice.SimError(f"pump run: cycle {k} shows {len(start)} rising edges of {first}")
        a = start[0] + PUMP_SWITCH_S
        end = twos[twos > a]
        if not len(end) or end[0] - a < 0.3e-9:
            raise spice.SimError(f"pump run: cycle {k} leaves no steady part of its {first} pulse")
        m = (t >= a) & (t <= end[0] - 0.05e-9)
        return float(np.trapezoid(i[m], t[m]) / (t[m][-1] - t[m][0]))

    i_up = steady(tm["up_long"], "v(up)", "v(dn)")
    i_dn = -steady(tm["dn_long"], "v(dn)", "v(up)")
    i_gain = (charge(tm["up_short"]) - charge(tm["dn_short"])) / (2 * PUMP_SHORT_S)
    if not (i_up > 0 and i_dn > 0 and i_gain > 0):
        raise spice.SimError(f"pump run: up {i_up * 1e6:.1f} uA, down {i_dn * 1e6:.1f} uA, "
                             f"gain {i_gain * 1e6:.1f} uA: a current has the wrong sign")
    locked = [charge(k) for k in tm["lock"]]

    # overlap of the pulses in the last locked cycle
    t_lock = ref[tm["lock"][-1]]
    ups = [w for r, w in pulse_widths(t, waves["v(up)"], vdd / 2) if abs(r - t_lock) < 1e-9]
    dns = [w for r, w in pulse_widths(t, waves["v(dn)"], vdd / 2) if abs(r - t_lock) < 1e-9]
    if len(ups) != 1 or len(dns) != 1:
        raise spice.SimError(f"pump run: locked cycle shows {len(ups)} up and {len(dns)} down pulses")
    return {"i_up": i_up, "i_dn": i_dn, "i_gain": i_gain, "overlap_s": 0.5 * (ups[0] + dns[0]),
            "q_lock": float(np.mean(locked)), "q_lock_spread": float(np.ptp(locked))}


def chain_delay(t_out: float, stages: list[np.ndarray]) -> float:
    """Time from the input edge that starts the output edge at T_OUT to that edge.

    STAGES lists each stage's triggering edges from the output back to the input, and every
    stage's edge is the last edge of the stage before it that comes earlier."""
    t = t_out
    for edges in stages:
        before = edges[edges < t]
        if not len(before):
            raise spice.SimError(f"divider delay: no stage edge before {t:.4g} s")
        t = float(before[-1])
    return t_out - t


def divider_delay(waves: dict[str, np.ndarray], vdd: float) -> float:
    """Mean delay from the tap buffer's output to div_clk over the run's last rising edges."""
    t = waves["time"]
    half = vdd / 2
    outs = crossings(t, waves["v(div_clk)"], half)
    if len(outs) < 2:
        raise spice.SimError(f"divider run: {len(outs)} rising edges of div_clk")
    both = lambda y: np.sort(np.concatenate([crossings(t, y), crossings(t, y, rising=False)]))  # noqa: E731
    stages = [crossings(t, waves["v(xdiv.c16)"], half), crossings(t, waves["v(xdiv.c8)"], half),
              crossings(t, waves["v(xdiv.c4)"], half), crossings(t, waves["v(xdiv.c2)"], half),
              both(waves["v(xdiv.h2p)"] - waves["v(xdiv.h2n)"]),
              both(waves["v(ck0p)"] - waves["v(ck0n)"])]
    return float(np.mean([chain_delay(t_out, stages) for t_out in outs[-2:]]))


SPICE_SCALE = {"f": "e-15", "p": "e-12", "n": "e-9", "u": "e-6", "m": "e-3", "k": "e3", "meg": "e6", "g": "e9"}


def spice_value(text: str, params: dict[str, str], depth: int = 0) -> float:
    """A SPICE value or brace expression of numbers with scale suffixes, PARAMS and + - * /."""
    if depth > 8:
        raise spice.SimError(f"value {text!r}: parameters nest too deep")
    expr = text.strip().strip("{}")
    expr = re.sub(r"(?i)(\d(?:\.\d*)?)(meg|[fpnumkg])\b", lambda m: m.group(1) + SPICE_SCALE[m.group(2).lower()], expr)
    names = {}
    for name in set(re.findall(r"(?<![\d.])[A-Za-z_]\w*", expr)):
        if name not in params:
            raise spice.SimError(f"value {text!r}: unknown parameter {name}")
        names[name] = spice_value(params[name], params, depth + 1)
    if re.search(r"[^\w.+\-*/() ]", expr):
        raise spice.SimError(f"value {text!r}: not a plain expression")
    return float(eval(expr, {"__builtins__": {}}, names))  # noqa: S307


def ladder_elements(corner: spice.Corner) -> tuple[float, float, int]:
    """Series L and R of one conductor segment of the line, and the segments per conductor, read
    from the ring's level netlist at the corner's line_r and line_c."""
    text = (spice.IP / "rtwo_ring.sp").read_text()
    params = {"line_r": str(corner.line_r), "line_c": str(corner.line_c)}
    for line in re.findall(r"(?m)^\.param\s+(.*)$", text):
        for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line):
            params[name] = value
    ls = re.findall(r"(?m)^la\d+\s+\S+\s+\S+\s+(\S+)", text)
    rs = re.findall(r"(?m)^ra\d+\s+\S+\s+\S+\s+(\S+)", text)
    if not ls or len(ls) != len(rs):
        raise spice.SimError("rtwo_ring: ladder elements la*/ra* not found")
    return spice_value(ls[0], params), spice_value(rs[0], params), len(ls)


def device_noise(raw: dict[str, np.ndarray]) -> dict[str, tuple[np.ndarray, np.ndarray]]:
    """Device -> (its output noise, its flicker part), V^2/Hz, from a .noise run's per-device
    vectors (onoise_DEVICE and onoise_DEVICE_MECHANISM)."""
    names = [n[len("onoise_"):] for n in raw if n.startswith("onoise_") and n != "onoise_spectrum"]
    present = set(names)
    devices = [n for n in names if not any(n.startswith(m + "_") for m in present if m != n)]
    if not devices:
        raise spice.SimError("noise run: no device contributions (pts_per_summary missing)")
    out = {}
    for dev in devices:
        flick = [raw["onoise_" + n] ** 2 for n in present if n in (dev + "_flicker", dev + "_1overf")]
        total = raw["onoise_" + dev] ** 2
        out[dev] = (total, flick[0] if flick else np.zeros_like(total))
    return out
