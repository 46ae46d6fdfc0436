"""Ring launch timing"""
from __future__ import annotations

import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import spice  # noqa: E402

T_EN_NS = 0.1
T_STOP_NS = 1.2
RPPD_OHM_PER_UM = 507.7      # rppd w=0.5u, by an operating-point run at tt
RPPD_END_OHM = 140.0


def scaled_start(scale_r: float = 1.0, scale_c: float = 1.0) -> str:
    """ring_start with its branch resistors and branch capacitors scaled, for margin runs."""
    text = (spice.IP / "ring_start.sp").read_text()

    def resistor(m: re.Match) -> str:
        ohm = RPPD_END_OHM + RPPD_OHM_PER_UM * float(m.group(2))
        length = (ohm * scale_r - RPPD_END_OHM) / RPPD_OHM_PER_UM
        return f"{m.group(1)}l={length:.4f}u"

    def capacitor(m: re.Match) -> str:
        side = float(m.group(2)) * scale_c ** 0.5
        return f"{m.group(1)}w={side:.4f}u l={side:.4f}u"

    text = re.sub(r"^(xr\d c0 d\d vss rppd w=0\.5u )l=([\d.]+)u", resistor, text, flags=re.M)
    text = re.sub(r"^(xcd\d d\d vss cap_cmim )w=([\d.]+)u l=[\d.]+u", capacitor, text, flags=re.M)
    return text


def blocks_with(start_text: str, folder: Path, levels: list[str]) -> str:
    """The leaf blocks from ip/ with a modified ring_start in its place."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ring_start_copy.sp").write_text(start_text)
    lines = [f".include {spice.IP / (leaf + '.sp')}" for leaf in spice.LEAVES
             if leaf != "ring_start" and (spice.IP / (leaf + ".sp")).exists()]
    lines.append(f".include {folder / 'ring_start_copy.sp'}")
    lines += [f".include {spice.IP / (lvl + '.sp')}" for lvl in levels]
    return "\n".join(lines) + "\n"


def deck(corner: spice.Corner, blocks: str, alt: int = 0) -> str:
    half = corner.vdd / 2

    # each kick's rise, the heads' fall and the kick pulse on cells 0 and 7
    meas = [f"meas tran tk{k} when v(xring.kick{k})={half} rise=1" for k in range(8)]
    for k in range(8):
        meas += [f"let s{k} = (tk{k} - tk0) * 1e12", f'echo "RESULT kick{k}_ps $&s{k}"']
    meas += [f"meas tran ten when v(xring.enb)={half} fall=1",
             "let lead = (tk0 - ten) * 1e12", 'echo "RESULT lead_ps $&lead"',
             f"let lat = (ten - {T_EN_NS}n) * 1e12", 'echo "RESULT latency_ps $&lat"']
    for k in (0, 7):
        meas += [f"meas tran gpk{k} max v(xring.xc{k}.gk) from={T_EN_NS}n to={T_STOP_NS}n",
                 f"meas tran gw{k}a when v(xring.xc{k}.gk)=0.45 rise=1",
                 f"meas tran gw{k}b when v(xring.xc{k}.gk)=0.45 fall=1",
                 f"let gw{k} = (gw{k}b - gw{k}a) * 1e12",
                 f'echo "RESULT gate{k}_peak $&gpk{k}"', f'echo "RESULT gate{k}_ps $&gw{k}"']
    return f"""* ring launch timing, corner {corner.name}, alt {alt}
{spice.header(corner)}{blocks}
.options method=trap
vdd vdd 0 {{vdd}}
vbd0 bd0 0 0
vbd1 bd1 0 0
vbd2 bd2 0 0
vbd3 bd3 0 {{vdd}}
valt alt 0 {alt * corner.vdd}
vctl vctrl 0 0.6
rren ring_en_src ring_en 200
ven ring_en_src 0 pwl(0 0 {T_EN_NS}n 0 {T_EN_NS + 0.03}n {{vdd}})
xbias vbn vmid vvar vref_lo vref_hi vdd 0 bias
xring t0p t0n t4p t4n vctrl vvar bd0 bd1 bd2 bd3 ring_en alt vbn vdd 0 rtwo_ring
.control
save {' '.join(f'v(xring.kick{k})' for k in range(8))} v(xring.enb) v(xring.xc0.gk) v(xring.xc7.gk) v(t0p) v(t0n) v(t4p) v(t4n)
tran 1p {T_STOP_NS}n 0 1p
{chr(10).join(meas)}
.endc
.end
"""


def main() -> int:
    corner = spice.corner_from_env()
    base = HERE.parent / "build" / "ring" / "blk_ring_start" / corner.name
    need = [f"kick{k}_ps" for k in range(8)] + ["lead_ps", "latency_ps", "gate0_peak", "gate0_ps",
                                                "gate7_peak", "gate7_ps"]
    cases = [("nominal", 1.0, 1.0, 0), ("alt", 1.0, 1.0, 1), ("r0.7", 0.7, 1.0, 0),
             ("r1.3", 1.3, 1.0, 0)]
    if len(sys.argv) > 1:
        cases = [c for c in cases if c[0] in sys.argv[1:]]

    # run each case
    for name, sr, sc, alt in cases:
        folder = base / name
        print(f"running {name} at {corner.name}", flush=True)
        try:
            r = spice.run(deck(corner, blocks_with(scaled_start(sr, sc), folder, ["rtwo_ring"]), alt),
                          folder, need=need)
        except spice.SimError as exc:
            print(f"blk_ring_start: {exc}", file=sys.stderr)
            return 1
        times = [r[f"kick{k}_ps"] for k in range(8)]
        steps = [b - a for a, b in zip(times, times[1:])]
        print(f"{corner.name} {name}: heads on {r['latency_ps']:.0f} ps after ring_en, first kick "
              f"{r['lead_ps']:.0f} ps later; kick gate {r['gate0_peak']:.2f}/{r['gate7_peak']:.2f} V, "
              f"{r['gate0_ps']:.0f}/{r['gate7_ps']:.0f} ps above 0.45 V (cells 0/7); steps (ps) "
              f"{', '.join(f'{s:.1f}' for s in steps)}, mean {sum(steps) / 7:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
