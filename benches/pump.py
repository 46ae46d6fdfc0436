"""Pump bench"""
from __future__ import annotations

import dataclasses
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import spice  # noqa: E402
import osc  # noqa: E402

N_DIV = 32
FREF_HZ = 200e6
BAND = 7                       # the loop bench's preset band
LOCK_INSIDE = [0.60]           # lock voltages between the corner's vref_lo and vref_hi
KVCO_STEP_V = 0.05             # V either side of a lock voltage, for Kvco
KVCO_CYCLES = 8
TRIM_INSIDE = [0.45, 0.60, 0.75]
TRIM_F_LOW = 1e3               # lowest frequency of the trim loop's AC sweep (Hz)
R_SOURCE = 200                 # source impedance of the reference and the divided clock (ohm)
T_EDGE = 50e-12                # the reference's 0-100 % edges
CYCLES = 45                    # reference cycles a locked case runs before its figures are read
LONG_CYCLES = 100              # reference cycles of a locked case run again because it had not settled
WINDOW = 20                    # the last cycles before the end or the step, where every figure is read
SETTLED_PS = 1.0               # largest change of the phase error between the window's halves
STEP_VCTRL = 0.60              # the lock voltage whose run goes on with the phase step
STEP_PS = 20.0                 # the divided clock's phase step
STEP_CYCLES = 16               # reference cycles after the step, cycle 15's charge window whole
STEP_LOCK_CYCLES = 35          # locked cycles of the run that goes on with the step
BASE_CYCLES = 4                # cycles before the step that give the baseline charge and error
EARLY = (1, 3)                 # cycles after the step whose charge ratio is compared
LATE = (13, 15)
RATIO_AGREE_PCT = 5.0
STEP_CORNERS = ("tt",)         # corners whose locked run goes on with the step; PUMP_STEP=1 adds any
MISMATCH_SEEDS = range(1, 9)   # the mismatch run's fixed samples, at tt unless CORNER says
MISMATCH_DUMP_MV = 1.0         # dump - vctrl asked at every lock voltage
T_STEP_MAX = 20e-12            # 40 ps moves the locked phase error by up to 3 ps
T_STEP_STEP = 10e-12           # the stepped run's, see lock_deck

# osc bench's bias stand-ins, replaced by the bias block
STAND_INS = [r"ibn 0 vbn \S+", r"xbn vbn vbn .*", r"irep 0 vrep \S+", r"xrep vrep vrep .*",
             r"bvar vvar 0 .*"]
BIAS_BLOCK = "xbias vbn vmid vvar vref_lo vref_hi vddr 0 bias\n"


# lock and trim voltages

def lock_vctrls(corner: spice.Corner) -> list[float]:
    """The locked runs' control voltages: the window's edges at the corner's supply and the middle."""
    low, _, high = spice.window(corner.vdd)
    return [low, *LOCK_INSIDE, high]


def trim_vctrls(corner: spice.Corner) -> list[float]:
    low, _, high = spice.window(corner.vdd)
    return [low, *TRIM_INSIDE, high]


# measurements

def rising_edges(t: np.ndarray, v: np.ndarray, level: float) -> np.ndarray:
    """Times where V rises through LEVEL, interpolated linearly."""
    above = v >= level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def falling_edges(t: np.ndarray, v: np.ndarray, level: float) -> np.ndarray:
    return rising_edges(t, -v, -level)


def phase_errors(t_ref: np.ndarray, t_div: np.ndarray) -> np.ndarray:
    """Each reference edge against the nearest divided edge: div after ref is positive."""
    if len(t_ref) < 2 or len(t_div) < 2:
        raise spice.SimError(f"too few edges to compare (ref {len(t_ref)}, div {len(t_div)})")
    k = np.clip(np.searchsorted(t_div, t_ref), 1, len(t_div) - 1)
    near = np.where(np.abs(t_div[k - 1] - t_ref) < np.abs(t_div[k] - t_ref), k - 1, k)
    return t_div[near] - t_ref


def overlaps(t: np.ndarray, up: np.ndarray, dn: np.ndarray, level: float) -> np.ndarray:
    """Time that UP and DN are both high, one value per UP pulse that a DN pulse meets."""
    ur, uf = rising_edges(t, up, level), falling_edges(t, up, level)
    dr, df = rising_edges(t, dn, level), falling_edges(t, dn, level)
    out = []
    for rise in ur:
        fall = uf[uf > rise]
        drise = dr[dr < (fall[0] if len(fall) else -1)]
        if not len(fall) or not len(drise):
            continue
        dfall = df[df > drise[-1]]
        if not len(dfall):
            continue
        both = min(fall[0], dfall[0]) - max(rise, drise[-1])
        if both > 0:
            out.append(both)
    if not out:
        raise spice.SimError("no reset overlap found: UP and DN are never high together")
    return np.array(out)


def tone(t: np.ndarray, v: np.ndarray, freq: float, t0: float, cycles: int) -> float:
    """Peak amplitude of V's component at FREQ over CYCLES whole periods from T0, trend removed."""
    t1 = t0 + cycles / freq
    if t0 < t[0] or t1 > t[-1] + 1e-15:
        raise spice.SimError(f"the waveform ({t[0]:.4g}-{t[-1]:.4g} s) does not cover {t0:.4g}-{t1:.4g} s")
    grid = t0 + np.arange(64 * cycles) / (64 * freq)
    x = np.interp(grid, t, v)
    x = x - np.polyval(np.polyfit(grid - t0, x, 1), grid - t0)
    return float(2 * abs(np.mean(x * np.exp(-2j * np.pi * freq * grid))))


