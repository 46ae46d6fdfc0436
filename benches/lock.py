"""Lock bench"""
from __future__ import annotations

import csv
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
# Import the model package first, because benches/model.py hides it once benches leads the path.
from model.lock import LogicTiming, Sequence  # noqa: E402
from model.params import LoopParams  # noqa: E402

sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "sizing"))
import loop  # noqa: E402
import model_decks as md  # noqa: E402
import spice  # noqa: E402

BANDS = list(range(16))
SEARCH_ROUNDS = 3           # sweeps of the bands the search reads, before the rest in one more
VMID = 0.60                 # nominal; the bench searches at the bias block's own
# The chosen band's curve: its point at vmid and one of these on the side where it locks
CURVE_ENDS = (0.45, 0.75)
SETTLE_CYCLES = 100         # reference cycles at most, settled within 60 at every corner
SETTLE_FIRST = 34           # cycles before the first lock test
SETTLE_PIECE = 2            # and between tests
SETTLE_STEP_PS = 20.0       # its largest time step
SETTLE_PHASE_PS = 100.0     # the reference's lead at the start of the settling run
SWING_DIVIDE = 8            # the conductors' stand-in swing runs at f_osc / 8
SHORT_CYCLES = 10           # transistor cycles after the release
# Read the held ring over 4 ns before the pause, from 4 ns after ring_en at tt and ff. At ss it
# reaches full swing only 10 ns after ring_en and settles within 2 MHz by 12 ns.
READ_FROM = {"ss": 12.75e-9}
READ_FROM_DEFAULT = 4.5e-9
T_READ = 4e-9
HELD_DRIFT = 1e-3           # largest change of the held ring's frequency between the reading's halves
HELD_MATCH = 5e-3           # largest difference from the band's sweep
DIVIDER_NODES = ["h2p", "h2n", "c2", "c4", "c8", "c16"]
OP_OPTIONS = ".options noopiter gminsteps=0"
ERRORS = (spice.SimError, loop.spice.SimError)


def progress(text: str) -> None:
    print(f"# lock: {text}", flush=True)


# band pick

class Unswept(spice.SimError):
    """The search read a band that has no frequency at vmid."""

    def __init__(self, band: int):
        super().__init__(f"band search: no frequency at vmid for band(s) [{band}]")
        self.band = band


@dataclass
class SearchParams(LoopParams):
    """Loop parameters that note each band the search reads and refuse a band not swept."""
    swept: frozenset[int] = frozenset(BANDS)
    read: set[int] = field(default_factory=set)

    def f_osc(self, band: int, vctrl: float) -> float:
        if band not in self.swept:
            raise Unswept(band)
        self.read.add(band)
        return super().f_osc(band, vctrl)


def pick_band(curves: dict[int, dict[float, float]], vmid: float = VMID, fref: float = loop.FREF_HZ) -> int:
    """The band that the logic's search settles on, each count taken from the band's frequency at
    vmid; the search must stay inside the bank and its band must put vmid inside 6.24-6.56 GHz.
    A band the search reads or settles on without a frequency at vmid raises Unswept."""
    f_vmid = {b: float(curves[b][vmid]) for b in BANDS if vmid in curves.get(b, {})}
    bad = [b for b, f in f_vmid.items() if not (math.isfinite(f) and f > 0)]
    if bad:
        raise spice.SimError(f"band search: garbled frequency for band(s) {bad}")

    params = SearchParams(vmid=vmid, tuning={b: [(vmid, f_vmid.get(b, math.nan))] for b in BANDS},
                          swept=frozenset(f_vmid))
    search = Sequence(params, fref, LogicTiming(), 0.0)
    inside = search.search()
    if search.band not in f_vmid:
        raise Unswept(search.band)
    if not inside:
        raise spice.SimError(f"band search ran off the bank at band {search.band} "
                             f"({f_vmid[search.band] / 1e9:.3f} GHz at vmid, target "
                             f"{loop.N_DIV * fref / 1e9:.3f} GHz)")
    band = search.band
    if not md.F_LOW <= f_vmid[band] <= md.F_HIGH:
        raise spice.SimError(f"no band puts vmid inside 6.24-6.56 GHz (the search's choice: band {band}, "
                             f"{f_vmid[band] / 1e9:.3f} GHz)")
    return band


