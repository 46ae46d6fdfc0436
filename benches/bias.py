"""Bias bench"""
from __future__ import annotations

import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import spice  # noqa: E402

FEEDS_PER_CELL = 2
FEED_R = 10e3                  # each gate feed's rppd, ip/rtwo_cell.sp
FEED_C = 0.35e-12              # the feed's coupling cap in series with its varactor's C
Z_BAND = (1e3, 50e6)           # vvar's impedance is judged over this band
LOOP_BAND = (1e3, 20e9)
STEP_A = 50e-6                 # the load step drawn out of vvar
T_STEP = 10e-9
T_STOP = 40e-9
BREAK_L = "1g"                 # closes the broken loop at DC alone

NEED_AC = ["vvar", "vr1", "vq", "i_rep", "vdsat_xf2", "vdd"]
NEED_STEP = ["v_before"]


def bias_subckt() -> str:
    """The bias block's subcircuit text, from signoff's netlist or ip/bias.sp."""
    source = os.environ.get("SIGNOFF_NETLIST") or str(spice.IP / "bias.sp")
    text = Path(source).read_text()
    found = re.search(r"(?ims)^\.subckt\s+bias\s.*?^\.ends\b[^\n]*", text)
    if not found:
        raise spice.SimError(f"{source}: no .subckt bias")
    return found.group(0)


def broken_copy(subckt: str) -> str:
    """The bias block as bias_open, with the follower's loop broken at xf2's gate.

    The gate is driven by the AC source through 1 F and tied to fx through 1 GH, so the DC point
    is the closed loop's. A copy of xf2, whose drain follows vvar through a B-source, keeps xf2's
    gate capacitance on fx.
    """
    lines = re.sub(r"\n\+", " ", subckt).splitlines()
    head = lines[0].split()
    if len(head) < 3 or head[1].lower() != "bias":
        raise spice.SimError("bias subcircuit: bad .subckt line")
    out = [" ".join(["* follower loop broken at xf2's gate\n.subckt", "bias_open"] + head[2:])]
    found = 0
    for line in lines[1:-1]:
        words = line.split(";")[0].split()
        if words and words[0].lower() == "xf2":
            if len(words) < 6:
                raise spice.SimError(f"bias subcircuit: xf2 line too short: {line!r}")
            drain, gate, rest = words[1], words[2], words[3:]
            out.append(" ".join([words[0], drain, "brk_g"] + rest))
            out.append(" ".join(["xf2load", "brk_d", gate] + rest))
            out.append(f"bbrk_d brk_d 0 v=v({drain})")
            out.append(f"lbrk {gate} brk_g {BREAK_L}")
            out.append("cbrk brk_in brk_g 1")
            out.append("vbrk brk_in 0 dc 0 ac 1")
            found += 1
        else:
            out.append(line)
    if found != 1:
        raise spice.SimError(f"bias subcircuit: {found} xf2 lines, not one")
    out.append(".ends bias_open")
    return "\n".join(out) + "\n"


def loads(tag: str, vvar: str) -> str:
    """vbn's 60 unit gates, and vvar's route with the sixteen gate feeds in phase at their cells."""
    rows = [f"xload{tag} nl{tag} vbn{tag} 0 0 sg13_lv_nmos w=2u l=0.5u m=60",
            f"vnl{tag} nl{tag} 0 {{vdd}}",
            f"xroute{tag} {vvar} " + " ".join(f"f{k}{tag}" for k in range(1, 8)) + " 0 vvar_route"]
    for k in range(8):
        node = vvar if k == 0 else f"f{k}{tag}"
        rows.append(f"rfeed{k}{tag} {node} g{k}{tag} {FEED_R / FEEDS_PER_CELL:.6g}")
        rows.append(f"cfeed{k}{tag} g{k}{tag} 0 {FEED_C * FEEDS_PER_CELL:.6g}")
    return "\n".join(rows) + "\n"


