"""Datasheet from a signoff run"""
from __future__ import annotations

import argparse
import hashlib
import json
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from results_table import (LAYOUT_LIMITS, LIMITS, PENDING, RunError, limit_text, origin,  # noqa: E402
                           pending_reasons, read_values, state, worst)

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "doc" / "runs" / "signoff.json"
DATASHEET = ROOT / "doc" / "datasheet.md"
SIGNOFF_OUT = ROOT / "build" / "signoff"
README = ROOT / "README.md"
LOGIC = ROOT / "doc" / "logic.md"
CONFIGS = {"nyarotaryclock": LIMITS, "cml_div2": LAYOUT_LIMITS}
GENERATED = "make record (python doc/datasheet.py record)"

# power figures no row uses
BLOCK_POWER = [
    ("rotary ring, band 8 at vctrl 0.6 V", "osc.ring_mw", "nyarotaryclock"),
    ("PFD, charge pump, bias and window comparator, locked (highest of three vctrl)", "pump.power_mw",
     "nyarotaryclock"),
    ("CML divide-by-2 at 6.4 GHz", "div2.power_mw", "cml_div2"),
    ("monitor, running in the whole top", "loop.power_monitor_mw", "nyarotaryclock"),
]
POWER_ROWS = {"power_analog": "every analog block, buffers and monitor on", "logic_power": "logic, routed"}
GOAL = "total_power_mw"

PLOTS = [
    ("tuning.png", "Tuning curves", "every band's frequency against vctrl", "osc"),
    ("lock.png", "Lock transient", "vctrl and the divided phase error after a 50 ps reference step", "loop"),
    ("phase_noise.png", "Phase noise by source", "the loop's phase noise, each source apart", "model"),
    ("layout.png", "Layout of cml_div2", "the drawn CML divide-by-2", None),
]
LAYOUT_SOURCE = "drawn layout, layout/cml_div2.py (the GDS that the div2 bench extracts)"


def limits_of(config: str) -> dict:
    return tomllib.loads(CONFIGS[config].read_text())


def corners_of(limits: dict, row: dict) -> list[str]:
    return list(row.get("corners") or [corner["name"] for corner in limits["corner"]])


def bench_of(figure: str) -> str:
    return figure.partition(".")[0]


def tag_text(bench: str) -> str:
    tag, words = origin(bench)
    return words if words.startswith(tag) else f"{tag} ({words})"


# run record

def git(root: Path, *args: str, data: bytes | None = None) -> bytes:
    done = subprocess.run(["git", "-C", str(root), *args], input=data, capture_output=True)
    if done.returncode:
        raise RunError(f"git {' '.join(args)} in {root}: {done.stderr.decode().strip()}")
    return done.stdout


def changed_inputs(root: Path, commit: str, inputs: dict[str, str]) -> list[str]:
    """The run's source inputs whose content differs from the commit's, or that it does not hold.
    Files under build/ are made by the run and are left out."""
    names = sorted(name for name in inputs
                   if not Path(name).is_absolute() and not name.startswith(("..", "build/")))
    asked = "".join(f"{commit}:{name}\n" for name in names).encode()
    out, changed, at = git(root, "cat-file", "--batch", data=asked), [], 0
    for name in names:
        header_end = out.index(b"\n", at)
        header = out[at:header_end].split()
        if header[-1] == b"missing":
            changed.append(name)
            at = header_end + 1
            continue
        size = int(header[2])
        blob = out[header_end + 1:header_end + 1 + size]
        at = header_end + 1 + size + 1
        if hashlib.sha256(blob).hexdigest() != inputs[name]:
            changed.append(name)
    return changed


def logged_figure(log: Path, bench: str, name: str) -> float | None:
    """The value a bench's command log prints as `NAME = number` or `BENCH.NAME = number`, or None."""
    found = re.findall(rf"(?m)^(?:{re.escape(bench)}\.)?{re.escape(name)} = (\S+)\s*$", log.read_text())
    if len(found) > 1:
        raise RunError(f"{log} prints {name} {len(found)} times, not once")
    try:
        return float(found[0]) if found else None
    except ValueError:
        raise RunError(f"{log}: {name} = {found[0]!r} is no number") from None