def predicted_reads(corner: spice.Corner, vmid: float, swept: dict[int, float] | None = None,
                    fref: float = loop.FREF_HZ) -> list[int]:
    """Bands to sweep next: those the search reads on the swept frequencies at vmid (SWEPT, band
    to frequency) and on the sizing script's elsewhere, scaled by the swept bands' median ratio
    to it, and the neighbours of the band it settles on, less the bands swept. Every band left at
    a corner the script has no tables for."""
    from ring_sizing import predict_ghz

    swept = swept or {}
    try:
        predicted = {b: predict_ghz(b, vmid, corner.name) * 1e9 for b in BANDS}
    except KeyError:
        return [b for b in BANDS if b not in swept]
    scale = float(np.median([swept[b] / predicted[b] for b in swept])) if swept else 1.0
    f_vmid = {b: swept.get(b, predicted[b] * scale) for b in BANDS}
    params = SearchParams(vmid=vmid, tuning={b: [(vmid, f_vmid[b])] for b in BANDS})
    search = Sequence(params, fref, LogicTiming(), 0.0)
    search.search()
    reads = params.read | {search.band - 1, search.band, search.band + 1}
    return sorted(b for b in reads if b in BANDS and b not in swept)


def band_search(corner: spice.Corner, work: Path, vmid: float, workers: int
                ) -> tuple[int, dict[int, dict[float, float]], dict[str, tuple[list[int], float]]]:
    """The logic's search on swept bands: first those it reads on the sizing script's frequencies,
    then those it reads on the swept ones and the script's scaled to them, and after SEARCH_ROUNDS
    every band left. Returns the band, the swept curves and the runs by name."""
    curves: dict[int, dict[float, float]] = {}
    runs: dict[str, tuple[list[int], float]] = {}
    bands = predicted_reads(corner, vmid)
    for round_no in range(1, SEARCH_ROUNDS + 2):
        name = f"bands_{round_no}"
        runs[name] = (bands, vmid)
        progress(f"round {round_no}: bands {', '.join(str(b) for b in bands)} at vctrl {vmid} V")
        for band, pts in sweep(corner, work, {name: runs[name]}, workers).items():
            curves.setdefault(band, {}).update(pts)
        try:
            return pick_band(curves, vmid), curves, runs
        except Unswept as exc:
            progress(f"the search reads band {exc.band}, not swept yet")
            if round_no >= SEARCH_ROUNDS:
                bands = [b for b in BANDS if b not in curves]
            else:
                bands = predicted_reads(corner, vmid, {b: pts[vmid] for b, pts in curves.items()})
                bands = sorted(set(bands) | {exc.band})
    raise spice.SimError("band search: every band swept and still one missing")


def write_curves(path: Path, curves: dict[int, dict[float, float]]) -> None:
    with open(path, "w", newline="") as fh:
        out = csv.writer(fh)
        out.writerow(["band", "vctrl_v", "f_hz"])
        for band in sorted(curves):
            for v in sorted(curves[band]):
                out.writerow([band, f"{v:.3f}", f"{curves[band][v]:.6e}"])