def sideband_dbc(kvco_hz_per_v: float, amplitude_v: float, fref_hz: float) -> float:
    """Narrowband FM: a tone of AMPLITUDE on vctrl gives sidebands Kvco A / (2 fref) each."""
    if amplitude_v <= 0:
        raise spice.SimError("the ripple tone is zero or negative: nothing was measured")
    return 20 * np.log10(kvco_hz_per_v * amplitude_v / (2 * fref_hz))


def worst(values: dict[float, float]) -> tuple[float, float]:
    """(key, value) of the largest magnitude."""
    if not values:
        raise spice.SimError("no values to pick the worst from")
    key = max(values, key=lambda k: abs(values[k]))
    return key, values[key]


def read_wave(path: Path, columns: int) -> np.ndarray:
    """A wrdata file of COLUMNS vectors on one time scale; anything short or garbled fails."""
    try:
        arr = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as exc:
        raise spice.SimError(f"{path}: unreadable waveform ({exc})") from exc
    if arr.shape[1] != columns + 1 or len(arr) < 100 or np.any(np.diff(arr[:, 0]) < 0):
        raise spice.SimError(f"{path}: expected {columns} vectors on a rising time scale, got {arr.shape}")
    return arr


def locked_figures(path: Path, vdd: float, fref: float, t_end: float | None = None) -> dict[str, float]:
    """Figures of one locked run over the last WINDOW reference cycles before T_END (else its end)."""
    arr = read_wave(path, 10)
    t, ref, div, up, dn, vctrl, dump = (arr[:, k] for k in range(7))
    t_ref = rising_edges(t, ref, vdd / 2)
    if t_end is not None:
        t_ref = t_ref[t_ref < t_end]
    if len(t_ref) < WINDOW + 2:
        raise spice.SimError(f"{path}: {len(t_ref)} reference edges, fewer than {WINDOW + 2}")
    t_ref = t_ref[-(WINDOW + 1):]
    err = phase_errors(t_ref[:-1], rising_edges(t, div, vdd / 2))
    sel = (t >= t_ref[0]) & (t < t_ref[-1])
    half = WINDOW // 2
    both = overlaps(t[sel], up[sel], dn[sel], vdd / 2)
    q_up = -np.trapezoid(arr[sel, 8], t[sel]) / WINDOW
    q_dn = np.trapezoid(arr[sel, 9], t[sel]) / WINDOW
    return {"spe_ps": float(err.mean() * 1e12),
            "spe_drift_ps": float((err[half:].mean() - err[:half].mean()) * 1e12),
            "spe_spread_ps": float(np.ptp(err) * 1e12),
            "overlap_ns": float(both.mean() * 1e9),
            "ripple_v": tone(t, vctrl, fref, t_ref[0], WINDOW),
            "vctrl_v": float(vctrl[sel].mean()),
            "dump_offset_mv": float((dump[sel] - vctrl[sel]).mean() * 1e3),
            "i_vdd": float(arr[sel, 7].mean()),
            "q_up_fc": float(q_up * 1e15),
            "q_dn_fc": float(q_dn * 1e15)}


def step_ratios(path: Path, vdd: float, fref: float, icp: float, t_step: float, legs: bool = False) -> dict:
    """The charge that the pump hands the filter in each cycle after a phase step at T_STEP, over
    ICP times that cycle's phase error, both taken against their means over the BASE_CYCLES before
    the step. Each cycle's charge runs from half a period before its reference edge to half a period
    after. The ratios of cycles EARLY and LATE are summed over their cycles. The charge is read at
    the pump's port, or with LEGS in the steering switches' vctrl legs alone, which leaves out what
    the pump's own capacitance on vctrl takes and gives back."""
    arr = read_wave(path, 10)
    t, ref, div = arr[:, 0], arr[:, 1], arr[:, 2]
    cur = -(arr[:, 8] + arr[:, 9]) if legs else arr[:, 10]
    t_ref = rising_edges(t, ref, vdd / 2)
    err = phase_errors(t_ref, rising_edges(t, div, vdd / 2))
    before = np.nonzero(t_ref < t_step)[0][-BASE_CYCLES:]
    after = np.nonzero(t_ref > t_step)[0][:LATE[1]]
    half = 0.5 / fref
    if (len(before) < BASE_CYCLES or len(after) < LATE[1] or t_ref[before[0]] - half < t[0]
            or t_ref[after[-1]] + half > t[-1]):
        raise spice.SimError(f"{path}: the run does not cover {BASE_CYCLES} cycles before the step and "
                             f"{LATE[1]} after")

    def charge(k: int) -> float:
        sel = (t >= t_ref[k] - half) & (t <= t_ref[k] + half)
        return float(np.trapezoid(cur[sel], t[sel]))

    q_base = np.mean([charge(k) for k in before])
    e_base = float(err[before].mean())
    q = np.array([charge(k) - q_base for k in after])
    e = err[after] - e_base
    if not abs(e[0]) > 0.25 * STEP_PS * 1e-12:
        raise spice.SimError(f"{path}: the phase error moved {e[0] * 1e12:.2f} ps at the step, too little to read a ratio")

    # The error counts from the locked operating point, since the locked offset moves no charge.
    def ratio(first: int, last: int, errors: np.ndarray = e) -> float | None:
        err_sum = errors[first - 1:last].sum()
        if not abs(err_sum) > 0.02 * abs(e[0]) * (last - first + 1):
            return None
        return float(q[first - 1:last].sum() / (icp * err_sum))

    # A loop that rings through zero near the late cycles leaves too little error there to divide by,
    # so that ratio is then given as None, and the early one must always be read.
    early, late = ratio(*EARLY), ratio(*LATE)
    if early is None or not np.isfinite(early):
        raise spice.SimError(f"{path}: the phase error in cycles {EARLY[0]}-{EARLY[1]} is too small to read a ratio")
    raw = err[after]
    return {"early": early, "late": late, "diff_pct": None if late is None else 100 * (late - early) / early,
            "raw_early": ratio(*EARLY, raw), "raw_late": ratio(*LATE, raw),
            "late_err_ps": float(e[LATE[0] - 1:LATE[1]].sum() * 1e12),
            "step_ps": float(e[0] * 1e12), "q_base_fc": float(q_base * 1e15), "e_base_ps": e_base * 1e12,
            "cycles": [(float(ek * 1e12), float(qk * 1e15)) for ek, qk in zip(e, q)]}