def record_config(out: Path, config: str, extra: list[str]) -> dict:
    """Verdict, every row's figures (or why there are none) and the EXTRA figures of one configuration's run."""
    report_file = out / config / "report.json"
    if not report_file.is_file():
        raise RunError(f"{report_file}: no such file; run `signoff run signoff/{config}.toml` first")
    try:
        report = json.loads(report_file.read_text())
        verdict, checks = report["verdict"], report["checks"]
        spec_items = {item["name"]: item for item in checks["spec"]["items"]}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RunError(f"{report_file}: garbled report ({error!r})") from None
    values = read_values(out / config / "spec" / "values.csv")
    limits = limits_of(config)

    # record every row
    rows = {}
    for row in limits["spec"]:
        name = row["name"]
        if name in values:
            rows[name] = {"values": [[where, value] for where, value in values[name]]}
        elif name in spec_items:
            rows[name] = {"not_measured": spec_items[name]["text"] or "no figure"}
        else:
            rows[name] = {"not_measured": "the run judged no item of this row"}

    # read other figures from command logs
    figures = {}
    for figure in extra:
        bench, _, name = figure.partition(".")
        logs = {corner["name"]: out / config / "spec" / bench / corner["name"] / "command.log"
                for corner in limits["corner"]}
        ran = {corner: log for corner, log in logs.items() if log.is_file()}
        if not ran:
            figures[figure] = {"not_measured": f"bench {bench} did not run in this run"}
            continue
        printed = {corner: logged_figure(log, bench, name) for corner, log in ran.items()}
        if silent := [corner for corner, value in printed.items() if value is None]:
            figures[figure] = {"not_measured": f"the {bench} bench printed no {name} at {', '.join(silent)}"}
            continue
        figures[figure] = {"values": [[corner, value] for corner, value in printed.items()]}

    other = {name: value for name, value in report.get("figures", {}).items() if not name.startswith("spec.")}
    return {"verdict": verdict, "rows": rows, "figures": figures, "signoff_figures": other,
            "inputs": report.get("inputs", {})}


def make_record(out: Path) -> dict:
    """The record of the run in OUT, with the commit of the tree that holds OUT."""
    out = out.resolve()
    root = Path(git(out if out.is_dir() else out.parent, "rev-parse", "--show-toplevel").decode().strip())
    commit = git(root, "rev-parse", "HEAD").decode().strip()
    configs = {}
    changed = [line[3:] for line in git(root, "status", "--porcelain", "--untracked-files=no").decode().splitlines()]
    for config in CONFIGS:
        extra = [figure for _, figure, owner in BLOCK_POWER if owner == config]
        configs[config] = record_config(out, config, extra)
        changed += changed_inputs(root, commit, configs[config].pop("inputs"))
    return {
        "generated": f"by {GENERATED} from the signoff runs in {out.relative_to(root) if out.is_relative_to(root) else out}; "
                     "do not edit, run make record again",
        "commit": commit,
        "tree_clean": not changed,
        "changed_inputs": sorted(set(changed)),
        "configurations": configs,
    }


# datasheet

def checked(record: dict) -> dict:
    """The record, with every entry the datasheet needs present and well formed."""
    missing = []

    def need(holder: dict, key: str, where: str, kind: type | tuple):
        if not isinstance(holder, dict) or key not in holder:
            missing.append(f"{where}{key}")
            return None
        if not isinstance(holder[key], kind) or isinstance(holder[key], bool) and kind is not bool:
            missing.append(f"{where}{key} (garbled: {holder[key]!r})")
            return None
        return holder[key]

    def entry(holder: dict, key: str, where: str):
        item = need(holder, key, where, dict)
        if item is None:
            return
        if "not_measured" in item:
            need(item, "not_measured", f"{where}{key}.", str)
            return
        pairs = need(item, "values", f"{where}{key}.", list)
        if pairs is not None and (not pairs or not all(
                isinstance(pair, list) and len(pair) == 2 and isinstance(pair[0], str) and pair[0]
                and isinstance(pair[1], (int, float)) and not isinstance(pair[1], bool) and pair[1] == pair[1]
                for pair in pairs)):
            missing.append(f"{where}{key}.values (garbled: {pairs!r})")

    need(record, "commit", "", str)
    need(record, "tree_clean", "", bool)
    configs = need(record, "configurations", "", dict) or {}
    for config in CONFIGS:
        body = need(configs, config, "configurations.", dict)
        if body is None:
            continue
        need(body, "verdict", f"{config}.", str)
        rows = need(body, "rows", f"{config}.", dict) or {}
        for row in limits_of(config)["spec"]:
            entry(rows, row["name"], f"{config}.rows.")
        figures = need(body, "figures", f"{config}.", dict) or {}
        for _, figure, owner in BLOCK_POWER:
            if owner == config:
                entry(figures, figure, f"{config}.figures.")
    if missing:
        raise RunError("the record lacks or garbles: " + "; ".join(missing))
    return record