def read_curves(path: Path) -> dict[int, dict[float, float]]:
    """Band -> {vctrl: f} from a table of band, vctrl_v and f_hz; a short or garbled row fails."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimError(f"{path}: no tuning table")
    curves: dict[int, dict[float, float]] = {}
    with open(path, newline="") as fh:
        rows = list(csv.DictReader(fh))
    if not rows:
        raise spice.SimError(f"{path}: tuning table is empty")
    for k, row in enumerate(rows, start=2):
        try:
            band, v, f = int(row["band"]), float(row["vctrl_v"]), float(row["f_hz"])
        except (KeyError, TypeError, ValueError) as exc:
            raise spice.SimError(f"{path}: line {k} is garbled: {row}") from exc
        curves.setdefault(band, {})[v] = f
    return curves


# ring sweeps

def sweep(corner: spice.Corner, base: Path, runs: dict[str, tuple[list[int], float]], workers: int = 1
          ) -> dict[int, dict[float, float]]:
    """Frequency of each band at each control voltage of RUNS (name -> bands, vctrl)."""
    jobs = {name: (md.sweep_deck(corner, bands, v), ["done"]) for name, (bands, v) in runs.items()}
    spice.run_many(jobs, base, workers=workers)
    out: dict[int, dict[float, float]] = {}
    for name, (bands, v) in runs.items():
        t0, slot, _ = md.sweep_timing(corner, len(bands))
        waves = md.read_waves(base / name / "sweep.dat")
        for band, (f, _lag) in md.sweep_frequencies(waves, bands, t0, slot).items():
            out.setdefault(band, {})[v] = f
    return out


def conductor_swing(waves: dict[str, np.ndarray], corner: spice.Corner, bands: list[int],
                    band: int) -> tuple[float, float]:
    """Middle and half the span of conductor a of cell 0 in BAND's slot of a sweep."""
    t0, slot, _ = md.sweep_timing(corner, len(bands))
    k = bands.index(band)
    a = (t0 + k * slot + md.SLOT_SETTLE_NS) * 1e-9
    b = (t0 + (k + 1) * slot - 0.02) * 1e-9
    inside = (waves["time"] >= a) & (waves["time"] <= b)
    v = waves["v(t0p)"][inside]
    if len(v) < 50:
        raise spice.SimError(f"band {band}: too few points in its sweep slot")
    return float(0.5 * (v.max() + v.min())), float(0.5 * (v.max() - v.min()))


# settling run

def cell_netlist() -> str:
    """The rtwo_cell subcircuit as simulated: from signoff's netlist, else from ip/."""
    source = os.environ.get("SIGNOFF_NETLIST") or str(spice.IP / "rtwo_cell.sp")
    text = Path(source).read_text()
    found = re.search(r"(?ms)^\.subckt\s+rtwo_cell\s+(.*?)$(.*?)^\.ends", text)
    if not found:
        raise spice.SimError(f"{source}: no .subckt rtwo_cell")
    return found.group(0)


def vctrl_load_cell(cell: str) -> tuple[str, list[str]]:
    """The part of a ring cell that hangs on vctrl, as drawn: every element on vctrl, and every
    element on the nodes those reach other than the conductors, supplies and vvar."""
    lines = re.sub(r"\n\+", " ", cell).splitlines()
    cell_ports = lines[0].split()[2:]
    elements = [ln.split(";")[0].split() for ln in lines[1:] if ln.strip() and ln[0] not in "*.;"]
    stop = {"a", "b", "vvar", "vdd", "vss", "0"}

    def nodes(words: list[str]) -> set[str]:
        if words[0][0] not in "xX":
            return set(words[1:3])
        return set([w for w in words[1:] if "=" not in w][:-1])

    inner = {"vctrl"}
    chosen: list[list[str]] = []
    while True:
        more = [e for e in elements if e not in chosen and nodes(e) & inner]
        if not more:
            break
        chosen += more
        for e in more:
            inner |= nodes(e) - stop
    if not chosen or {"a", "b"} - set().union(*(nodes(e) for e in chosen)):
        raise spice.SimError("rtwo_cell: no varactor on vctrl coupled to both conductors")
    outer = sorted(set().union(*(nodes(e) for e in chosen)) - inner)
    if not set(outer) <= set(cell_ports):
        raise spice.SimError(f"rtwo_cell: the vctrl load reaches inner nodes {outer}")
    body = "\n".join(" ".join(e) for e in chosen)
    ports = [p for p in outer if p not in ("a", "b")]
    return f".subckt vctrl_load a b vctrl {' '.join(ports)}\n{body}\n.ends vctrl_load\n", ports


