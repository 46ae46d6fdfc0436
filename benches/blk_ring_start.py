"""Designer bench of ring_start in its place: the whole ring (ip/rtwo_ring.sp) from a cold line.

python3 benches/blk_ring_start.py        (CORNER=tt|ss|ff; writes build/ring/blk_ring_start/)

Prints the kick pulse (time above 0.45 V and its peak), each enable's fall (50 %) after enb0,
and the first-lap lag of cell 4 behind cell 0. No .ic: the ring starts through ring_en.
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import spice  # noqa: E402

T_EN_NS = 0.1
T_STOP_NS = 1.2


def deck(corner: spice.Corner) -> str:
    meas = ["meas tran tk1 when v(xring.kick)=0.45 rise=1",
            "meas tran tk2 when v(xring.kick)=0.45 fall=1",
            f"meas tran kpk max v(xring.kick) from={T_EN_NS}n to={T_STOP_NS}n",
            "let kw = (tk2 - tk1) * 1e12", 'echo "RESULT kick_ps $&kw"', 'echo "RESULT kick_peak $&kpk"']
    for k in range(8):
        meas += [f"meas tran te{k} when v(xring.enb{k})={corner.vdd / 2} fall=1"]
    for k in range(8):
        meas += [f"let s{k} = (te{k} - te0) * 1e12", f'echo "RESULT enb{k}_ps $&s{k}"']
    return f"""* ring_start in the ring, corner {corner.name}
{spice.header(corner)}{spice.blocks(['rtwo_ring'])}
.options method=trap
vdd vdd 0 {{vdd}}
vbd0 bd0 0 0
vbd1 bd1 0 0
vbd2 bd2 0 0
vbd3 bd3 0 {{vdd}}
vctl vctrl 0 0.6
ven ring_en 0 pwl(0 0 {T_EN_NS}n 0 {T_EN_NS + 0.02}n {{vdd}})
ibn 0 vbn 100u
xbn vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u
irep 0 vrep 2u
xrep vrep vrep 0 0 sg13_lv_nmos w=1u l=0.5u
bvar vvar 0 v=v(vrep)+0.6
xring t0p t0n t4p t4n vctrl vvar bd0 bd1 bd2 bd3 ring_en 0 vbn vdd 0 rtwo_ring
.control
save v(xring.kick) {' '.join(f'v(xring.enb{k})' for k in range(8))} v(t0p) v(t0n) v(t4p) v(t4n)
tran 1p {T_STOP_NS}n 0 1p
{chr(10).join(meas)}
wrdata start.dat v(xring.kick) v(xring.enb0) v(xring.enb7) v(t0p) v(t0n) v(t4p) v(t4n)
.endc
.end
"""


def main() -> int:
    corner = spice.corner_from_env()
    folder = HERE.parent / "build" / "ring" / "blk_ring_start" / corner.name
    need = ["kick_ps", "kick_peak"] + [f"enb{k}_ps" for k in range(8)]
    try:
        r = spice.run(deck(corner), folder, need=need)
    except spice.SimError as exc:
        print(f"blk_ring_start: {exc}", file=sys.stderr)
        return 1
    steps = [r[f"enb{k}_ps"] for k in range(8)]
    print(f"{corner.name}: kick {r['kick_ps']:.0f} ps above 0.45 V, peak {r['kick_peak']:.2f} V; "
          f"enables after enb0 (ps): {', '.join(f'{s:.0f}' for s in steps)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