def load_record(path: Path) -> dict:
    if not path.is_file():
        raise RunError(f"{path}: no such file; run make record on a signoff run first")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RunError(f"{path}: garbled record ({error})") from None
    if not isinstance(record, dict):
        raise RunError(f"{path}: garbled record (not an object)")
    return checked(record)


def number(value: float) -> str:
    return f"{value:.4g}"


def spread(row: dict, corners: list[str], values: list[tuple[str, float]]) -> tuple[float, float, float, str]:
    """(min, typ, max, over what) of a row's figures: over the corners with typ at tt, or over mismatch samples."""
    sampled = [(where.partition(" sample ")[0], value) for where, value in values if " sample " in where]
    if sampled:
        if len(sampled) != len(values) or len({corner for corner, _ in sampled}) != 1:
            raise RunError(f"row {row['name']} mixes corners and samples")
        numbers = [value for _, value in sampled]
        return (min(numbers), statistics.fmean(numbers), max(numbers),
                f"{len(numbers)} samples at {sampled[0][0]} (typ: mean)")
    at = {}
    for where, value in values:
        if where in at:
            raise RunError(f"row {row['name']} has two figures at {where}")
        at[where] = value
    if set(at) != set(corners):
        raise RunError(f"row {row['name']} has figures at {', '.join(sorted(at))}, "
                       f"its corners are {', '.join(corners)}")
    if "tt" not in at:
        raise RunError(f"row {row['name']} has no figure at tt for its typical value")
    return min(at.values()), at["tt"], max(at.values()), ", ".join(corners)


