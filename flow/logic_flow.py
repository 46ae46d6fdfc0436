"""Logic flow bench"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
DESIGN = "pll_logic"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")


class FlowError(RuntimeError):
    """A step that failed, or a report that could not be read."""


def say(text: str) -> None:
    print(f"logic_flow: {text}", flush=True)


def read_text(path: Path, what: str) -> str:
    try:
        return path.read_text(errors="replace")
    except OSError as exc:
        raise FlowError(f"{what} {path} is missing or unreadable: {exc}") from exc


def number(text: str, what: str, path: Path) -> float:
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{path}: {what} '{text}' is not a number") from None
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{path}: {what} is {text}, no constrained path")
    return value


# --- report readers ----------------------------------------------------------------------------

def read_slacks(path: Path) -> dict[str, float]:
    """Worst setup and hold slack in ns over both corners, from flow/sta.tcl's report.

    Each line is `CHECK CORNER SLACK`; every check must be there at every corner, once."""
    found: dict[tuple[str, str], float] = {}
    for line in read_text(path, "timing report").splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in ("setup", "hold") or fields[1] not in CORNERS:
            raise FlowError(f"{path}: unparsed line '{line.strip()}'")
        key = (fields[0], fields[1])
        if key in found:
            raise FlowError(f"{path}: {fields[0]} at {fields[1]} given twice")
        found[key] = number(fields[2], f"{fields[0]} slack at {fields[1]}", path)
    missing = [f"{check} at {corner}" for check in ("setup", "hold") for corner in CORNERS
               if (check, corner) not in found]
    if missing:
        raise FlowError(f"{path}: no slack for {', '.join(missing)}")
    out = {}
    for check in ("setup", "hold"):
        corner = min(CORNERS, key=lambda c: found[(check, c)])
        out[f"{check}_slack_ns"] = found[(check, corner)]
        out[f"{check}_corner"] = corner
    return out


def read_route_drc(path: Path) -> int:
    """Violations left by the detailed router: the entries of its DRC report (empty when clean)."""
    text = read_text(path, "detailed-route DRC report")
    entries = re.findall(r"^\s*violation type:", text, re.M)
    lines = [line for line in text.splitlines() if line.strip()]
    if lines and not entries:
        raise FlowError(f"{path}: {len(lines)} lines but no 'violation type:' entry")
    return len(entries)


def read_route_log(path: Path) -> int:
    """The detailed router's last count of violations in its log, which must also say it finished."""
    text = read_text(path, "detailed-route log")
    counts = re.findall(r"Number of violations = (\d+)\.?", text)
    if not counts:
        raise FlowError(f"{path}: no 'Number of violations' line")
    if not re.search(r"Complete detail routing", text):
        raise FlowError(f"{path}: detailed routing did not complete")
    return int(counts[-1])


def read_antennas(path: Path) -> int:
    """Nets that break the antenna rules after detailed routing, from the route log: the last
    check_antennas (ANT-0002) line, which follows the last repair."""
    text = read_text(path, "detailed-route log")
    found = re.findall(r"ANT-0002\]\s+Found\s+(\d+)\s+net violations", text)
    if not found:
        raise FlowError(f"{path}: no antenna check ('Found N net violations')")
    return int(found[-1])


def read_lyrdb(path: Path) -> dict[str, int]:
    """Markers of a KLayout report database, counted by rule. Raises when unreadable."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as exc:
        raise FlowError(f"DRC report {path} is missing or unreadable: {exc}") from exc
    if root.tag != "report-database" or root.find("items") is None:
        raise FlowError(f"{path} is no KLayout report database")
    counts: dict[str, int] = {}
    for item in root.iterfind("items/item"):
        rule = (item.findtext("category") or "").strip().strip("'\"")
        if not rule:
            raise FlowError(f"{path}: a marker has no rule")
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def read_power(path: Path) -> float:
    """Total power in mW from OpenSTA's report_power (its Total row, in watts)."""
    text = read_text(path, "power report")
    rows = [line for line in text.splitlines() if line.split()[:1] == ["Total"]]
    if len(rows) != 1:
        raise FlowError(f"{path}: expected one 'Total' row, found {len(rows)}")
    fields = rows[0].split()
    if len(fields) < 5:
        raise FlowError(f"{path}: unparsed line '{rows[0].strip()}'")
    if not re.search(r"\(Watts\)", text):
        raise FlowError(f"{path}: the report does not state its unit (Watts)")
    watts = number(fields[4], "total power", path)
    if watts <= 0:
        raise FlowError(f"{path}: total power {fields[4]} W is not positive")
    return watts * 1e3


