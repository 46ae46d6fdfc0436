"""Committed plots"""
from __future__ import annotations

import argparse
import csv
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
SIGNOFF_SPEC = ROOT / "build" / "signoff" / "nyarotaryclock" / "spec"
OUT = Path(__file__).resolve().parent


def first_existing(*paths: Path) -> Path:
    for p in paths:
        if p.exists():
            return p
    raise SystemExit(f"no run found in: {', '.join(str(p) for p in paths)}")


def tuning(osc_dir: Path, run: str) -> None:
    rows = list(csv.DictReader(line for line in open(osc_dir / "osc.csv") if not line.startswith("#")))
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    bands = sorted({int(r["band"]) for r in rows})
    colours = plt.get_cmap("viridis")(np.linspace(0, 0.95, len(bands)))
    for b, colour in zip(bands, colours):
        pts = sorted((float(r["vctrl"]), float(r["f_ghz"])) for r in rows if int(r["band"]) == b)
        ax.plot([p[0] for p in pts], [p[1] for p in pts], marker=".", lw=1, color=colour,
                label=str(b) if b % 3 == 0 else None)
    ax.axhspan(6.24, 6.56, color="0.9", zorder=0, label="6.24-6.56 GHz")
    ax.axvspan(0.35, 0.85, color="tab:green", alpha=0.06, zorder=0, label="usable vctrl")
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("f (GHz)")
    ax.set_title("Tuning curves, every band code", fontsize=10)
    ax.legend(fontsize=7, ncol=3, title="band", title_fontsize=7)
    fig.text(0.01, 0.01, f"run: {run} (its folder {'/'.join(osc_dir.parts[-5:])})",
             fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(OUT / "tuning.png")


def lock(loop_dir: Path, run: str) -> None:
    arr = np.loadtxt(loop_dir / "run" / "loop.dat", skiprows=1, usecols=(0, 3))
    pe = np.loadtxt(loop_dir / "run" / "phase_error.csv", delimiter=",")
    keep = slice(None, None, max(1, len(arr) // 20000))
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.6), dpi=100, sharex=True)
    a1.plot(arr[keep, 0] * 1e9, arr[keep, 1], lw=0.5)
    a1.set_ylabel("vctrl (V)")
    # drop the reference edges that came before the divider ran (no divided edge near them)
    pe = pe[np.abs(pe[:, 1]) < 1000]
    a2.plot(pe[:, 0] * 1e9, pe[:, 1], marker=".", ms=2, lw=0.6)
    a2.axhline(0, color="0.6", lw=0.5)
    a2.set_ylabel("div - ref (ps)")
    a1.set_title("Closed transistor loop: held start, released with the reference 50 ps ahead",
                 fontsize=10)
    a2.set_xlabel("time (ns)")
    fig.text(0.01, 0.01, f"run: {run} (its folder {'/'.join(loop_dir.parts[-5:])})",
             fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(OUT / "lock.png")


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--osc", type=Path)
    ap.add_argument("--loop", type=Path)
    ap.add_argument("--run", default="signoff run, tt", help="the run, for both captions")
    ap.add_argument("--osc-run", help="the osc run, for the tuning plot's caption")
    ap.add_argument("--loop-run", help="the loop run, for the lock plot's caption")
    ap.add_argument("--only", choices=["tuning", "lock"], help="make one plot")
    args = ap.parse_args()
    if args.only != "lock":
        osc_dir = args.osc or first_existing(SIGNOFF_SPEC / "osc" / "tt", ROOT / "build" / "bench" / "osc" / "tt")
        tuning(osc_dir.resolve(), args.osc_run or args.run)
    if args.only != "tuning":
        loop_dir = args.loop or first_existing(SIGNOFF_SPEC / "loop" / "tt", ROOT / "build" / "bench" / "loop" / "tt")
        lock(loop_dir.resolve(), args.loop_run or args.run)


if __name__ == "__main__":
    main()