def ring_load(vcm: float, amp: float, f_swing: float) -> str:
    """The eight cells' vctrl load, each pair driven by a stand-in swing of the conductors."""
    subckt, ports = vctrl_load_cell(cell_netlist())
    net = {"vctrl": "vctrl", "vvar": "vvar", "vdd": "vdd", "vss": "0", "0": "0"}
    lines = [subckt.rstrip()]
    for k in range(8):
        phase = 22.5 * k
        for side, shift in (("a", 0.0), ("b", 180.0)):
            lines.append(f"vs{side}{k} s{side}{k} 0 sin({vcm:.4f} {amp:.4f} {f_swing:.6g} 0 0 {phase + shift:.1f})")
            lines.append(f"rs{side}{k} s{side}{k} c{side}{k} {md.R_TAP_SOURCE}")
        lines.append(f"xload{k} ca{k} cb{k} vctrl {' '.join(net[p] for p in ports)} vctrl_load")
    return "\n".join(lines) + "\n"


def settle_deck(corner: spice.Corner, curve: dict[float, float], div_delay: float, load: str,
                v_start: float) -> str:
    """Transistor PFD, pump, filter, bias and window around an oscillator and divider fitted at the
    corner, with the ring's own load on vctrl."""
    tref = 1 / loop.FREF_HZ
    t0 = 1e-9
    tstop = t0 + (SETTLE_CYCLES + 1) * tref
    v = sorted(curve)
    f = [curve[x] / loop.N_DIV for x in v]
    if len(v) not in (2, 3):
        raise spice.SimError(f"settling run: the fitted curve has {len(v)} points, not 2 or 3")
    # a two-point curve holds its one slope on both sides of its upper point
    slope_lo = (f[1] - f[0]) / (v[1] - v[0])
    slope_hi = (f[-1] - f[-2]) / (v[-1] - v[-2]) if len(v) == 3 else slope_lo
    fv = (f"({f[1]:.6g} + (v(vctrl) < {v[1]} ? {slope_lo:.6g}*(v(vctrl)-{v[1]}) "
          f": {slope_hi:.6g}*(v(vctrl)-{v[1]})))")
    edge = loop.T_EDGE_REF * loop.FREF_HZ
    phase0 = 1 - (t0 + SETTLE_PHASE_PS * 1e-12) * loop.FREF_HZ % 1
    return f"""* lock bench: settling run with the oscillator and divider fitted at {corner.name}
{spice.header(corner)}{spice.blocks(stdcells=True)}
.options method=trap klu

* force
vdd vdd 0 {{vdd}}
vhold hold 0 0
{loop.ref_source(loop.FREF_HZ, t0)}
* oscillator over N, divided cycles on 1 F
bph 0 ph i = {fv}
cph ph 0 1

* divider delay taken off the phase at the present frequency
bpd pd 0 v = v(ph) - {div_delay:.4g}*{fv}
bx x 0 v = v(pd) - floor(v(pd)) - (v(pd) - floor(v(pd)) > 0.75 ? 1 : 0)
bdiv divs 0 v = {{vdd}}*max(0, min(1, min((v(x) + {edge / 2:.6g})/{edge:.6g}, ({0.5 + edge / 2:.6g} - v(x))/{edge:.6g})))
rdiv divs div_clk {loop.R_REF}

* ring load on vctrl
* The swing is slowed to f_osc/{SWING_DIVIDE} to keep the time step. The varactors' mean charge
* holds, because the gates follow the conductors at any rate well above the feed's 40 MHz corner.
{load}
* DUT
xbias vbn vmid vvar vref_lo vref_hi vdd 0 bias
xpfd ref_clk div_clk up upb dn dnb vdd 0 pfd
xcp up upb dn dnb hold vctrl vmid vrep vbn vdd 0 cp
xlpf vctrl 0 lpf
xwin vctrl vref_lo vref_hi vwin_lo vwin_hi vbn vdd 0 vwin
.ic v(vctrl)={v_start:.5f} v(xlpf.nz)={v_start:.5f} v(ph)={phase0:.6g}

{settle_control(corner, t0, tref, tstop)}.end
"""


