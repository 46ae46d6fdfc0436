"""Oscillator sweep record"""
from __future__ import annotations

import csv
import os
import re
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import osc  # noqa: E402

CORNERS = ["tt", "ss", "ff"]
RECORD = ROOT / "doc" / "osc_sweep.md"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
ROWS = {"f_low_ghz": ("<=", 6.24), "f_high_ghz": (">=", 6.56), "overlap_min_pct": (">=", 30.0),
        "sizing_err_pct": ("<=", 10.0), "direction": (">=", 1.0)}


def run_corner(corner: str) -> tuple[int, dict[str, float], str, float]:
    """One corner of the sweep: exit status, figures, the bench's log and its CPU seconds."""
    print(f"osc-sweep: running {corner}", flush=True)
    env = dict(os.environ, CORNER=corner)
    start = os.times()
    proc = subprocess.run([sys.executable, str(HERE / "osc.py"), "--sweep"], env=env, cwd=ROOT,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    end = os.times()
    cpu = (end.children_user + end.children_system) - (start.children_user + start.children_system)
    figures = {name: float(value) for name, value in FIGURE.findall(proc.stdout)}
    print(proc.stdout, end="", flush=True)
    return proc.returncode, figures, proc.stdout, cpu


def band_table(corner: str) -> list[str]:
    """Every band's frequency at each control voltage, with a mark where the wave ran backward."""
    path = ROOT / "build" / "bench" / "osc-sweep" / corner / "osc.csv"
    if not path.exists():
        return [f"No table: {path.relative_to(ROOT)} was not written."]
    rows = list(csv.DictReader(open(path)))
    volts = sorted({float(r["vctrl"]) for r in rows})
    out = ["| band | " + " | ".join(f"{v:.2f} V" for v in volts) + " |",
           "|---|" + "---|" * len(volts)]
    for band in sorted({int(r["band"]) for r in rows}):
        cells = []
        for v in volts:
            r = next(r for r in rows if int(r["band"]) == band and float(r["vctrl"]) == v)
            mark = "" if osc.forward(float(r["lag_deg"])) else " (backward)"
            cells.append(f"{float(r['f_ghz']):.3f}{mark}")
        out.append(f"| {band} | " + " | ".join(cells) + " |")
    return out


def verdict(name: str, value: float) -> str:
    sense, limit = ROWS[name]
    ok = value <= limit if sense == "<=" else value >= limit
    return "met" if ok else "missed"


def main() -> int:
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            stdout=subprocess.PIPE, text=True).stdout.strip() or "unknown"
    lines = ["# Oscillator sweep", "",
             "The ring covers its range in 16 bands. This record gives every band's frequency at "
             "seven control voltages at each corner, each point a fresh start through ring_en. You "
             "regenerate it with `make osc-sweep` (benches/osc_sweep.py), which runs "
             "`benches/osc.py --sweep` at every corner and rewrites this page. The figures are from "
             "the transistor schematic (no extracted layout).", "",
             f"Run of tree {commit}, {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}.", "",
             "## Figures", "",
             "| corner | exit | f_low_ghz | f_high_ghz | overlap_min_pct | sizing_err_pct | "
             "kvco_min_mhz_per_v | kvco_max_mhz_per_v | direction | CPU s |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    failed = []
    tables = []
    done = []
    for corner in sys.argv[1:] or CORNERS:
        status, fig, log, cpu = run_corner(corner)
        if status != 0 or not fig:
            failed.append(corner)
            tail = "\n".join(log.strip().splitlines()[-5:])
            tables += [f"## {corner}", "", f"The run failed (exit {status}). The end of its log:", "",
                       "```", tail, "```", ""]
        cells = [f"{fig[k]:.4g} ({verdict(k, fig[k])})" if k in ROWS and k in fig else
                 (f"{fig[k]:.4g}" if k in fig else "none")
                 for k in ("f_low_ghz", "f_high_ghz", "overlap_min_pct", "sizing_err_pct",
                           "kvco_min_mhz_per_v", "kvco_max_mhz_per_v", "direction")]
        lines.append(f"| {corner} | {status} | " + " | ".join(cells) + f" | {cpu:.0f} |")
        if status == 0 and fig:
            tables += [f"## {corner}, frequency in GHz", ""] + band_table(corner) + [""]
        done.append(corner)

        # Record after every corner, so that an interrupted sweep still says what ran.
        waiting = [c for c in CORNERS if c not in done]
        note = [f"Not run yet: {', '.join(waiting)}.", ""] if waiting else []
        footer = ["", "The limits are the specification's rows range_low, range_high, band_overlap "
                  "and sizing_prediction. Direction is 1 only when every point ran forward.", ""]
        RECORD.write_text("\n".join(lines + footer + note + tables))
    print(f"osc-sweep: wrote {RECORD.relative_to(ROOT)}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
