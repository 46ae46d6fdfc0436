"""Pump hold bench"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
import osc  # noqa: E402
import pump  # noqa: E402

T_RUN_NS = 20.0
HOLD = """* pump held, filter on vctrl
vhold hold 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
xcp up upb dn dnb hold vctrl vmid vrep vbn vddr 0 cp
xlpf vctrl 0 lpf
"""


def deck(corner: spice.Corner) -> str:
    """The osc bench's deck of the loop's preset band, vctrl taken from the held pump instead of a source."""
    text = pump.ring_deck_from(osc.deck(corner, pump.BAND, [0.6], T_RUN_NS - osc.T_EN_NS, 1))
    for old, new in [("vctl vctrl 0 0.6\n", HOLD),
                     ("alter vctl dc = 0.6\n", ""),
                     ("save v(t0p) v(t0n) v(t4p) v(t4n)", "save v(t0p) v(t0n) v(t4p) v(t4n) v(vctrl) v(vmid)"),
                     ("destroy all\n", "meas tran vc_min min v(vctrl) from=0.45n\n"
                                       "meas tran vc_max max v(vctrl) from=0.45n\n"
                                       "meas tran vm_min min v(vmid) from=0.45n\n"
                                       "meas tran vm_max max v(vmid) from=0.45n\n"
                                       "meas tran vc_0 find v(vctrl) at=0.4n\n"
                                       f"meas tran vc_end avg v(vctrl) from={T_RUN_NS - 1}n to={T_RUN_NS}n\n"
                                       "echo \"RESULT vc_min $&vc_min\"\necho \"RESULT vc_max $&vc_max\"\n"
                                       "echo \"RESULT vm_min $&vm_min\"\necho \"RESULT vm_max $&vm_max\"\n"
                                       "echo \"RESULT vc_0 $&vc_0\"\necho \"RESULT vc_end $&vc_end\"\n"
                                       "destroy all\n")]:
        if old not in text:
            raise spice.SimError(f"the osc bench's deck has no {old.strip()!r} for the hold bench to change")
        text = text.replace(old, new, 1)
    return text


def main(corners: list[str]) -> int:
    for name in corners:
        corner = spice.limits_corner(name)
        print(f"hold: corner {name}, band {pump.BAND}, ring started with the pump held", flush=True)
        r = spice.run(deck(corner), spice.ROOT / "build" / "pump" / "cp_hold" / name,
                      need=["vc_min", "vc_max", "vm_min", "vm_max", "vc_0", "vc_end", "f_0"])
        print(f"hold {name}: vctrl {r['vc_0']:.4f} V before the start, {r['vc_min']:.4f} to {r['vc_max']:.4f} V "
              f"through it, {r['vc_end']:.4f} V at {T_RUN_NS:.0f} ns; vmid {r['vm_min']:.4f} to "
              f"{r['vm_max']:.4f} V; ring {r['f_0']:.4f} GHz", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:] or ["tt"]))
    except spice.SimError as exc:
        print(f"hold bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