def settle_control(corner: spice.Corner, t0: float, tref: float, tstop: float) -> str:
    """The settling run in pieces: SETTLE_FIRST reference cycles, then SETTLE_PIECE more until the
    window before the last reference edge holds lock as judge_lock reads it, or SETTLE_CYCLES
    were run. A run of C cycles ends half a period after reference edge C."""
    half = corner.vdd / 2
    return f""".control
save v(ref_clk) v(div_clk) v(vctrl)
let tref = {tref:.9g}
let t0 = {t0:.9g}
let cycles = {SETTLE_FIRST}
let pieces = 1
let locked = 0
let tnext = t0 + (cycles + 0.5) * tref
stop when time > $&tnext
tran {SETTLE_STEP_PS / 4:.3g}p {tstop:.6g} 0 {SETTLE_STEP_PS:.3g}p

* test the window of edges before the last
while 1
  let lo = 1
  let hi = -1
  let sum = 0
  let k = cycles - {loop.LOCK_WINDOW}
  while k < cycles
    let tw = t0 + (k - 0.5) * tref
    meas tran tr when v(ref_clk)={half} rise=1 td=$&tw
    let tw = tr - 0.5 * tref
    meas tran tv when v(div_clk)={half} rise=1 td=$&tw
    let e = tv - tr
    let sum = sum + e
    if e < lo
      let lo = e
    end
    if e > hi
      let hi = e
    end
    let k = k + 1
  end
  let mean = sum / {loop.LOCK_WINDOW}
  let spread = (hi - mean) * 1e12
  if mean - lo > hi - mean
    let spread = (mean - lo) * 1e12
  end
  let mean_ps = mean * 1e12
  echo "settle: $&cycles cycles, the window within $&spread ps of its mean $&mean_ps ps"
  if spread < {loop.LOCK_SPREAD_PS}
    if abs(mean_ps) < {loop.LOCK_MEAN_PS}
      let locked = 1
      break
    end
  end
  if cycles >= {SETTLE_CYCLES}
    break
  end

  * run the next piece
  let cycles = cycles + {SETTLE_PIECE}
  let tnext = t0 + (cycles + 0.5) * tref
  delete all
  stop when time > $&tnext
  resume
  let pieces = pieces + 1
end
echo "RESULT cycles $&cycles"
echo "RESULT pieces $&pieces"
echo "RESULT locked $&locked"
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(ref_clk) v(div_clk) v(vctrl)
.endc
"""


def settling_run(corner: spice.Corner, curve: dict[float, float], div_delay: float, load: str,
                 v_start: float, folder: Path) -> dict[str, float]:
    """The settling run, judged on its waveform; a run that stopped early must be judged locked."""
    deck = settle_deck(corner, curve, div_delay, load, v_start)
    res = spice.run(deck, folder, 3600, ["cycles", "pieces", "locked"], stops="pieces", echo="settle:")
    settled = loop.judge_lock(folder / "loop.dat", corner.vdd, 1 / loop.FREF_HZ)
    progress(f"settling run stopped after {res['cycles']:.0f} reference cycles in {res['pieces']:.0f} pieces")
    if res["cycles"] < SETTLE_CYCLES and not settled["locked"]:
        raise spice.SimError(f"{folder}: the run stopped locked after {res['cycles']:.0f} cycles, "
                             f"but its waveform is not judged locked")
    settled["cycles"] = res["cycles"]
    return settled


def lock_vctrl(curve: dict[float, float], f_target: float) -> float:
    """Control voltage at which the fitted curve meets F_TARGET, extended past its ends."""
    v = sorted(curve)
    f = [curve[x] for x in v]
    k = 0 if len(v) == 2 or f_target < f[1] else 1
    if f[k + 1] <= f[k]:
        raise spice.SimError(f"the fitted curve does not rise between {v[k]} and {v[k + 1]} V")
    return v[k] + (f_target - f[k]) * (v[k + 1] - v[k]) / (f[k + 1] - f[k])


# ten transistor cycles