def unsettled(figures: dict[float, dict[str, float]]) -> list[float]:
    """The lock voltages whose phase error still moves between the halves of the window."""
    return [v for v, f in figures.items() if not abs(f["spe_drift_ps"]) <= SETTLED_PS]


def check_settled(figures: dict[float, dict[str, float]]) -> None:
    """Fail when any locked case's phase error still moves between the halves of the window."""
    moving = [f"{v:.4g} V ({figures[v]['spe_drift_ps']:+.2f} ps)" for v in unsettled(figures)]
    if moving:
        raise spice.SimError(f"phase error not settled within {SETTLED_PS} ps at " + ", ".join(moving))


# decks

def ring_deck_from(text: str) -> str:
    """An osc bench deck with its bias stand-ins replaced by the bias block."""
    found = [bool(re.search(rf"(?m)^{pattern}$", text)) for pattern in STAND_INS]
    if not any(found) and re.search(r"(?m)^x\S+ .* bias$", text):
        return text
    if not all(found) or "* --- DUT ---\n" not in text:
        raise spice.SimError("the osc bench's deck no longer has the bias stand-ins this bench replaces")
    for pattern in STAND_INS:
        text = re.sub(rf"(?m)^{pattern}\n", "", text)
    return text.replace("* --- DUT ---\n", "* --- DUT ---\n" + BIAS_BLOCK)


osc_deck = osc.deck


def biased_osc_deck(*args, **kw) -> str:
    return ring_deck_from(osc_deck(*args, **kw))


def cp_variant(netlist: str) -> str:
    """The pump subcircuit as cp_brk, its trim loop broken at the trim device's gate for AC (a 1 GH
    choke carries the DC, a 1 F cap the injection) or forced for DC (rb/rf, set by alter), and its
    dump buffer's loop broken the same way at the gate that senses the dump (injection vfinj)."""
    m = re.search(r"(?ms)^\.subckt cp\s.*?^\.ends cp\b", netlist)
    if not m:
        raise spice.SimError("no .subckt cp in the netlist")
    body = m.group(0).replace(".subckt cp ", ".subckt cp_brk ", 1)
    body, n = re.subn(r"(?m)^(xtc\s+\S+\s+)vtr(\s)", r"\1gbrk\2", body)
    if n != 1:
        raise spice.SimError("the pump has no trim device xtc driven by vtr")
    body, n = re.subn(r"(?m)^(xf1\s+\S+\s+)dump(\s)", r"\1fbrk\2", body)
    if n != 1:
        raise spice.SimError("the pump has no dump buffer input xf1 on the dump")
    extra = ("lbrk vtr gac 1e9\ncbrk gac inj 1\nvinj inj 0 dc 0 ac 1\n"
             "rb gac gbrk 1\nrf gbrk fx 1e12\nvfx fx 0 0\n"
             "lfbrk dump fac 1e9\ncfbrk fac finj 1\nvfinj finj 0 dc 0 ac 0\nrfb fac fbrk 1\n")
    return re.sub(r"(?m)^\.ends cp\b.*$", extra + ".ends cp_brk", body)


def cp_split(netlist: str) -> str:
    """The pump subcircuit as cp_split, with a 0 V source in the vctrl leg of the UP and of the DN
    steering switch, so that the charge of each path can be read apart."""
    m = re.search(r"(?ms)^\.subckt cp\s.*?^\.ends cp\b", netlist)
    if not m:
        raise spice.SimError("no .subckt cp in the netlist")
    body = m.group(0).replace(".subckt cp ", ".subckt cp_split ", 1)
    for device, leg in (("xsu", "leg_up"), ("xsd", "leg_dn")):
        body, n = re.subn(rf"(?m)^({device}\s+)vctrl(\s)", rf"\g<1>{leg}\2", body)
        if n != 1:
            raise spice.SimError(f"the pump has no steering switch {device} on vctrl")
    extra = "vleg_up vctrl leg_up 0\nvleg_dn vctrl leg_dn 0\n"
    return re.sub(r"(?m)^\.ends cp\b.*$", extra + ".ends cp_split", body)


def netlist_text() -> str:
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return (spice.IP / "cp.sp").read_text()


