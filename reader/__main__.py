"""Tap reader command"""
import argparse
import sys

from .taps import ReaderError, read_taps


def main() -> int:
    parser = argparse.ArgumentParser(prog="python -m reader")
    parser.add_argument("file")
    parser.add_argument("--from", dest="t_start", type=float, default=0.0, help="start of the window, s")
    parser.add_argument("--to", dest="t_end", type=float, default=None, help="end the run must reach, s")
    parser.add_argument("--cycles", type=int, default=4, help="least number of whole cycles")
    args = parser.parse_args()
    try:
        r = read_taps(args.file, args.t_start, args.t_end, args.cycles)
    except ReaderError as exc:
        print(f"reader: {exc}", file=sys.stderr)
        return 1
    print(f"direction = {r.direction}")
    print(f"period_ps = {r.period_ps:.4f}")
    print(f"cycles = {r.cycles}")
    for pair in r.pairs:
        print(f"{pair}: rise {r.rise_err_ps[pair]:+.3f} ps, fall {r.fall_err_ps[pair]:+.3f} ps")
    for tap, duty in r.duty_pct.items():
        print(f"duty {tap}: {duty:.3f} %")
    print(f"spacing_err_ps = {r.spacing_err_ps:.4f}")
    print(f"duty_min_pct = {r.duty_min_pct:.4f}")
    print(f"duty_max_pct = {r.duty_max_pct:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