def transistor_deck(corner: spice.Corner, band: int, f_ring: float, v_held: float) -> str:
    """The lean transistor loop, held while the ring starts; after T_READ of reading the run pauses,
    measures the ring, sets the reference to its frequency over N with its edges PHASE_STEP_PS ahead
    of the next divided edge, releases cp_hold half a period after that edge and runs SHORT_CYCLES
    cycles."""
    t_from = READ_FROM.get(corner.process, READ_FROM_DEFAULT)
    t_stop = t_from + T_READ
    half = int(0.5 * (T_READ - 1e-9) * f_ring)
    tref = loop.N_DIV / f_ring
    edge = loop.T_EDGE_REF
    vdd = corner.vdd
    hold = f"vhold cp_hold 0 pulse({vdd} 0 1 40p 40p 1 2)"
    deck = loop.loop_deck(corner, band, set(), t_stop + (SHORT_CYCLES + 3) * tref,
                          loop.ref_source(loop.FREF_HZ, 2.5e-9), hold, v_held, v_held)
    head, _ = deck.split(".control", 1)

    # Go straight to source stepping for the operating point. Newton and both gmin steppings fail
    # on the whole top, and source stepping then reaches the same point, so they only cost time.
    head += OP_OPTIONS + "\n"
    step = re.search(r"(?m)^tran (\S+) ", deck).group(1)
    lead = loop.PHASE_STEP_PS * 1e-12
    saves = "v(ref_clk) v(div_clk) v(vctrl) v(ck0p) v(ck0n) v(xtop.xlpf.nz) " + " ".join(
        f"v(xtop.xdiv.{node})" for node in DIVIDER_NODES)
    return head + f""".control
save {saves}
stop when time > {t_stop:.6g}
tran {step} {t_stop + (SHORT_CYCLES + 3) * tref:.6g} 0 {step}

* measure the held ring and the last divided edge
let ckd = v(ck0p) - v(ck0n)
meas tran tfirst trig ckd val=0 rise=1 td={t_from:.6g} targ ckd val=0 rise={half + 1} td={t_from:.6g}
meas tran tsecond trig ckd val=0 rise={half + 1} td={t_from:.6g} targ ckd val=0 rise={2 * half + 1} td={t_from:.6g}
meas tran dlast when v(div_clk)={vdd / 2} rise=last
let fring = {2 * half} / (tfirst + tsecond)
let fdrift = {half} / tsecond - {half} / tfirst
let tref = {loop.N_DIV} / fring
let dnext = dlast + tref
if dnext - {lead + edge / 2:.6g} < {t_stop + 0.1e-9:.6g}
  let dnext = dnext + tref
end

* reference at the ring's frequency over N, ahead of the next divided edge
let tdref = dnext - {lead + edge / 2:.6g}
let pwref = tref / 2 - {edge:.6g}
let trel = dnext + tref / 2
let tdhold = trel - 20p
let tend = trel + {SHORT_CYCLES} * tref
alter @vrefs[pulse] = [ 0 {vdd} $&tdref {edge:.6g} {edge:.6g} $&pwref $&tref ]
alter @vhold[pulse] = [ {vdd} 0 $&tdhold 40p 40p 1 2 ]

* release and run the cycles
delete all
stop when time > $&tend
resume
echo "RESULT f_ring $&fring"
echo "RESULT f_drift $&fdrift"
echo "RESULT t_release $&trel"
echo "RESULT t_end $&tend"
echo "RESULT t_ref $&tref"
set wr_singlescale
set wr_vecnames
wrdata loop.dat {saves}
.endc
.end
"""


def loop_divider_delay(data: Path, vdd: float) -> float:
    """The divider's delay from the 0 degree tap to div_clk, read as the divider bench reads it,
    over the last divided edges of the transistor run."""
    waves = md.read_waves(data)
    names = {"time": "time", "v(div_clk)": "v(div_clk)", "v(ck0p)": "v(ck0p)", "v(ck0n)": "v(ck0n)"}
    names.update({f"v(xdiv.{node})": f"v(xtop.xdiv.{node})" for node in DIVIDER_NODES})
    missing = [saved for saved in names.values() if saved not in waves]
    if missing:
        raise spice.SimError(f"{data}: no {', '.join(missing)} for the divider's delay")
    return md.divider_delay({name: waves[saved] for name, saved in names.items()}, vdd)