def parameters_table(record: dict, pending: dict[str, str], run: str) -> list[str]:
    lines = ["| row | parameter | limit | min | typ | max | unit | over | state | from | run (commit) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for config in CONFIGS:
        limits, rows = limits_of(config), record["configurations"][config]["rows"]
        for row in limits["spec"]:
            entry, bench = rows[row["name"]], bench_of(row["figure"])
            values = [tuple(pair) for pair in entry.get("values", [])]
            label = row["name"] if config == "nyarotaryclock" else f"{row['name']} ({config})"
            what = row.get("about", "").replace("|", "/")
            figure = ["not measured"] * 3 + [row.get("unit", ""), "-"]
            if values:
                low, typ, high, over = spread(row, corners_of(limits, row), values)
                figure = [number(low), number(typ), number(high), row.get("unit", ""), over]
            text = state(row, values, pending, f"{config}:spec:{row['name']}", entry.get("not_measured", ""))
            lines.append("| " + " | ".join([label, what, limit_text(row), *figure, text,
                                             tag_text(bench), run if values else "-"]) + " |")
    return lines


def power_table(record: dict, pending: dict[str, str], run: str) -> tuple[list[str], str]:
    """The power by block, and the goal's total with its state."""
    lines = ["| block | figure | power at tt (mW) | limit | state | from | run (commit) |",
             "|---|---|---|---|---|---|---|"]
    configs = record["configurations"]
    for block, figure, config in BLOCK_POWER:
        entry = configs[config]["figures"][figure]
        at = dict(tuple(pair) for pair in entry.get("values", []))
        if "values" in entry and "tt" not in at:
            raise RunError(f"{config}.figures.{figure} has no figure at tt")
        power = number(at["tt"]) if "tt" in at else "not measured"
        shown = "measured" if "tt" in at else f"not measured: {entry['not_measured']}"
        lines.append(f"| {block} | {figure} | {power} | no limit | {shown} | {tag_text(bench_of(figure))} | "
                     f"{run if 'tt' in at else '-'} |")

    # add the power rows and goal
    limits = limits_of("nyarotaryclock")
    by_name = {row["name"]: row for row in limits["spec"]}
    rows = configs["nyarotaryclock"]["rows"]
    worst_of = {}
    for name, block in POWER_ROWS.items():
        row, entry = by_name[name], rows[name]
        values = [tuple(pair) for pair in entry.get("values", [])]
        if values:
            worst_of[name] = worst(row, values)[1]
        text = state(row, values, pending, f"nyarotaryclock:spec:{name}", entry.get("not_measured", ""))
        power = number(worst_of[name]) if values else "not measured"
        lines.append(f"| {block} | {row['figure']} ({name}) | {power} | {limit_text(row)} | {text} | "
                     f"{tag_text(bench_of(row['figure']))} | {run if values else '-'} |")

    goal = next((one for one in limits.get("goal", []) if one.get("figure") == GOAL), None)
    if goal is None:
        raise RunError(f"{LIMITS} has no goal {GOAL}")
    terms = re.fullmatch(r"\s*spec\.(\w+)(?:\s*\+\s*spec\.(\w+))*\s*", goal["value"])
    names = re.findall(r"spec\.(\w+)", goal["value"]) if terms else []
    if not names or any(name not in POWER_ROWS for name in names):
        raise RunError(f"the goal {GOAL} = {goal['value']!r} is not a sum of the power rows {', '.join(POWER_ROWS)}")
    bound = limit_text({"max": goal["max"], "unit": "mW"}) if "max" in goal else limit_text(goal)
    absent = [name for name in names if name not in worst_of]
    key = f"nyarotaryclock:goals:{GOAL}"
    if absent:
        total = "not measured"
        text = "pending: " + pending[key] if key in pending else f"not met: no figure of {', '.join(absent)}"
    else:
        value = sum(worst_of[name] for name in names)
        signoff_value = configs["nyarotaryclock"].get("signoff_figures", {}).get(GOAL)
        if signoff_value is not None and (not isinstance(signoff_value, (int, float))
                                          or abs(signoff_value - value) > 1e-6 * max(1.0, abs(value))):
            raise RunError(f"{GOAL} is {value:.6g} from the rows and {signoff_value!r} in signoff's report")
        total = number(value)
        met = value <= goal.get("max", float("inf")) and value >= goal.get("min", float("-inf"))
        text = "met" if met else ("pending: " + pending[key] if key in pending else "not met")
    lines.append(f"| **total** | {GOAL} = {goal['value']} | {total} | {bound} | {text} | "
                 f"{' and '.join(dict.fromkeys(tag_text(bench_of(by_name[name]['figure'])) for name in names))} | "
                 f"{run if not absent else '-'} |")
    return lines, text


def section_tables(path: Path, heading: str) -> list[str]:
    """The markdown tables under HEADING in PATH, up to the next heading of its level or above."""
    text = path.read_text()
    level = len(heading) - len(heading.lstrip("#"))
    found = re.search(rf"(?m)^{re.escape(heading)}\s*$", text)
    if not found:
        raise RunError(f"{path} has no section {heading!r}")
    body = text[found.end():]
    end = re.search(rf"(?m)^#{{1,{level}}} ", body)
    body = body[:end.start()] if end else body
    tables, current = [], []
    for line in body.splitlines() + [""]:
        if line.startswith("|"):
            current.append(line)
        elif current:
            tables.append("\n".join(current))
            current = []
    if not tables or any(len(table.splitlines()) < 3 or not re.match(r"^\|[-| :]+\|$", table.splitlines()[1])
                         for table in tables):
        raise RunError(f"{path}, section {heading!r}: no table with a header and rows")
    return tables


DESIGN = """\
nyarotaryclock gives you a 6.4 GHz quadrature core clock from a 195 to 205 MHz reference. It is
an integer-N charge-pump PLL (N = 32, output 6.24 to 6.56 GHz) on IHP SG13G2 1.2 V CMOS. Its
oscillator is a rotary traveling-wave ring of eight cross-coupled inverter pairs on a lumped RLC
line, tuned by a 4-bit band bank and an analog varactor in every pair. CML tap buffers give you
0, 90, 180 and 270 degrees, each for 100 fF a side. A CML divide-by-2 and a TSPC divide-by-16
close the loop through a tristate PFD, a charge pump with replica feedback and a second-order
passive filter. A chopped Gilbert XOR, an RC average, a StrongARM comparator and a resistor ladder
monitor the quadrature spacing.

The logic (pll_logic, clocked by the reference divided by 4) starts the ring, checks its
direction, finds the band by counting divided edges, closes the loop and declares lock. You read
its state and the monitor through the register block. The supply is 1.2 V +-5 %, and the
temperature range is -40 to 125 C.
"""


def render(record: dict, source: Path = RECORD, pending_file: Path = PENDING) -> str:
    record = checked(record)
    pending = pending_reasons(pending_file)
    commit = record["commit"][:7]
    run = commit if record["tree_clean"] else f"{commit}, changed tree"
    configs = record["configurations"]
    parameters = parameters_table(record, pending, run)
    power, power_state = power_table(record, pending, run)
    interface = section_tables(README, "## Signal interface (pll_top)")
    registers = section_tables(LOGIC, "## Registers")
    clean = ("The run's inputs are the files of that commit." if record["tree_clean"] else
             "The tree of that run differed from its commit in "
             + ", ".join(record.get("changed_inputs", [])[:8]) + ", so its figures are marked \"changed tree\".")
    verdicts = " and ".join(f"signoff/{config}.toml ended SIGNOFF {configs[config]['verdict']}" for config in CONFIGS)

    shown = source.resolve().relative_to(ROOT) if source.resolve().is_relative_to(ROOT) else source
    out = [f"<!-- Generated by make datasheet (doc/datasheet.py) from {shown}, "
           f"which {GENERATED} wrote. Do not edit. -->",
           "# nyarotaryclock datasheet", "", "## Design", "", DESIGN.rstrip(), "",
           "## Signal interface", "",
           "These are the pins of pll_top. The table is read from the README's signal interface section.", ""]
    for table in interface:
        out += [table, ""]
    out += ["## Registers", "",
            "The logic (pll_logic) holds a register block, which you reach through its reg_addr, reg_wdata, "
            "reg_we and reg_rdata ports. The tables are read from the registers section of doc/logic.md, "
            "which also gives the logic's ports, the timing of a register access and the start-up "
            "sequence.", ""]
    for table in registers:
        out += [table, ""]
    out += ["## Key parameters", "",
            f"Every figure below comes from the signoff run of commit {commit} ({verdicts}). {clean} "
            "A figure's min and max are taken over the corners it is judged at (tt, ss, ff and ff_hot "
            "where it has them) and its typ at tt. Mismatch rows give min and max over their samples and "
            "the mean as typ. The state is judged on the worst figure. A row that is not met is pending "
            "with its reason from signoff/pending, or not met. The column \"from\" tells you whether a "
            "figure comes from the model, the schematic or an extracted layout. The benches that hold the "
            "divider (loop, lock and model) simulate its extracted netlist beside the schematic of every "
            "other block.", ""]
    out += parameters + [""]
    out += ["## Power", "",
            "Power is given at tt. Each block row is read by the bench named in its figure, at the point "
            "given, so the block rows do not add up to the total. The goal total_power_mw adds the power "
            "of every analog block, measured together in the loop bench, to that of the routed logic. "
            f"Its state is {power_state}.", ""]
    out += power + [""]
    out += ["## Plots", "",
            "Each plot's caption names the run it was made from (`make plots`).", "",
            "| plot | shows | from |", "|---|---|---|"]
    out += [f"| {title} (plots/{file}) | {shows} | "
            + (f"{tag_text(bench)}, {bench} bench" if bench else LAYOUT_SOURCE) + " |"
            for file, title, shows, bench in PLOTS]
    out.append("")
    for file, title, _, _ in PLOTS:
        if not (DATASHEET.parent / "plots" / file).is_file():
            raise RunError(f"doc/plots/{file}: no such plot")
        out += [f"![{title}](plots/{file})", ""]
    return "\n".join(out)


def main() -> int:
    parser = argparse.ArgumentParser(description="Write the datasheet from the run record, or the record from a run.")
    parser.add_argument("action", nargs="?", choices=["datasheet", "record"], default="datasheet")
    parser.add_argument("--record", type=Path, default=RECORD, help="the run record")
    parser.add_argument("--out", type=Path, help="the datasheet (default doc/datasheet.md)")
    parser.add_argument("--from", dest="source", type=Path, default=SIGNOFF_OUT,
                        help="the folder of the signoff runs, with one folder for each configuration")
    args = parser.parse_args()
    try:
        if args.action == "record":
            print(f"record: reading {', '.join(CONFIGS)} in {args.source}", flush=True)
            record = make_record(args.source)
            checked(record)
            args.record.parent.mkdir(parents=True, exist_ok=True)
            text = json.dumps(record, indent=1)
            args.record.write_text(re.sub(r'\[\s+("[^"\n]*"),\s+([-+.\deE]+)\s+\]', r"[\1, \2]", text) + "\n")
            unmeasured = [f"{config}: {name}" for config, body in record["configurations"].items()
                          for part in ("rows", "figures") for name, entry in body[part].items()
                          if "not_measured" in entry]
            print(f"record: wrote {args.record}, commit {record['commit'][:7]}, "
                  f"tree {'clean' if record['tree_clean'] else 'changed'}; "
                  f"{len(unmeasured)} entries not measured" + (f" ({', '.join(unmeasured)})" if unmeasured else ""),
                  flush=True)
        else:
            print(f"datasheet: reading {args.record}", flush=True)
            text = render(load_record(args.record), args.record)
            out = args.out or DATASHEET
            out.write_text(text)
            print(f"datasheet: wrote {out}", flush=True)
    except RunError as error:
        print(f"{args.action} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