# --- running the tools -------------------------------------------------------------------------

def tool_env() -> dict[str, str]:
    env = dict(os.environ)
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["PDK"] = "ihp-sg13g2"
    return env


def run(cmd: list[str], log: Path, what: str, env: dict[str, str], cwd: Path,
        progress: re.Pattern[str] | None = None) -> None:
    """Run CMD with its output in LOG, echoing the lines that PROGRESS matches; raise on failure."""
    start = time.monotonic()
    say(f"{what}: {' '.join(cmd)} (log {log})")
    with open(log, "w") as out:
        try:
            proc = subprocess.Popen(cmd, cwd=cwd, env=env, stdout=subprocess.PIPE,
                                    stderr=subprocess.STDOUT, text=True, errors="replace")
        except OSError as exc:
            raise FlowError(f"{what}: cannot start {cmd[0]}: {exc}") from exc
        assert proc.stdout is not None
        for line in proc.stdout:
            out.write(line)
            if progress is not None and progress.search(line):
                say(f"{what}: {line.strip()} ({time.monotonic() - start:.0f} s)")
        code = proc.wait()
    if code != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-15:])
        raise FlowError(f"{what} exited with {code} after {time.monotonic() - start:.0f} s; "
                        f"the end of {log}:\n{tail}")
    say(f"{what}: done in {time.monotonic() - start:.0f} s")


def orfs(work: Path, env: dict[str, str], cores: int) -> Path:
    """The stock flow from synthesis to the final GDS in WORK; its results folder."""
    flow_home = Path(env["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile in FLOW_HOME={flow_home}")
    home = work / "orfs"
    shutil.rmtree(home, ignore_errors=True)
    home.mkdir(parents=True)
    cmd = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={HERE / 'config.mk'}",
           f"WORK_HOME={home}", f"NUM_CORES={cores}", "finish"]
    run(cmd, work / "orfs.log", "orfs", env, work,
        progress=re.compile(r"^Running \S+, stage \S+|Number of violations =|^\[ERROR|^Error|^make: \*\*\*"))
    results = home / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name} in {results}")
    return results