def short_figures(data: Path, vdd: float, t_release: float, t_end: float) -> dict[str, float]:
    """Of the transistor cycles between T_RELEASE and T_END: divided edges against reference edges,
    the phase error at the first and last reference edge, and vctrl's move."""
    arr = np.loadtxt(data, skiprows=1, ndmin=2)
    if arr.shape[1] < 4 or len(arr) < 100 or arr[-1, 0] < t_end - 1e-11:
        raise spice.SimError(f"{data}: waveform short of {t_end * 1e9:.3f} ns or garbled")
    t, ref, div, vctrl = arr[:, 0], arr[:, 1], arr[:, 2], arr[:, 3]
    t_ref = loop.rising_edges(t, ref, vdd / 2)
    t_div = loop.rising_edges(t, div, vdd / 2)
    t_ref = t_ref[(t_ref > t_release) & (t_ref <= t_end)]
    t_div = t_div[(t_div > t_release) & (t_div <= t_end)]
    if len(t_ref) < 2 or len(t_div) < 2:
        raise spice.SimError(f"{data}: {len(t_ref)} reference and {len(t_div)} divided edges after the release")
    n = min(len(t_ref), len(t_div))
    err = (t_div[:n] - t_ref[:n]) * 1e12
    v_rel = float(np.interp(t_release, t, vctrl))
    v_end = float(np.interp(t_end, t, vctrl))
    return {"ref_edges": float(len(t_ref)), "div_edges": float(len(t_div)),
            "err_first_ps": float(err[0]), "err_last_ps": float(err[-1]),
            "vctrl_move_mv": (v_end - v_rel) * 1e3}


def transistor_cycles(corner: spice.Corner, band: int, f_ring: float, v_held: float, work: Path
                      ) -> dict[str, float]:
    res = spice.run(transistor_deck(corner, band, f_ring, v_held), work, need=["f_ring", "f_drift", "t_release",
                    "t_end", "t_ref"], stops=2)
    fref = 1 / res["t_ref"]
    progress(f"held in the loop, band {band} runs {res['f_ring'] / 1e9:.5f} GHz (drift "
             f"{res['f_drift'] / 1e6:+.2f} MHz between the reading's halves): reference {fref / 1e6:.4f} MHz")
    if (abs(res["f_drift"]) > HELD_DRIFT * res["f_ring"] or abs(res["f_ring"] / f_ring - 1) > HELD_MATCH
            or not loop.FREF_RANGE_HZ[0] <= fref <= loop.FREF_RANGE_HZ[1]):
        raise spice.SimError(f"band {band} runs {res['f_ring'] / 1e9:.4f} GHz held in the loop (drift "
                             f"{res['f_drift'] / 1e6:+.2f} MHz) against {f_ring / 1e9:.4f} GHz in its sweep: "
                             f"no steady reference to start in lock")
    short = short_figures(work / "loop.dat", corner.vdd, res["t_release"], res["t_end"])
    short["fref_hz"] = fref
    short["f_ring_hz"] = res["f_ring"]
    short["f_drift_hz"] = res["f_drift"]
    return short


def held_vctrl(corner: spice.Corner, folder: Path) -> tuple[float, float]:
    """vmid of the bias block, and vctrl as the pump's hold sets it on the filter."""
    deck = f"""* lock bench: pump held, operating point
{spice.header(corner)}{spice.blocks()}
vdd vdd 0 {{vdd}}
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
vhold hold 0 {{vdd}}
xbias vbn vmid vvar vref_lo vref_hi vdd 0 bias
xcp up upb dn dnb hold vctrl vmid vrep vbn vdd 0 cp
xlpf vctrl 0 lpf
.control
op
let vm = v(vmid)
let vc = v(vctrl)
echo "RESULT vmid $&vm"
echo "RESULT vctrl $&vc"
.endc
.end
"""
    res = spice.run(deck, folder, need=["vmid", "vctrl"])
    return res["vmid"], res["vctrl"]


# bench