def trim_deck(corner: spice.Corner, ac: bool = True) -> str:
    """Trim loop gain broken at the trim node (AC, unless not AC) and the DC currents at vctrl, both
    sources parked in the dump as they are for all of a locked cycle but the reset overlap."""
    vdd = corner.vdd
    lock, trims = lock_vctrls(corner), trim_vctrls(corner)
    ctl, names = [], []

    def keep(name: str, vector: str) -> None:
        ctl.append(f"set {name} = $&{vector}")
        names.append(name)

    for k, vc in enumerate(lock if ac else []):
        ctl += [f"alter vc dc={vc}", "alter r.xdut.rb r=1", "alter r.xdut.rf r=1e12",
                "alter v.xdut.vinj ac=1", "alter v.xdut.vfinj ac=0",
                f"ac dec 40 {TRIM_F_LOW:g} 1g",
                "let loop = -v(xdut.vtr)/v(xdut.gbrk)", "let mag = db(loop)", "let ph = 180/pi*cph(loop)",
                f"meas ac gdc find mag at={TRIM_F_LOW:g}"]
        keep(f"ac_gdc_{k}", "gdc")

        # Measure the crossing only where the gain reaches unity, because the measure fails otherwise.
        ctl += ["let gmax = vecmax(mag)", "if gmax > 0",
                "meas ac fc when mag=0 fall=1", "meas ac phc find ph at=fc", "let pm = phc + 180",
                f"set ac_fc_{k} = $&fc", f"set ac_pm_{k} = $&pm", f"set ac_cross_{k} = 1",
                "else", f"set ac_cross_{k} = 0", "end", "destroy all"]
        names.append(f"ac_cross_{k}")

        # dump buffer's loop, broken at the gate that senses the dump
        ctl += ["alter v.xdut.vinj ac=0", "alter v.xdut.vfinj ac=1", "ac dec 40 1e5 1e10",
                "let loop = -v(xdut.dump)/v(xdut.fbrk)", "let mag = db(loop)", "let ph = 180/pi*cph(loop)",
                "meas ac bgdc find mag at=1e5"]
        keep(f"buf_gdc_{k}", "bgdc")
        ctl += ["let gmax = vecmax(mag)", "if gmax > 0",
                "meas ac bfc when mag=0 fall=1", "meas ac bphc find ph at=bfc", "let bpm = bphc + 180",
                f"set buf_fc_{k} = $&bfc", f"set buf_pm_{k} = $&bpm", f"set buf_cross_{k} = 1",
                "else", f"set buf_cross_{k} = 0", "end", "destroy all", "alter v.xdut.vfinj ac=0"]
        names.append(f"buf_cross_{k}")
    for k, vc in enumerate(trims):
        ctl += [f"alter vc dc={vc}", "alter vup dc=0", f"alter vupb dc={vdd}", "alter vdn dc=0",
                f"alter vdnb dc={vdd}", "alter r.xdut.rb r=1", "alter r.xdut.rf r=1e12", "op",
                "let vt = v(xdut.vtr)", "let vd = 1000*(v(xdut.dump)-v(vctrl))"]
        keep(f"dc_vtr_{k}", "vt")
        keep(f"dc_dump_mv_{k}", "vd")
        ctl += ["alter r.xdut.rb r=1e12", "alter r.xdut.rf r=1", "alter v.xdut.vfx dc=$&vt",
                f"alter vup dc={vdd}", "alter vupb dc=0", "op", "let iu = 1e6*i(vc)"]
        keep(f"dc_iup_{k}", "iu")
        ctl += [f"alter vdn dc={vdd}", "alter vdnb dc=0", "op", "let inet = 1e6*i(vc)"]
        keep(f"dc_inet_{k}", "inet")
        ctl.append("destroy all")
    # Report at the end, so that no solver note lands inside a result line.
    ctl += [f"echo \"RESULT {name} ${name}\"" for name in names]
    for k in range(len(lock) if ac else 0):
        ctl += [f"if $ac_cross_{k} > 0", f"echo \"RESULT ac_fc_{k} $ac_fc_{k}\"",
                f"echo \"RESULT ac_pm_{k} $ac_pm_{k}\"", "end",
                f"if $buf_cross_{k} > 0", f"echo \"RESULT buf_fc_{k} $buf_fc_{k}\"",
                f"echo \"RESULT buf_pm_{k} $buf_pm_{k}\"", "end"]
    return f"""* pump bench: trim loop and DC currents, corner {corner.name}
{spice.header(corner)}{spice.blocks()}
{cp_variant(netlist_text())}
* force
vdd vdd 0 {{vdd}}
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
vhold hold 0 0
vc vctrl 0 0.6
* DUT
xbias vbn vmid vvar vref_lo vref_hi vdd 0 bias
xdut up upb dn dnb hold vctrl vmid vrep vbn vdd 0 cp_brk
.control
{chr(10).join(ctl)}
.endc
.end
"""


def trim_need(ac: bool = True) -> list[str]:
    loops = len(LOCK_INSIDE) + 2 if ac else 0
    return ([f"ac_{q}_{k}" for k in range(loops) for q in ("cross", "gdc")] +
            [f"buf_{q}_{k}" for k in range(loops) for q in ("cross", "gdc")] +
            [f"dc_{q}_{k}" for k in range(len(TRIM_INSIDE) + 2) for q in ("vtr", "dump_mv", "iup", "inet")])


def dc_figures(trim: dict[str, float], vctrls: list[float]) -> dict[float, tuple[float, float]]:
    """(dump - vctrl in mV, current mismatch in %) at each trim voltage VCTRLS from the trim run's DC."""
    out = {}
    for k, v in enumerate(vctrls):
        iup, inet = trim[f"dc_iup_{k}"], trim[f"dc_inet_{k}"]
        out[v] = (trim[f"dc_dump_mv_{k}"], 100 * inet / (iup - 0.5 * inet))
    return out


def trim_loops(trim: dict[str, float], vctrls: list[float], prefix: str = "ac"
               ) -> dict[float, dict[str, float | None]]:
    """Each lock voltage's trim loop (PREFIX ac) or dump buffer loop (buf) from the trim run's
    figures: its unity crossing (Hz) and phase margin (deg), both None where the gain never reaches
    unity, and its gain at the sweep's lowest frequency (dB)."""
    out = {}
    for k, v in enumerate(vctrls):
        try:
            cross, low = trim[f"{prefix}_cross_{k}"], trim[f"{prefix}_gdc_{k}"]
        except KeyError as exc:
            raise spice.SimError(f"the trim run has no figure {exc.args[0]}") from exc
        if cross not in (0, 1) or not np.isfinite(low):
            raise spice.SimError(f"the trim run's figures at {v:.2f} V are garbled (crossing flag {cross}, "
                                 f"gain {low} dB)")
        loop = {"fc": None, "pm": None, "gain_low_db": float(low)}
        if cross:
            try:
                loop["fc"], loop["pm"] = float(trim[f"{prefix}_fc_{k}"]), float(trim[f"{prefix}_pm_{k}"])
            except KeyError as exc:
                raise spice.SimError(f"the trim loop crosses unity at {v:.2f} V but the run has no "
                                     f"{exc.args[0]}") from exc
            if not (loop["fc"] > 0 and np.isfinite(loop["pm"])):
                raise spice.SimError(f"the trim loop's crossing at {v:.2f} V is garbled "
                                     f"({loop['fc']} Hz, {loop['pm']} deg)")
        elif low > 0:
            raise spice.SimError(f"the trim run reports no unity crossing at {v:.2f} V with "
                                 f"{low:.1f} dB of gain at {TRIM_F_LOW:g} Hz")
        out[v] = loop
    return out