def decks(corner: spice.Corner, folder: Path) -> dict[str, tuple[str, list[str]]]:
    """The operating point and AC run (closed and broken copies), and the step run."""
    subckt = bias_subckt()
    dev_rep = "@n.xdut.xrep.nsg13_lv_nmos"
    dev_f2 = "@n.xdut.xf2.nsg13_lv_pmos"
    head = f"{spice.header(corner)}{spice.blocks(['rtwo_ring'])}\nvdd vdd 0 {{vdd}}\n"
    closed = f"""
* closed follower, with the load step and the impedance probe
xdut vbn vmid vvar vlo vhi vdd 0 bias
{loads("", "vvar")}istep vvar 0 dc 0 ac 1 pulse(0 {STEP_A:.6g} {T_STEP:.6g} 100p 100p 1 2)
"""
    ac = f"""* bias bench at {corner.name}: operating point and loops
{head}{broken_copy(subckt)}{closed}
* follower broken at xf2's gate
xopn vbno vmido vvaro vloo vhio vdd 0 bias_open
{loads("o", "vvaro")}
.control
op
let vvar = v(vvar)
let vr1 = v(xdut.vr1)
let vq = v(xdut.vq)
let i_rep = {dev_rep}[ids]
let vdsat_xf2 = {dev_f2}[vdss]
let vddv = v(vdd)
echo "RESULT vvar $&vvar"
echo "RESULT vr1 $&vr1"
echo "RESULT vq $&vq"
echo "RESULT i_rep $&i_rep"
echo "RESULT vdsat_xf2 $&vdsat_xf2"
echo "RESULT vdd $&vddv"
ac dec 40 {LOOP_BAND[0]:.6g} {LOOP_BAND[1]:.6g}
wrdata {folder / "ac" / "ac.txt"} v(xopn.brk_g) v(xopn.{fx_node(subckt)}) v(vvar)
.endc
.end
"""
    step = f"""* bias bench at {corner.name}: load step on vvar
{head}{closed}
.control
tran 5p {T_STOP:.6g} 0 10p
wrdata {folder / "step" / "step.txt"} v(vvar)
meas tran v_before find v(vvar) at={T_STEP * 0.99:.6g}
echo "RESULT v_before $&v_before"
.endc
.end
"""
    return {"ac": (ac, NEED_AC), "step": (step, NEED_STEP)}


def fx_node(subckt: str) -> str:
    """The node on xf2's gate."""
    for line in re.sub(r"\n\+", " ", subckt).splitlines():
        words = line.split()
        if words and words[0].lower() == "xf2":
            return words[2]
    raise spice.SimError("bias subcircuit: no xf2")


# measurements

def read_ac(path: Path, columns: int) -> tuple[np.ndarray, list[np.ndarray]]:
    """Frequency and COLUMNS complex vectors from an ngspice wrdata file of an AC run."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise spice.SimError(f"{path}: AC data cannot be read: {exc}") from exc
    if data.shape[1] != 3 * columns or data.shape[0] < 10:
        raise spice.SimError(f"{path}: {data.shape[1]} columns, {data.shape[0]} rows, not {3 * columns} columns")
    freq = data[:, 0]
    return freq, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(columns)]


def loop_margin(freq: np.ndarray, gain: np.ndarray) -> tuple[float, float, float]:
    """Phase margin (deg), crossing (Hz) and low-frequency gain of a return ratio GAIN whose
    phase starts near 0: the first fall of |GAIN| through 1, interpolated in log frequency."""
    freq, gain = np.asarray(freq, float), np.asarray(gain, complex)
    if freq.size < 2 or freq.size != gain.size or not np.all(np.isfinite(gain)) or np.any(np.diff(freq) <= 0):
        raise ValueError("loop gain: frequencies and gains do not match or are not finite")
    mag = np.abs(gain)
    if mag[0] <= 1:
        raise ValueError(f"loop gain: {mag[0]:.3g} at {freq[0]:.3g} Hz, no crossing to find")
    if abs(np.angle(gain[0], deg=True)) > 45:
        raise ValueError(f"loop gain: phase {np.angle(gain[0], deg=True):.1f} deg at {freq[0]:.3g} Hz, "
                         "not a negative-feedback return ratio")
    below = np.nonzero(mag < 1)[0]
    if below.size == 0:
        raise ValueError("loop gain: never falls below 1 in the sweep")
    k = below[0]
    phase = np.unwrap(np.angle(gain)) * 180 / math.pi
    x = (0 - math.log(mag[k - 1])) / (math.log(mag[k]) - math.log(mag[k - 1]))
    f_c = math.exp(math.log(freq[k - 1]) + x * (math.log(freq[k]) - math.log(freq[k - 1])))
    ph_c = phase[k - 1] + x * (phase[k] - phase[k - 1])
    return 180 + ph_c, f_c, float(mag[0])


def band_peak(freq: np.ndarray, mag: np.ndarray, f_lo: float, f_hi: float) -> tuple[float, float]:
    """The largest of MAG between F_LO and F_HI, and its frequency."""
    freq, mag = np.asarray(freq, float), np.asarray(mag, float)
    inside = (freq >= f_lo * (1 - 1e-9)) & (freq <= f_hi * (1 + 1e-9))
    if freq.size != mag.size or inside.sum() < 2 or freq[inside][0] > f_lo * 1.5 or freq[inside][-1] < f_hi / 1.5:
        raise ValueError(f"impedance: the sweep does not cover {f_lo:.3g}-{f_hi:.3g} Hz")
    if not np.all(np.isfinite(mag[inside])):
        raise ValueError("impedance: not finite")
    k = int(np.argmax(mag[inside]))
    return float(mag[inside][k]), float(freq[inside][k])


def step_response(t: np.ndarray, v: np.ndarray, t_step: float) -> tuple[float, float, float]:
    """Dip below the value before T_STEP, its time after T_STEP, and the largest rise above that
    value after the dip, all of V against time T."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.size != v.size or t.size < 10 or not np.all(np.isfinite(v)) or np.any(np.diff(t) < 0):
        raise ValueError("step: times and values do not match or are not finite")
    before, after = t < t_step, t >= t_step
    if before.sum() < 2 or after.sum() < 2:
        raise ValueError(f"step: the run does not span {t_step:.3g} s")
    v0 = v[before][-1]
    k = int(np.argmin(v[after]))
    dip = v0 - v[after][k]
    rise = float(np.max(v[after][k:]) - v0)
    return float(dip), float(t[after][k] - t_step), rise


