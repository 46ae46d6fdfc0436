"""Ring tuning curves"""
from __future__ import annotations

import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def plot(corner: str) -> Path:
    src = ROOT / "build" / "bench" / "osc-sweep" / corner / "osc.csv"
    if not src.exists():
        src = ROOT / "build" / "bench" / "osc" / corner / "osc.csv"
    rows = list(csv.DictReader(open(src)))
    fig, ax = plt.subplots(figsize=(5.0, 3.6), dpi=110)
    for b in sorted({int(r["band"]) for r in rows}):
        pts = sorted((float(r["vctrl"]), float(r["f_ghz"]), float(r["predicted"]))
                     for r in rows if int(r["band"]) == b)
        v = [p[0] for p in pts]
        ax.plot(v, [p[1] for p in pts], "-", lw=1.0, color=plt.cm.viridis(b / 15))
        ax.plot(v, [p[2] for p in pts], ":", lw=0.8, color=plt.cm.viridis(b / 15))
    ax.axvspan(0.35, 0.85, color="0.92", zorder=0)
    ax.axhline(6.24, color="r", lw=0.6)
    ax.axhline(6.56, color="r", lw=0.6)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("f (GHz)")
    ax.set_title(f"rotary ring, 16 bands, {corner}, schematic ({src.parent.parent.name}; dotted: sizing)", fontsize=8)
    fig.tight_layout()
    out = ROOT / "build" / "ring" / f"tuning_{corner}.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    return out


if __name__ == "__main__":
    for c in sys.argv[1:] or ["tt"]:
        print(plot(c))