def trim_figure(loops: dict[float, dict[str, float | None]]) -> tuple[str, float]:
    """The least phase margin where every trim loop crosses unity, else the least gain at the lowest
    frequency among the loops that never reach it, which then have no margin to give."""
    if not loops:
        raise spice.SimError("no trim loops to judge")
    flat = [loop["gain_low_db"] for loop in loops.values() if loop["pm"] is None]
    if flat:
        return "trim_gain_low_db", min(flat)
    return "trim_pm_min_deg", min(loop["pm"] for loop in loops.values())


def lock_deck(corner: spice.Corner, vlock: float, kvco: float, c_var: float, cycles: int = CYCLES,
              step: bool = False) -> str:
    """The locked loop at VLOCK: the divided clock is the oscillator's phase over N, with
    its gain KVCO from the ring, free-running at fref when vctrl sits at VLOCK. With STEP the
    run goes on for STEP_CYCLES after the divided clock is moved STEP_PS late at step_time()."""
    tref = 1 / FREF_HZ
    t0 = 1e-9
    tstop = t0 + (cycles + (STEP_CYCLES if step else 0)) * tref
    edge = T_EDGE * FREF_HZ
    width = 100e-12

    # Run the stepped case at T_STEP_STEP, since at T_STEP_MAX the charge over Icp times the error
    # of cycles 13-15 reads 25-35 % under that of cycles 1-3 (10 and 5 ps agree within 2 %).
    t_max = T_STEP_STEP if step else T_STEP_MAX
    kick = (f"* phase step: the divided clock's phase held back by {STEP_PS} ps over {width * 1e12:.0f} ps\n"
            f"istep ph 0 pulse(0 {STEP_PS * 1e-12 * FREF_HZ / width:.6g} {step_time(cycles):.6g} 10p 10p "
            f"{width:.3g} 1)\n") if step else ""
    return f"""* pump bench: locked at vctrl {vlock} V, corner {corner.name}
{spice.header(corner)}{spice.blocks(stdcells=True)}
{cp_split(netlist_text())}
.options method=trap
* force
vdd vdd 0 {{vdd}}
vhold hold 0 0
vrefs refs 0 pulse(0 {{vdd}} {t0 - T_EDGE / 2:.6g} {T_EDGE:.3g} {T_EDGE:.3g} {tref / 2 - T_EDGE:.6g} {tref:.6g})
rref refs ref {R_SOURCE}
* oscillator and divider: phase in divided cycles on 1 F, edges the same as the reference's
bph 0 ph i = {FREF_HZ:.6g} + {kvco / N_DIV:.6g}*(v(vctrl)-{vlock})
cph ph 0 1
bx x 0 v = v(ph) - floor(v(ph)) - (v(ph) - floor(v(ph)) > 0.75 ? 1 : 0)
bdiv divs 0 v = {{vdd}}*max(0, min(1, min((v(x) + {edge / 2:.6g})/{edge:.6g}, ({0.5 + edge / 2:.6g} - v(x))/{edge:.6g})))
rdiv divs div {R_SOURCE}
* ring's load on vctrl: the analog varactors' source and drain, measured in this bench
cvar vctrl 0 {c_var:.4g}
* DUT
xbias vbn vmid vvar vref_lo vref_hi vdd 0 bias
xpfd ref div up upb dn dnb vdd 0 pfd
xcp up upb dn dnb hold vcp vmid vrep vbn vdd 0 cp_split
vsense vcp vctrl 0
{kick}xlpf vctrl 0 lpf
xwin vctrl vref_lo vref_hi vwin_lo vwin_hi vbn vdd 0 vwin
* start with both flip-flops cleared, as after a reset, so the first cycle is no full-period DN pulse
.ic v(vctrl)={vlock} v(xlpf.nz)={vlock} v(ph)={1 - t0 * FREF_HZ % 1:.6g} v(xpfd.rstb)=0
.control
tran {t_max / 4:.3g} {tstop:.6g} 0 {t_max:.3g}
set wr_singlescale
set wr_vecnames
wrdata lock.dat v(ref) v(div) v(up) v(dn) v(vctrl) v(xcp.dump) i(vdd) i(v.xcp.vleg_up) i(v.xcp.vleg_dn) i(vsense)
echo "RESULT done 1"
.endc
.end
"""


def run_cycles(vlock: float, stepped: float | None = STEP_VCTRL) -> int:
    """Locked cycles of the first run at VLOCK: fewer where the step follows at a finer time step."""
    return STEP_LOCK_CYCLES if vlock == stepped else CYCLES


def stepped_vctrl(corner: spice.Corner) -> float | None:
    """The lock voltage whose run goes on with the phase step at CORNER, or None.

    The step run costs about twice a locked run and feeds no row, so CI takes it at tt alone;
    make pump-step CORNER=... runs it at any corner."""
    return STEP_VCTRL if corner.name in STEP_CORNERS or os.environ.get("PUMP_STEP") == "1" else None


def step_time(cycles: int = CYCLES) -> float:
    """When the phase step is made: half a period before the reference edge that ends a run of CYCLES."""
    return 1e-9 + (cycles - 0.5) / FREF_HZ


