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


def earlier_corners(text: str) -> dict[str, tuple[str, list[str]]]:
    """Each corner's figure row and band table in a record written before, with its run named in
    the row; a record of the older form names one run for the whole page."""
    whole = re.search(r"^Run of tree (\S+), (.+?)\.$", text, re.M)
    kept: dict[str, tuple[str, list[str]]] = {}
    for corner in CORNERS:
        row = re.search(rf"^\| {corner} \|.*\|$", text, re.M)
        if not row:
            continue
        cells = row.group(0).strip("|").split("|")
        if len(cells) == len(HEADER) - 1:
            if not whole:
                raise SystemExit(f"{RECORD}: the row of {corner} names no run")
            cells.append(f" {whole.group(1)}, {whole.group(2)} ")
        if len(cells) != len(HEADER):
            raise SystemExit(f"{RECORD}: the row of {corner} has {len(cells)} cells, not {len(HEADER)}")
        section = re.search(rf"^## {corner}(, frequency in GHz)?\n.*?(?=^## |\Z)", text, re.M | re.S)
        kept[corner] = ("|" + "|".join(cells) + "|", section.group(0).rstrip("\n").split("\n") + [""]
                        if section else [])
    return kept


HEADER = ["corner", "exit", "f_low_ghz", "f_high_ghz", "overlap_min_pct", "sizing_err_pct",
          "kvco_min_mhz_per_v", "kvco_max_mhz_per_v", "direction", "CPU s", "run"]


def write_record(rows: dict[str, str], tables: dict[str, list[str]],
                 kept: dict[str, tuple[str, list[str]]]) -> None:
    """The page, with the corners run now and those kept from the record before."""
    intro = ["# Oscillator sweep", "",
             "The ring covers its range in 16 bands. This record gives every band's frequency at "
             "seven control voltages at each corner, each point a fresh start through ring_en. You "
             "regenerate it with `make osc-sweep` (benches/osc_sweep.py), which runs "
             "`benches/osc.py --sweep` at every corner and rewrites this page; "
             "`benches/osc_sweep.py ss ff` runs only the corners named and keeps the others' "
             "figures with their runs. The figures are from the transistor schematic (no extracted "
             "layout).", "",
             "## Figures", "",
             "| " + " | ".join(HEADER) + " |",
             "|" + "---|" * len(HEADER)]
    order = [c for c in CORNERS if c in rows or c in kept]
    lines = intro + [rows[c] if c in rows else kept[c][0] for c in order]
    waiting = [c for c in CORNERS if c not in order]
    note = [f"Not run yet: {', '.join(waiting)}.", ""] if waiting else []
    footer = ["", "The limits are the specification's rows range_low, range_high, band_overlap "
              "and sizing_prediction. Direction is 1 only when every point ran forward.", ""]
    sections = [line for c in order for line in (tables.get(c, []) if c in rows else kept[c][1])]
    RECORD.write_text("\n".join(lines + footer + note + sections))


def main() -> int:
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            stdout=subprocess.PIPE, text=True).stdout.strip() or "unknown"
    run = f"{commit}, {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}"
    wanted = sys.argv[1:] or CORNERS
    kept = earlier_corners(RECORD.read_text()) if RECORD.exists() else {}
    failed = []
    rows: dict[str, str] = {}
    tables: dict[str, list[str]] = {}
    for corner in wanted:
        status, fig, log, cpu = run_corner(corner)
        if status != 0 or not fig:
            failed.append(corner)
            tail = "\n".join(log.strip().splitlines()[-5:])
            tables[corner] = [f"## {corner}", "", f"The run failed (exit {status}). The end of its log:", "",
                              "```", tail, "```", ""]
        cells = [f"{fig[k]:.4g} ({verdict(k, fig[k])})" if k in ROWS and k in fig else
                 (f"{fig[k]:.4g}" if k in fig else "none")
                 for k in ("f_low_ghz", "f_high_ghz", "overlap_min_pct", "sizing_err_pct",
                           "kvco_min_mhz_per_v", "kvco_max_mhz_per_v", "direction")]
        rows[corner] = f"| {corner} | {status} | " + " | ".join(cells) + f" | {cpu:.0f} | {run} |"
        if status == 0 and fig:
            tables[corner] = [f"## {corner}, frequency in GHz", ""] + band_table(corner) + [""]

        write_record(rows, tables, kept)
    print(f"osc-sweep: wrote {RECORD.relative_to(ROOT)}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