def figures_of_flow(work: Path, results: Path, env: dict[str, str]) -> dict[str, float]:
    """Slack, route violations and power of the routed design."""
    platform = Path(env["FLOW_HOME"]) / "platforms" / PLATFORM
    logs = work / "orfs" / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "orfs" / "reports" / PLATFORM / DESIGN / "base"
    tcl_env = dict(env, LOGIC_RESULTS=str(results), LOGIC_SDC=str(HERE / "constraint.sdc"),
                   SLOW_LIB=str(platform / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"),
                   FAST_LIB=str(platform / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib"),
                   TYP_LIB=str(platform / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"))
    sta_report, power_report = work / "sta.rpt", work / "power.rpt"
    for old in (sta_report, power_report):
        old.unlink(missing_ok=True)
    run(["openroad", "-no_init", "-no_splash", "-exit", str(HERE / "sta.tcl")], work / "sta.log",
        "sta", dict(tcl_env, LOGIC_REPORT=str(sta_report)), work)
    run(["openroad", "-no_init", "-no_splash", "-exit", str(HERE / "power.tcl")], work / "power.log",
        "power", dict(tcl_env, LOGIC_REPORT=str(power_report)), work)

    slacks = read_slacks(sta_report)
    say(f"setup slack {slacks['setup_slack_ns']:.3f} ns ({slacks['setup_corner']}), "
        f"hold slack {slacks['hold_slack_ns']:.3f} ns ({slacks['hold_corner']}); paths in {sta_report}.paths")
    route_drc = read_route_drc(reports / "5_route_drc.rpt")
    route_log = read_route_log(logs / "5_2_route.log")
    if route_drc != route_log:
        raise FlowError(f"the router's report lists {route_drc} violations and its log says {route_log}")
    antennas = read_antennas(logs / "5_2_route.log")
    say(f"detailed route: {route_drc} violations, antenna: {antennas} nets")
    return {"setup_slack_ns": slacks["setup_slack_ns"], "hold_slack_ns": slacks["hold_slack_ns"],
            "route_violations": route_drc + antennas, "power_mw": read_power(power_report)}


def fill_and_check(work: Path, results: Path, env: dict[str, str]) -> int:
    """The kit's KLayout fillers for Activ, GatPoly and Metal1-Metal5 (flow/fill.py) on the flow's
    GDS, which already holds the flow's own metal fill (flow/fill_die.tcl), then the kit's DRC
    deck: its main rules, density rules and extra rules (run_drc.py's default set)."""
    tech = Path(env["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    filled = work / f"{DESIGN}_filled.gds"
    filled.unlink(missing_ok=True)
    run(["klayout", "-n", "sg13g2", "-zz", "-r", str(HERE / "fill.py"), "-rd", f"output_file={filled}",
         str(results / "6_final.gds")], work / "fill.log", "fill", env, work)
    if not filled.is_file():
        raise FlowError(f"the fill wrote no {filled}")

    drc_dir = work / "drc"
    shutil.rmtree(drc_dir, ignore_errors=True)
    drc_dir.mkdir()
    # the machine's $PYTHON_EXE carries the klayout module that run_drc.py imports
    python = env.get("PYTHON_EXE") or shutil.which("python3", path=env.get("PATH"))
    if not python or not Path(python).exists():
        raise FlowError("no Python for the kit's run_drc.py ($PYTHON_EXE, else python3 on PATH)")
    # two decks at a time, one thread each (--density_thr sets every deck's threads); run_drc.py
    # exits 1 when it finds violations, so its report, not its exit code, decides
    cmd = [python, str(tech / "drc" / "run_drc.py"), f"--path={filled}", f"--topcell={DESIGN}",
           f"--run_dir={drc_dir}", "--run_mode=deep", "--mp=2", "--density_thr=1"]
    say(f"drc: {' '.join(cmd)}")
    start = time.monotonic()
    with open(work / "drc.log", "w") as out:
        code = subprocess.run(cmd, cwd=work, env=env, stdout=out, stderr=subprocess.STDOUT).returncode
    say(f"drc: exited with {code} in {time.monotonic() - start:.0f} s")
    check_drc_run(drc_dir, work / "drc.log")
    reports = list(drc_dir.glob("*_full.lyrdb"))
    if len(reports) != 1:
        raise FlowError(f"the kit's DRC left no merged report in {drc_dir}; see {work / 'drc.log'}")
    counts = read_lyrdb(reports[0])
    for rule, count in sorted(counts.items()):
        say(f"drc: {rule}: {count}")
    return sum(counts.values())


def check_drc_run(drc_dir: Path, log: Path) -> None:
    """Every part of the kit's DRC ran to its end: the density and extra decks and each table of
    the main deck, each log closing with its 'completed' line, and no part raised."""
    text = read_text(log, "DRC log")
    if re.search(r"exception|Traceback", text):
        raise FlowError(f"a part of the kit's DRC failed; see {log}")
    parts = {}
    for part in drc_dir.glob(f"{DESIGN}_filled_{DESIGN}_*.log"):
        name = part.stem.removeprefix(f"{DESIGN}_filled_{DESIGN}_")
        parts[name] = bool(re.search(r"completed in [\d.]+ seconds", read_text(part, "DRC log")))
    missing = {"density", "sg13g2_maximal"} - set(parts)
    if missing or len(parts) < 3:
        raise FlowError(f"the kit's DRC ran no {', '.join(sorted(missing)) or 'main table'}; see {drc_dir}")
    unfinished = sorted(name for name, done in parts.items() if not done)
    if unfinished:
        raise FlowError(f"the kit's DRC did not finish {', '.join(unfinished)}; see {drc_dir}")


def main() -> int:
    by_signoff = bool(os.environ.get("SIGNOFF_DIR"))
    work = Path(os.environ["SIGNOFF_DIR"]) if by_signoff else ROOT / "build" / "flow"
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    cores = int(os.environ.get("NUM_CORES", "2"))
    env = tool_env()
    start, cpu0 = time.monotonic(), os.times()
    try:
        results = orfs(work, env, cores)
        out = figures_of_flow(work, results, env)
        out["drc_violations"] = fill_and_check(work, results, env)
    except FlowError as exc:
        print(f"logic_flow: {exc}", file=sys.stderr, flush=True)
        return 1
    cpu = os.times()
    say(f"finished in {time.monotonic() - start:.0f} s wall, "
        f"{cpu.children_user + cpu.children_system - cpu0.children_user - cpu0.children_system:.0f} s CPU "
        f"of the tools, in {work}")
    for name in ("setup_slack_ns", "hold_slack_ns", "route_violations", "drc_violations", "power_mw"):
        value = out[name]
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