RAMP = (0.30, 0.90, 3.0)        # vctrl from, to (V) and its ramp time (ns) in the capacitance run


def ramp_deck(corner: spice.Corner) -> str:
    """The osc bench's deck with vctrl held, then ramped while the ring runs."""
    v0, v1, t_ramp = RAMP
    settle = osc.SETTLE_NS.get(corner.process, osc.T_SETTLE_NS)
    t0 = osc.T_EN_NS + settle
    text = ring_deck_from(osc_deck(corner, BAND, [v0], settle, 1))
    head, control = text.split(".control", 1)
    if "vctl vctrl 0 0.6\n" not in head:
        raise spice.SimError("the osc bench's deck has no vctrl source to ramp")
    head = head.replace("vctl vctrl 0 0.6\n", f"vctl vctrl 0 pwl(0 {v0} {t0:.3f}n {v0} {t0 + t_ramp:.3f}n {v1})\n")
    return head + f""".control
save v(t0p) v(t0n) i(vctl)
tran {osc.T_STEP_PS}p {t0 + t_ramp:.3f}n 0 {osc.T_STEP_PS}p
wrdata cv.dat v(t0p) v(t0n) i(vctl)
echo "RESULT done 1"
.endc
.end
"""


def ramp_capacitance(corner: spice.Corner, folder: Path) -> list[tuple[float, float]]:
    """(vctrl, C in fF) that the ring's varactors put on vctrl, each over four whole periods."""
    v0, v1, t_ramp = RAMP
    t0 = (osc.T_EN_NS + osc.SETTLE_NS.get(corner.process, osc.T_SETTLE_NS)) * 1e-9
    spice.run(ramp_deck(corner), folder, need=["done"])
    arr = read_wave(folder / "cv.dat", 5)
    t, diff, cur = arr[:, 0], arr[:, 1] - arr[:, 3], arr[:, 5]
    cross = rising_edges(t, diff, 0.0)
    cross = cross[cross > t0 + 0.1e-9]
    slope = (v1 - v0) / (t_ramp * 1e-9)
    out = []
    for a, b in zip(cross[:-4:4], cross[4::4]):
        m = (t >= a) & (t <= b)
        out.append((v0 + slope * ((a + b) / 2 - t0), abs(np.trapezoid(cur[m], t[m]) / (b - a)) / slope * 1e15))
    return out


# bench

def kvco_at(freqs: dict[float, float], vctrls: list[float]) -> dict[float, float]:
    """Kvco at each lock voltage of VCTRLS, a central difference over the ring's points either side."""
    step = {round(v, 4): f for v, f in freqs.items()}
    try:
        return {v: (step[round(v + KVCO_STEP_V, 4)] - step[round(v - KVCO_STEP_V, 4)]) / (2 * KVCO_STEP_V)
                for v in vctrls}
    except KeyError as exc:
        raise spice.SimError(f"the ring was not run at {exc.args[0]} V") from exc


