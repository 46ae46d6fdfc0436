"""Write the README's table of results from the last `signoff run`.

    python doc/results_table.py [--run "signoff run of 2026-12-20, commit abc1234"]

Reads the locked limits file (every row), signoff's figures of the run
(build/signoff/nyarotaryclock/spec/values.csv: row, where, value) and the
pending list, and replaces the part of README.md between the results markers.
A row with no figure is shown as not measured, with its pending reason where it has one.
"""
from __future__ import annotations

import argparse
import csv
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "nyarotaryclock.limits.toml"
LAYOUT_LIMITS = ROOT / "signoff" / "cml_div2.limits.toml"
# What each bench's figures come from: the tag (model, schematic or extracted) and the words
# for it. The benches that hold the divider simulate the drawn one.
ORIGIN = {"model": ("model", "model (divider extracted)"), "bist": ("model", "model (logic in Icarus)"),
          "logic_flow": ("extracted", "routed logic"), "div2": ("extracted", "extracted"),
          "loop": ("schematic", "schematic (divider extracted)"), "lock": ("schematic", "schematic (divider extracted)")}
SCHEMATIC = ("schematic", "schematic")
PENDING = ROOT / "signoff" / "pending"
VALUES = ROOT / "build" / "signoff" / "nyarotaryclock" / "spec" / "values.csv"
LAYOUT_VALUES = ROOT / "build" / "signoff" / "cml_div2" / "spec" / "values.csv"
README = ROOT / "README.md"


def pending_reasons(pending: Path = PENDING) -> dict[str, str]:
    out = {}
    for line in pending.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            out[key] = reason.strip()
    return out


def worst(row: dict, values: list[tuple[str, float]]) -> tuple[str, float] | None:
    """The figure that is furthest toward failing the row's bound."""
    if not values:
        return None
    if "max" in row:
        return max(values, key=lambda wv: wv[1])
    return min(values, key=lambda wv: wv[1])


def limit_text(row: dict) -> str:
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']}")
    if "max" in row:
        parts.append(f"<= {row['max']}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


class RunError(Exception):
    """A run's figures are missing or garbled."""


def origin(bench: str) -> tuple[str, str]:
    """(tag, words) of a bench's figures."""
    return ORIGIN.get(bench, SCHEMATIC)


def read_values(values: Path) -> dict[str, list[tuple[str, float]]]:
    """Each row's figures of one run, (where, value), from signoff's values.csv."""
    if not values.is_file():
        raise RunError(f"{values}: no such file")
    by_row: dict[str, list[tuple[str, float]]] = {}
    with open(values, newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RunError(f"{values}: no header with row, where and value")
        for line, rec in enumerate(reader, start=2):
            try:
                value = float(rec["value"])
            except (TypeError, ValueError):
                raise RunError(f"{values}, line {line}: no number in {rec['value']!r}") from None
            if not rec["row"] or not rec["where"] or value != value:
                raise RunError(f"{values}, line {line}: a row, where or value is missing")
            by_row.setdefault(rec["row"], []).append((rec["where"], value))
    return by_row


def figures(values: Path) -> dict[str, list[tuple[str, float]]]:
    """As read_values, and no figure at all when the run left no values.csv."""
    return read_values(values) if values.exists() else {}


def table(run: str, values: Path = VALUES, layout_values: Path = LAYOUT_VALUES) -> str:
    reasons = pending_reasons()
    lines = ["| row | limit | figure (worst) | where | state | from | run |",
             "|---|---|---|---|---|---|---|"]
    for config, limits_file, run_values in (("nyarotaryclock", LIMITS, values),
                                            ("cml_div2", LAYOUT_LIMITS, layout_values)):
        lines += rows(config, tomllib.loads(limits_file.read_text()), figures(run_values), reasons, run)
    return "\n".join(lines)


def state(row: dict, values: list[tuple[str, float]], pending: dict[str, str], key: str, unmeasured: str) -> str:
    """met, not met, or pending with its reason."""
    if not values:
        if row.get("stretch"):
            return f"not measured (stretch row): {unmeasured}"
        return "pending: " + pending[key] if key in pending else f"not met: not measured ({unmeasured})"
    _, value = worst(row, values)
    ok = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
    if row.get("stretch"):
        return ("met" if ok else "not met") + " (stretch)"
    if ok:
        return "met"
    return "pending: " + pending[key] if key in pending else "not met"


def rows(config: str, limits: dict, by_row: dict[str, list[tuple[str, float]]], reasons: dict[str, str],
         run: str) -> list[str]:
    lines = []
    for row in limits["spec"]:
        name = row["name"]
        values = by_row.get(name, [])
        w = worst(row, values)
        fig, where = ("not measured", "") if w is None else (f"{w[1]:.4g}", w[0])
        text = state(row, values, reasons, f"{config}:spec:{name}", "no figure in this run")
        bench = row["figure"].split(".")[0]
        label = name if config == "nyarotaryclock" else f"{name} ({config})"
        lines.append(f"| {label} | {limit_text(row)} | {fig} | {where} | {text} | "
                     f"{origin(bench)[1]} | {bench} bench, {run if w else '-'} |")
    return lines


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--run", default="last signoff run")
    ap.add_argument("--values", type=Path, default=VALUES, help="signoff's values.csv of the run")
    ap.add_argument("--layout-values", type=Path, default=LAYOUT_VALUES,
                    help="signoff's values.csv of the divider's own configuration")
    args = ap.parse_args()
    text = README.read_text()
    new = re.sub(r"(<!-- results:begin -->\n).*?(\n<!-- results:end -->)",
                 lambda m: m.group(1) + table(args.run, args.values, args.layout_values) + m.group(2),
                 text, flags=re.S)
    README.write_text(new)


if __name__ == "__main__":
    main()
