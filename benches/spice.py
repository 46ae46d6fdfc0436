"""ngspice runner"""
from __future__ import annotations

import concurrent.futures as cf
import os
import re
import subprocess
import threading
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
IP = ROOT / "ip"
LIMITS = ROOT / "signoff" / "nyarotaryclock.limits.toml"
CROSSINGS = ROOT / "benches" / "crossings.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"
STDCELL_SPICE = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# leaf blocks and levels
LEAVES = ["rtwo_cell", "ring_start", "tap_buf", "tap_dummy", "div_dummy", "dir_dummy", "xor_dummy", "dir_sampler",
          "cml_div2", "cml2cmos", "tspc_div2", "pfd", "cp", "lpf", "bias", "vwin", "trim_det",
          "xor_cml", "rc_avg", "strongarm", "ladder", "refdiv4"]
LEVELS = ["rtwo_ring", "div32", "monitor", "pll_top"]

# vctrl window: the bias block's reference ladder, vdd to vss through vref_hi, vmid and vref_lo
LADDER_KOHM = (8.75, 6.25, 6.25, 8.75)

# drawn leaves
DRAWN = ["cml_div2"]
EXTRACTED = ROOT / "build" / "extracted"


class SimError(RuntimeError):
    """A simulation that failed: ngspice error, missing measure, time-out."""


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    hbt: str
    line_r: float
    line_c: float
    seed: str = ""


def corner_from_env(default: str = "tt") -> Corner:
    """The corner signoff sets (SIGNOFF_*), else the named one from the limits file (SEED set
    draws that mismatch sample)."""
    name = os.environ.get("SIGNOFF_CORNER") or os.environ.get("CORNER") or default
    c = limits_corner(name)
    c.seed = os.environ.get("SEED", "")
    if os.environ.get("SIGNOFF_CORNER"):
        c.vdd = float(os.environ["SIGNOFF_VDD"])
        c.temp = float(os.environ["SIGNOFF_TEMP"])
        c.line_r = float(os.environ.get("SIGNOFF_LINE_R", c.line_r))
        c.line_c = float(os.environ.get("SIGNOFF_LINE_C", c.line_c))
        c.seed = os.environ.get("SIGNOFF_SEED", "")
    return c


def window(vdd: float) -> tuple[float, float, float]:
    """(vref_lo, vmid, vref_hi) at supply VDD, to 0.1 mV: the ladder's taps scale with vdd."""
    total = sum(LADDER_KOHM)
    taps = (LADDER_KOHM[3], LADDER_KOHM[2] + LADDER_KOHM[3], total - LADDER_KOHM[0])
    return tuple(round(vdd * tap / total, 4) for tap in taps)


def limits_corner(name: str) -> Corner:
    """A corner of the locked limits file, else a crossing of the project's own table."""
    with open(LIMITS, "rb") as fh:
        table = tomllib.load(fh)

    # look a crossing up only for a name the locked file does not have
    corners = list(table["corner"])
    if name not in {c["name"] for c in corners} and CROSSINGS.exists():
        with open(CROSSINGS, "rb") as fh:
            corners += tomllib.load(fh).get("corner", [])
    for c in corners:
        if c["name"] == name:
            p = c.get("params", {})
            typ = "typ" if c["process"] == "tt" else None
            return Corner(name=name, process=c["process"], vdd=c["vdd"], temp=c["temp"],
                          res=c.get("res", typ or "typ"), cap=c.get("cap", typ or "typ"),
                          hbt=c.get("hbt", typ or "typ"),
                          line_r=p.get("line_r", 1.0), line_c=p.get("line_c", 1.0))
    raise SimError(f"corner {name!r} is in neither {LIMITS.name} nor {CROSSINGS.name}")