def main() -> int:
    corner = spice.corner_from_env()
    work = spice.work_dir("pump")
    workers = max(1, int(os.environ.get("BENCH_JOBS", "1")))
    c0 = os.times()
    start = time.time()
    osc.deck = biased_osc_deck
    lock, trims = lock_vctrls(corner), trim_vctrls(corner)

    # ring's Kvco, its load on vctrl, and the pump's loops and currents
    points = sorted({round(v + s * KVCO_STEP_V, 4) for v in lock for s in (-1, 1)})
    print(f"pump: corner {corner.name}, window {lock[0]:.4f}-{lock[-1]:.4f} V at vdd {corner.vdd} V, locked at "
          f"{', '.join(f'{v:.4g}' for v in lock)} V, trim DC at {', '.join(f'{v:.4g}' for v in trims)} V", flush=True)
    print(f"pump: band {BAND}: ring at vctrl {', '.join(f'{v:.4g}' for v in points)}, "
          "ring with vctrl ramped for its capacitance, pump loops and DC currents", flush=True)
    jobs = {"ring": (osc.deck(corner, BAND, points, osc.SETTLE_NS.get(corner.process, osc.T_SETTLE_NS),
                              KVCO_CYCLES), osc.need(len(points))),
            "cvctrl": (ramp_deck(corner), ["done"]),
            "trim": (trim_deck(corner), trim_need())}
    res = spice.run_many(jobs, work, workers=workers)
    freqs = {v: res["ring"][f"f_{k}"] * 1e9 for k, v in enumerate(points)}
    kvco = kvco_at(freqs, lock)
    for v in lock:
        print(f"pump: Kvco at {v:.4g} V = {kvco[v] / 1e6:.1f} MHz/V", flush=True)
    if min(kvco.values()) <= 0:
        raise spice.SimError("the ring's gain is not positive at every lock voltage")

    # varactors' capacitance on vctrl
    cv = ramp_capacitance(corner, work / "cvctrl")
    if len(cv) < 4:
        raise spice.SimError("too few points in the vctrl capacitance run")
    vs, cs = np.array([p[0] for p in cv]), np.array([p[1] for p in cv])
    c_var = {v: float(np.interp(v, vs, cs)) * 1e-15 for v in lock}
    print("pump: C on vctrl " + ", ".join(f"{v:.4g} V {c * 1e15:.0f} fF" for v, c in c_var.items()), flush=True)

    # trim loop, dump buffer and DC currents
    trim = res["trim"]
    loops = trim_loops(trim, lock)
    for v, loop in loops.items():
        if loop["pm"] is None:
            print(f"pump: trim loop at {v:.4g} V has no unity crossing, so no phase margin: "
                  f"gain at {TRIM_F_LOW / 1e3:g} kHz {loop['gain_low_db']:.1f} dB", flush=True)
        else:
            print(f"pump: trim loop at {v:.4g} V crosses {loop['fc'] / 1e6:.3f} MHz, "
                  f"phase margin {loop['pm']:.1f} deg, gain at {TRIM_F_LOW / 1e3:g} kHz "
                  f"{loop['gain_low_db']:.1f} dB", flush=True)
    buffers = trim_loops(trim, lock, "buf")
    if any(loop["pm"] is None for loop in buffers.values()):
        raise spice.SimError("the dump buffer's loop never reaches unity gain")
    for v, loop in buffers.items():
        print(f"pump: dump buffer at {v:.4g} V crosses {loop['fc'] / 1e6:.1f} MHz, phase margin "
              f"{loop['pm']:.1f} deg, gain at 100 kHz {loop['gain_low_db']:.1f} dB", flush=True)
    dc = dc_figures(trim, trims)
    mism = {v: m for v, (_, m) in dc.items()}
    for k, (v, (dump_mv, mismatch)) in enumerate(dc.items()):
        iup, inet = trim[f"dc_iup_{k}"], trim[f"dc_inet_{k}"]
        print(f"pump: DC at {v:.4g} V: Iup {iup:.1f} uA, Idn {iup - inet:.1f} uA, mismatch {mismatch:+.3f} %, "
              f"dump - vctrl {dump_mv:+.3f} mV", flush=True)

    # locked runs, at tt the one at STEP_VCTRL going on with the phase step
    stepped = stepped_vctrl(corner)
    print(f"pump: locked runs, {CYCLES} reference cycles each, figures over the last {WINDOW}"
          + (f"; at {STEP_VCTRL:.2f} V {STEP_LOCK_CYCLES} cycles at a {T_STEP_STEP * 1e12:.0f} ps time step, "
             f"then a {STEP_PS:.0f} ps step for {STEP_CYCLES} cycles" if stepped is not None else
             f"; no step run at {corner.name} (make pump-step CORNER={corner.name} runs it)"), flush=True)
    jobs = {f"lock_{int(round(v * 100))}": (lock_deck(corner, v, kvco[v], c_var[v], cycles=run_cycles(v, stepped),
                                                      step=(v == stepped)), ["done"]) for v in lock}
    spice.run_many(jobs, work, workers=workers)
    fig = {v: locked_figures(work / f"lock_{int(round(v * 100))}" / "lock.dat", corner.vdd, FREF_HZ,
                             step_time(STEP_LOCK_CYCLES) if v == stepped else None) for v in lock}

    # run again, longer, each case whose phase error still moves
    moving = unsettled(fig)
    if moving:
        print(f"pump: phase error still moving at {', '.join(f'{v:.4g} V' for v in moving)} after {CYCLES} "
              f"cycles, run again for {LONG_CYCLES}", flush=True)
        jobs = {f"lock_{int(round(v * 100))}_long": (lock_deck(corner, v, kvco[v], c_var[v], LONG_CYCLES), ["done"])
                for v in moving}
        spice.run_many(jobs, work, workers=workers)
        for v in moving:
            fig[v] = locked_figures(work / f"lock_{int(round(v * 100))}_long" / "lock.dat", corner.vdd, FREF_HZ)
    spur = {v: sideband_dbc(kvco[v], fig[v]["ripple_v"], FREF_HZ) for v in lock}
    for v in lock:
        f = fig[v]
        cycles = LONG_CYCLES if v in moving else run_cycles(v, stepped)
        print(f"pump: locked at {v:.4g} V ({cycles} cycles): phase error {f['spe_ps']:+.2f} ps "
              f"(drift {f['spe_drift_ps']:+.2f}, "
              f"spread {f['spe_spread_ps']:.2f}), overlap {f['overlap_ns']:.3f} ns, ripple at fref "
              f"{f['ripple_v'] * 1e3:.3f} mV, spur {spur[v]:.1f} dBc, vctrl {f['vctrl_v']:.4f} V, "
              f"dump - vctrl {f['dump_offset_mv']:+.3f} mV, supply {-f['i_vdd'] * corner.vdd * 1e3:.3f} mW, "
              f"charge a cycle UP {f['q_up_fc']:.2f} fC, DN {f['q_dn_fc']:.2f} fC"
              + ("" if abs(f["spe_drift_ps"]) <= SETTLED_PS else ", NOT SETTLED"), flush=True)
    check_settled(fig)
    v_dump, dump_worst = worst({v: f["dump_offset_mv"] for v, f in fig.items()})
    print(f"pump: worst dump - vctrl while locked {dump_worst:+.3f} mV at {v_dump:.4g} V", flush=True)

    # charge over Icp times the error after the step
    step = legs = None
    if stepped is not None:
        k_step = trims.index(STEP_VCTRL)
        icp = 0.5 * (2 * trim[f"dc_iup_{k_step}"] - trim[f"dc_inet_{k_step}"]) * 1e-6
        step = step_ratios(work / f"lock_{int(round(STEP_VCTRL * 100))}" / "lock.dat", corner.vdd, FREF_HZ, icp,
                           step_time(STEP_LOCK_CYCLES))
        print(f"pump: phase step of {step['step_ps']:+.2f} ps at {STEP_VCTRL:.2f} V (Icp {icp * 1e6:.1f} uA, "
              f"baseline {step['e_base_ps']:+.2f} ps and {step['q_base_fc']:+.2f} fC a cycle)", flush=True)
        for n, (e, q) in enumerate(step["cycles"], 1):
            print(f"pump:   cycle {n:2d} after the step: error {e:+7.2f} ps, charge {q:+7.2f} fC", flush=True)
        legs = step_ratios(work / f"lock_{int(round(STEP_VCTRL * 100))}" / "lock.dat", corner.vdd, FREF_HZ, icp,
                           step_time(STEP_LOCK_CYCLES), legs=True)
        for where, r in (("at the pump's port", step), ("in the switches' vctrl legs alone", legs)):
            if r["late"] is None:
                late = (f"cycles {LATE[0]}-{LATE[1]} not read, their error sums to only {r['late_err_ps']:+.3f} ps, "
                        f"so the {RATIO_AGREE_PCT:g} % comparison was not made")
            else:
                late = (f"cycles {LATE[0]}-{LATE[1]} {r['late']:.4f}, difference {r['diff_pct']:+.2f} % (within "
                        f"{RATIO_AGREE_PCT:g} % asked)")
            print(f"pump: charge over Icp times the error {where}, cycles {EARLY[0]}-{EARLY[1]} {r['early']:.4f}, "
                  + late, flush=True)
        raw = " and ".join(f"cycles {a}-{b} " + ("not read" if x is None else f"{x:.4f}")
                           for (a, b), x in ((EARLY, step["raw_early"]), (LATE, step["raw_late"])))
        print(f"pump: the same at the pump's port over the error as measured, the locked offset of "
              f"{step['e_base_ps']:+.2f} ps left in: {raw}", flush=True)

    c1 = os.times()
    cpu = (c1.children_user + c1.children_system) - (c0.children_user + c0.children_system)
    print(f"pump: ngspice CPU {cpu:.0f} s, wall {time.time() - start:.0f} s", flush=True)
    spice.emit("spe_ps", abs(worst({v: f["spe_ps"] for v, f in fig.items()})[1]))
    spice.emit("spur_dbc", max(spur.values()))
    spice.emit(*trim_figure(loops))
    crossings = [loop["fc"] for loop in loops.values() if loop["fc"] is not None]
    if crossings:
        spice.emit("trim_fc_max_mhz", max(crossings) / 1e6)
    spice.emit("buffer_fc_min_mhz", min(loop["fc"] for loop in buffers.values()) / 1e6)
    spice.emit("buffer_pm_min_deg", min(loop["pm"] for loop in buffers.values()))
    if step is not None:
        spice.emit("step_gain", step["early"])
        if step["late"] is not None:
            spice.emit("step_gain_late", step["late"])
            spice.emit("step_gain_diff_pct", abs(step["diff_pct"]))
        if legs["late"] is not None:
            spice.emit("step_gain_legs_diff_pct", abs(legs["diff_pct"]))
    spice.emit("overlap_ns", max(f["overlap_ns"] for f in fig.values()))
    spice.emit("dump_offset_mv", abs(dump_worst))
    spice.emit("mismatch_pct", abs(worst(mism)[1]))
    spice.emit("power_mw", max(-f["i_vdd"] * corner.vdd * 1e3 for f in fig.values()))
    spice.emit("cpu_s", cpu)
    return 0