def read_wave(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """Time and one vector from an ngspice wrdata file of a transient."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise spice.SimError(f"{path}: transient data cannot be read: {exc}") from exc
    if data.shape[1] != 2:
        raise spice.SimError(f"{path}: {data.shape[1]} columns, not 2")
    return data[:, 0], data[:, 1]


def main() -> int:
    corner = spice.corner_from_env()
    base = spice.work_dir("bias")
    base.mkdir(parents=True, exist_ok=True)
    print(f"bias {corner.name}: operating point, follower loop broken at xf2's gate, vvar's impedance "
          f"and a {STEP_A * 1e6:.0f} uA step, with the route and the sixteen feeds", flush=True)
    t0, c0 = time.time(), os.times()
    try:
        runs = spice.run_many(decks(corner, base), base, workers=2)
        r = {**runs["ac"], **runs["step"]}
        freq, (v_in, v_fx, v_var) = read_ac(base / "ac" / "ac.txt", 3)
        pm, f_c, g0 = loop_margin(freq, -v_fx / v_in)
        z_max, f_z = band_peak(freq, np.abs(v_var), *Z_BAND)
        dip, t_dip, rise = step_response(*read_wave(base / "step" / "step.txt"), T_STEP)
    except (spice.SimError, ValueError) as exc:
        print(f"bias: {exc}", file=sys.stderr)
        return 1
    c1 = os.times()
    cpu = (c1.children_user + c1.children_system) - (c0.children_user + c0.children_system)

    # report
    headroom = (r["vdd"] - r["vvar"] - r["vdsat_xf2"]) * 1e3
    print(f"op: vvar {r['vvar']:.4f} V, vr1 {r['vr1']:.4f} V, vq {r['vq']:.4f} V, replica {r['i_rep'] * 1e6:.2f} uA, "
          f"vdd - vvar {(r['vdd'] - r['vvar']) * 1e3:.1f} mV against xf2's {r['vdsat_xf2'] * 1e3:.1f} mV", flush=True)
    print(f"loop: {pm:.1f} deg at {f_c / 1e6:.0f} MHz, gain {g0:.1f} at {freq[0]:.0f} Hz; vvar at most "
          f"{z_max:.1f} Ohm ({f_z / 1e6:.2f} MHz) up to {Z_BAND[1] / 1e6:.0f} MHz", flush=True)
    print(f"step: {dip * 1e3:.2f} mV dip at {t_dip * 1e12:.0f} ps, then {rise * 1e3:+.2f} mV; {cpu:.1f} CPU-s, {time.time() - t0:.1f} s", flush=True)
    spice.emit("vvar_v", r["vvar"])
    spice.emit("vr1_v", r["vr1"])
    spice.emit("vvar_ref_offset_mv", (r["vvar"] - r["vr1"]) * 1e3)
    spice.emit("replica_ua", r["i_rep"] * 1e6)
    spice.emit("xf2_vdsat_mv", r["vdsat_xf2"] * 1e3)
    spice.emit("xf2_headroom_mv", headroom)
    spice.emit("follower_pm_deg", pm)
    spice.emit("follower_crossing_mhz", f_c / 1e6)
    spice.emit("vvar_z_max_ohm", z_max)
    spice.emit("vvar_step_dip_mv", dip * 1e3)
    spice.emit("vvar_step_overshoot_mv", rise * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