def header(corner: Corner) -> str:
    """Model libraries, temperature and parameters of one corner."""
    if os.environ.get("SIGNOFF_HEADER"):
        return f".include {os.environ['SIGNOFF_HEADER']}\n"
    # a seed draws one mismatch sample, from the kit's mismatch sections, as signoff does
    end = "_mismatch" if corner.seed else ""
    mos = f"mos_{corner.process}{end}"
    dio = {"ss": "dio_ss", "ff": "dio_ff"}.get(corner.process, "dio_tt")
    lines = [f"* corner {corner.name}" + (f", mismatch sample {corner.seed}" if corner.seed else ""),
             f".lib {MODELS}/cornerMOSlv.lib {mos}",
             f".lib {MODELS}/cornerMOShv.lib {mos}",
             f".lib {MODELS}/cornerRES.lib res_{corner.res}{end}",
             f".lib {MODELS}/cornerCAP.lib cap_{corner.cap}{end}",
             f".lib {MODELS}/cornerHBT.lib hbt_{corner.hbt}{end}",
             f".lib {MODELS}/cornerDIO.lib {dio}",
             f".option seed={corner.seed or 1}",
             f".temp {corner.temp}",
             f".param vdd={corner.vdd}",
             f".param line_r={corner.line_r}",
             f".param line_c={corner.line_c}"]
    return "\n".join(lines) + "\n"


def subckt_names(path: Path) -> set[str]:
    """Names of the subcircuits that a netlist file defines, in lower case."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise SimError(f"{path}: netlist cannot be read") from exc
    return {m.lower() for m in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def leaf_file(leaf: str) -> Path:
    """A leaf's netlist for a run by hand: the extracted one of a drawn leaf, else its schematic."""
    if leaf not in DRAWN or os.environ.get("SCHEMATIC") == "1":
        return IP / (leaf + ".sp")
    path = EXTRACTED / (leaf + ".spice")
    if not path.exists():
        raise SimError(f"{path} is missing: run make extract, or set SCHEMATIC=1 for the schematic")
    return path


def blocks(levels: list[str] | None = None, stdcells: bool = False, own: list[str] | None = None) -> str:
    """The leaf blocks (signoff's netlist, else ip/) and the named levels above them.

    OWN names leaves taken from ip/ beside signoff's netlist, each only where the netlist does not
    define it: the netlist of a drawn block's own configuration holds that block alone.
    """
    out = []
    if os.environ.get("SIGNOFF_NETLIST"):
        netlist = os.environ["SIGNOFF_NETLIST"]
        out.append(f".include {netlist}")
        if own:
            defined = subckt_names(Path(netlist))
            out += [f".include {IP / (leaf + '.sp')}" for leaf in own if leaf.lower() not in defined]
    else:
        out += [f".include {leaf_file(leaf)}" for leaf in LEAVES if (IP / (leaf + ".sp")).exists()]
    if stdcells:
        out.append(f".include {STDCELL_SPICE}")
    out += [f".include {IP / (lvl + '.sp')}" for lvl in (levels or [])]
    return "\n".join(out) + "\n"


SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}/mosvar.osdi
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
"""

RESULT = re.compile(r"^RESULT\s+(\w+)\s*=?\s*(\S+)", re.M)


FATAL = re.compile(r"^\s*(Error|ERROR)|error:|Fatal|doAnalyses|simulation\(s\) aborted|Timestep too small|"
                   r"no such vector|could not find")


def stop_lines(lines: list[str]) -> set[int]:
    """Indices of the lines that a deliberate stop prints: the doAnalyses line (whose text may be a
    stale message of an earlier rejected step) between the stop's own line and "simulation
    interrupted"."""
    out = set()
    for k in range(1, len(lines) - 1):
        if (lines[k].startswith("doAnalyses:") and "condition met: stop" in lines[k - 1]
                and lines[k + 1].endswith("simulation interrupted")):
            out.add(k)
    return out