def mismatch_main() -> int:
    """The pump's DC over the mismatch samples PUMP_SEEDS at one corner: dump - vctrl and the
    current mismatch with the trim loop closed, at every trim voltage."""
    corner = spice.corner_from_env()
    lock, trims = lock_vctrls(corner), trim_vctrls(corner)
    seeds = [int(x) for x in os.environ.get("PUMP_SEEDS", " ".join(map(str, MISMATCH_SEEDS))).split()]
    work = spice.work_dir("pump_mismatch")
    workers = max(1, int(os.environ.get("BENCH_JOBS", "1")))
    c0 = os.times()
    print(f"pump mismatch: corner {corner.name}, seeds {' '.join(map(str, seeds))}, DC at vctrl "
          f"{', '.join(f'{v:.4g}' for v in trims)} V", flush=True)

    # one DC run a seed
    jobs = {f"seed_{n}": (trim_deck(dataclasses.replace(corner, seed=str(n)), ac=False), trim_need(ac=False))
            for n in seeds}
    res = spice.run_many(jobs, work, workers=workers)
    table = {n: dc_figures(res[f"seed_{n}"], trims) for n in seeds}
    for n in seeds:
        print(f"pump mismatch: seed {n}: " + ", ".join(f"{v:.4g} V {d:+.3f} mV {m:+.3f} %"
                                                       for v, (d, m) in table[n].items()), flush=True)

    # worst and spread at the lock voltages
    dumps = {v: [table[n][v][0] for n in seeds] for v in lock}
    mism = {v: [table[n][v][1] for n in seeds] for v in lock}
    for v in lock:
        print(f"pump mismatch: at {v:.4g} V dump - vctrl {min(dumps[v]):+.3f} to {max(dumps[v]):+.3f} mV "
              f"(sigma {np.std(dumps[v], ddof=1):.3f}), current mismatch {min(mism[v]):+.3f} to "
              f"{max(mism[v]):+.3f} % (sigma {np.std(mism[v], ddof=1):.3f})", flush=True)
    dump_worst = max(abs(x) for xs in dumps.values() for x in xs)
    mism_worst = max(abs(x) for xs in mism.values() for x in xs)
    over = sum(any(abs(table[n][v][0]) > MISMATCH_DUMP_MV for v in lock) for n in seeds)
    print(f"pump mismatch: worst dump - vctrl {dump_worst:.3f} mV, {over} of {len(seeds)} seeds over "
          f"{MISMATCH_DUMP_MV:g} mV; worst current mismatch {mism_worst:.3f} %", flush=True)
    c1 = os.times()
    print(f"pump mismatch: ngspice CPU {(c1.children_user + c1.children_system) - (c0.children_user + c0.children_system):.0f} s",
          flush=True)
    spice.emit("mismatch_dump_offset_mv", dump_worst)
    spice.emit("mismatch_current_pct", mism_worst)
    return 0


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["mismatch"]:
            sys.exit(mismatch_main())
        sys.exit(main())
    except spice.SimError as exc:
        print(f"pump bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
