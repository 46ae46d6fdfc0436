"""Phase noise by source"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.noise import SOURCES, jitter, offsets, output_phase_noise  # noqa: E402
from model.params import LoopParams  # noqa: E402

LABELS = {"ref": "reference", "pump": "pump", "r1": "filter r1", "vctrl": "varactor feed and bias",
          "ring": "ring", "divider": "divider and PFD"}


def main() -> None:
    parser = argparse.ArgumentParser(description="Output phase noise by source from a saved LoopParams.")
    parser.add_argument("params", type=Path, help="LoopParams JSON written by the model bench")
    parser.add_argument("--run", required=True, help="the run that wrote it, for the caption")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent / "phase_noise.png")
    args = parser.parse_args()

    # read the parameters and find the worst point
    print(f"phase_noise: reading {args.params}", flush=True)
    params = LoopParams.from_json(args.params)
    figures = jitter(params)
    band, vctrl, fref = figures["jitter_at"]
    print(f"phase_noise: worst at band {band}, vctrl {vctrl:.3f} V, fref {fref / 1e6:.1f} MHz, "
          f"{figures['jitter_ps']:.3f} ps", flush=True)

    # plot every source and the sum
    f_hz = offsets(400)
    spectra = output_phase_noise(params, band, vctrl, fref, f_hz)
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for name in SOURCES:
        ax.semilogx(f_hz, 10 * np.log10(spectra[name] / 2), lw=1,
                    label=f"{LABELS[name]} ({figures[f'jitter_{name}_ps']:.2f} ps)")
    ax.semilogx(f_hz, 10 * np.log10(sum(spectra.values()) / 2), "k", lw=1.8,
                label=f"total ({figures['jitter_ps']:.2f} ps rms)")
    ax.set_xlim(f_hz[0], f_hz[-1])
    ax.set_ylim(-170, -70)
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f) at the output (dBc/Hz)")
    ax.set_title(f"Phase noise by source, {params.corner}, band {band}, vctrl {vctrl:.2f} V, "
                 f"fref {fref / 1e6:.1f} MHz", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="upper right")
    fig.text(0.01, 0.01, f"model estimate from {args.run}", fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(args.out)
    print(f"phase_noise: wrote {args.out}", flush=True)


if __name__ == "__main__":
    main()