def figures(log: str, folder: Path, need: list[str] | None = None, code: int = 0, stops: int = 0
            ) -> dict[str, float]:
    """The RESULT figures of one ngspice log. Any failure line fails, except the lines of exactly
    STOPS deliberate stops of the transient."""
    lines = [ln.strip() for ln in log.splitlines() if ln.strip()]
    stopped = stop_lines(lines)
    fatal = [ln for k, ln in enumerate(lines) if k not in stopped and FATAL.search(ln)]
    if code != 0 or fatal or len(stopped) != stops:
        raise SimError(f"{folder}: ngspice failed (exit {code}, {len(stopped)} of {stops} stops): "
                       + "; ".join(fatal[:5]))
    out: dict[str, float] = {}
    for name, value in RESULT.findall(log):
        try:
            out[name] = float(value)
        except ValueError as exc:
            raise SimError(f"{folder}: figure {name} is not a number: {value!r}") from exc
    missing = [n for n in (need or []) if n not in out]
    if missing:
        raise SimError(f"{folder}: measures failed or missing: {', '.join(missing)}")
    return out


def run(deck: str, folder: Path, timeout_s: int = 3600, need: list[str] | None = None,
        stops: int | str = 0, echo: str | None = None, cpu: bool = False):
    """Write DECK in FOLDER (with its own .spiceinit), run ngspice once, on one thread.

    The deck reports figures as lines `RESULT name value` (echo in .control).
    Every name in NEED must be there and be a number, else SimError. A deck that stops its
    transient on purpose (stop when, then resume) names the number of its STOPS, or the figure
    that counts them when the deck decides as it runs. Lines that begin with ECHO are printed as
    ngspice writes them. CPU True returns the figures and ngspice's own CPU seconds.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=OSDI))
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    proc = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    expired = threading.Event()

    def expire() -> None:
        expired.set()
        proc.kill()

    timer = threading.Timer(timeout_s, expire)
    timer.start()

    # read the log as it comes, passing the chosen lines on
    lines = []
    try:
        for line in proc.stdout:
            lines.append(line)
            if echo and line.startswith(echo):
                print(line.rstrip(), flush=True)
        _, status, usage = os.wait4(proc.pid, 0)
    finally:
        timer.cancel()
        proc.stdout.close()
    proc.returncode = os.waitstatus_to_exitcode(status)
    log = "".join(lines)
    (folder / "ngspice.log").write_text(log)
    if expired.is_set():
        raise SimError(f"{folder}: ngspice ran past {timeout_s} s")
    if proc.returncode < 0:
        raise SimError(f"{folder}: ngspice killed by signal {-proc.returncode}")

    # take the count of deliberate stops from the deck's own figure
    if isinstance(stops, str):
        counts = re.findall(rf"(?m)^RESULT {stops}\s+(\d+)\s*$", log)
        if len(counts) != 1:
            raise SimError(f"{folder}: no count of the transient's stops ({stops}) in the log")
        stops = int(counts[0])
    out = figures(log, folder, need, proc.returncode, stops)
    return (out, usage.ru_utime + usage.ru_stime) if cpu else out


def run_many(jobs: dict[str, tuple[str, list[str]]], base: Path, workers: int | None = None,
             timeout_s: int = 3600, stops: int = 0) -> dict[str, dict[str, float]]:
    """Run several decks side by side, one folder and one ngspice thread each.

    JOBS maps a run name to (deck, needed figures), every deck with STOPS deliberate stops.
    Any failure raises SimError.
    """
    workers = workers or max(1, int(os.environ.get("BENCH_JOBS", os.cpu_count() or 1)))
    results: dict[str, dict[str, float]] = {}
    with cf.ThreadPoolExecutor(max_workers=workers) as pool:
        futs = {pool.submit(run, deck, Path(base) / name, timeout_s, need, stops): name
                for name, (deck, need) in jobs.items()}
        errors = []
        for fut in cf.as_completed(futs):
            try:
                results[futs[fut]] = fut.result()
            except SimError as exc:
                errors.append(str(exc))
    if errors:
        raise SimError("\n".join(sorted(errors)))
    return results


def work_dir(bench: str) -> Path:
    """Where a bench writes: signoff's $SIGNOFF_DIR, else build/bench/NAME/CORNER."""
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("CORNER", "tt")
    return ROOT / "build" / "bench" / bench / corner


def emit(name: str, value: float) -> None:
    """A figure for signoff: `name = number`."""
    print(f"{name} = {value:.6g}", flush=True)