def main() -> int:
    corner = spice.corner_from_env()
    work = spice.work_dir("lock")
    workers = max(1, int(os.environ.get("BENCH_JOBS", "2")))
    c0 = os.times()
    start = time.time()

    # vmid as the held pump leaves it
    vmid, v_held = held_vctrl(corner, work / "held")
    v_search = round(v_held, 3)
    spice.emit("vmid_v", vmid)
    spice.emit("vctrl_held_v", v_held)

    # the logic's search there, on the bands it reads
    progress(f"corner {corner.name}: the bands the search reads at vctrl {v_search} V")
    band, curves, runs = band_search(corner, work / "tune", v_search, workers)
    write_curves(work / "tune" / "bands.csv", curves)
    f_search = curves[band][v_search]
    spice.emit("band", band)
    spice.emit("f_search_ghz", f_search / 1e9)
    name, (bands, _) = next((n, r) for n, r in runs.items() if band in r[0])
    vcm, amp = conductor_swing(md.read_waves(work / "tune" / name / "sweep.dat"), corner, bands, band)
    progress(f"the search picks band {band}, {f_search / 1e9:.4f} GHz at {v_search} V; "
             f"conductor a of cell 0 at {vcm:.3f} V +- {amp:.3f} V")

    with ThreadPoolExecutor(max_workers=1) as pool:
        # transistor loop alongside, unless the bench runs one run at a time
        progress(f"transistor loop in band {band}: held start, then {SHORT_CYCLES} reference cycles "
                 f"after a {loop.PHASE_STEP_PS:.0f} ps step" + (", alongside the band's curve" if workers > 1 else ""))
        short_job = pool.submit(transistor_cycles, corner, band, f_search, v_held, work / "transistor")
        if workers == 1:
            short_job.result()

        # chosen band's curve on the side where it locks
        end = CURVE_ENDS[1] if f_search < loop.N_DIV * loop.FREF_HZ else CURVE_ENDS[0]
        progress(f"band {band} at {end} V")
        curves[band].update(sweep(corner, work / "tune", {f"band_{band}_{int(end * 1000)}": ([band], end)})[band])
        write_curves(work / "tune" / "bands.csv", curves)
        curve = curves[band]
        kvco = (curve[end] - curve[v_search]) / (end - v_search)
        spice.emit("kvco_mhz_per_v", kvco / 1e6)
        spice.emit("vctrl_lock_fitted_v", lock_vctrl(curve, loop.N_DIV * loop.FREF_HZ))

        progress("waiting for the transistor loop")
        short = short_job.result()

    # divider's delay, from the transistor loop's last divided edges
    div_delay = loop_divider_delay(work / "transistor" / "loop.dat", corner.vdd)
    spice.emit("divider_delay_ps", div_delay * 1e12)

    # settling run
    progress(f"settling run: band {band}, {SETTLE_FIRST} to {SETTLE_CYCLES} reference cycles from vmid, "
             f"the reference {SETTLE_PHASE_PS:.0f} ps ahead")
    load = ring_load(vcm, amp, f_search / SWING_DIVIDE)
    settled = settling_run(corner, curve, div_delay, load, v_held, work / "settle")
    spice.emit("settle_locked", settled["locked"])
    spice.emit("settle_phase_err_ps", settled["phase_err_ps"])
    spice.emit("settle_spread_ps", settled["phase_spread_ps"])
    spice.emit("settle_time_ns", settled["lock_time_ns"])
    spice.emit("settle_vctrl_v", settled["vctrl_final_v"])
    spice.emit("settle_cycles", settled["cycles"])

    right_count = short["div_edges"] == short["ref_edges"] == SHORT_CYCLES
    right_sign = short["vctrl_move_mv"] > 0 and abs(short["err_last_ps"]) < abs(short["err_first_ps"])
    spice.emit("f_held_ghz", short["f_ring_hz"] / 1e9)
    spice.emit("f_drift_held_mhz", short["f_drift_hz"] / 1e6)
    spice.emit("fref_mhz", short["fref_hz"] / 1e6)
    spice.emit("short_ref_edges", short["ref_edges"])
    spice.emit("short_div_edges", short["div_edges"])
    spice.emit("short_err_first_ps", short["err_first_ps"])
    spice.emit("short_err_last_ps", short["err_last_ps"])
    spice.emit("short_vctrl_move_mv", short["vctrl_move_mv"])

    c1 = os.times()
    cpu = (c1.children_user + c1.children_system) - (c0.children_user + c0.children_system)
    progress(f"ngspice CPU {cpu:.0f} s, wall {time.time() - start:.0f} s")
    spice.emit("locked", 1.0 if settled["locked"] and right_count and right_sign else 0.0)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ERRORS as exc:
        print(f"lock bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
