"""Logic bench"""
from __future__ import annotations

import json
import os
import re
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spice  # noqa: E402

ROOT = spice.ROOT
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "bist"
MODULE = "logic_bench"
TOP = "pll_logic"
SEED = 1


class BenchError(RuntimeError):
    """A bench that could not run or could not be read."""


def expected_tests(source: Path) -> list[str]:
    """Names of the cocotb tests defined in SOURCE."""
    names = re.findall(r"@cocotb\.test\([^)]*\)\s*(?:@cocotb\.parametrize\([^)]*\)\s*)?"
                       r"async def (\w+)\(", source.read_text())
    if not names:
        raise BenchError(f"no cocotb test found in {source}")
    return names


def parse_results(path: Path, expected: list[str]) -> dict[str, str]:
    """Outcome of every test case in cocotb's results file: passed, failed or skipped."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as exc:
        raise BenchError(f"results file {path} is missing or unreadable: {exc}") from exc

    outcomes = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"{path}: a test case has no name")
        if case.find("failure") is not None or case.find("error") is not None:
            outcomes[name] = "failed"
        elif case.find("skipped") is not None:
            outcomes[name] = "skipped"
        else:
            outcomes[name] = "passed"

    # every test must have run
    for name in expected:
        ran = [case for case in outcomes if case == name or case.startswith(name + "/")]
        if not ran:
            raise BenchError(f"{path}: test {name} did not run")
        if any(outcomes[case] == "skipped" for case in ran):
            raise BenchError(f"{path}: test {name} was skipped")
    return outcomes


def figures(outcomes: dict[str, str], recorded: dict[str, float]) -> dict[str, float]:
    """The bench's figures from the outcomes and the figures the tests recorded."""
    if "reset_unknown_bits" not in recorded:
        raise BenchError("the reset test recorded no count of unknown bits")
    flagged = outcomes.get("calibration_cannot_succeed") == "passed" \
        and recorded.get("calibration_fail_flagged") == 1
    out = {"failures": sum(v == "failed" for v in outcomes.values()),
           "passed": sum(v == "passed" for v in outcomes.values()),
           "reset_unknown_bits": recorded["reset_unknown_bits"],
           "calibration_fail_flagged": int(flagged)}
    for fref in (195, 200, 205):
        if f"lock_time_us_{fref}" in recorded:
            out[f"lock_time_us_{fref}"] = recorded[f"lock_time_us_{fref}"]
    return out


def run(work: Path) -> tuple[Path, Path]:
    """Build and run the cocotb bench in WORK; the results file and the figures file."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    from cocotb_tools.runner import get_runner

    work.mkdir(parents=True, exist_ok=True)
    results = work / "results.xml"
    recorded = work / "figures.json"
    for old in (results, recorded):
        old.unlink(missing_ok=True)

    # build
    print(f"bist: building {TOP} from {RTL} in {work / 'sim'}", flush=True)
    runner = get_runner("icarus")
    runner.build(sources=sorted(RTL.glob("*.sv")), hdl_toplevel=TOP, build_dir=work / "sim",
                 timescale=("1ns", "1ps"), always=True)

    # run every test
    print(f"bist: running {MODULE} (seed {SEED})", flush=True)
    # the runner hands its own sys.path to the simulator's Python
    for folder in (str(CASES), str(ROOT)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    try:
        runner.test(test_module=MODULE, hdl_toplevel=TOP, build_dir=work / "sim", test_dir=work,
                    results_xml=str(results), seed=SEED, extra_env={"BIST_FIGURES": str(recorded)})
    except SystemExit as exc:
        raise BenchError(f"the simulator exited with {exc.code}") from exc
    return results, recorded


def main() -> int:
    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "bist" / "run"
    try:
        results, recorded = run(work)
        outcomes = parse_results(results, expected_tests(CASES / f"{MODULE}.py"))
        try:
            table = json.loads(recorded.read_text())
        except (OSError, ValueError) as exc:
            raise BenchError(f"figures file {recorded} is missing or unreadable: {exc}") from exc
        out = figures(outcomes, table)
    except BenchError as exc:
        print(f"bist: {exc}", file=sys.stderr, flush=True)
        return 1

    for name, outcome in outcomes.items():
        print(f"bist: {outcome:7s} {name}", flush=True)
    for name, value in out.items():
        spice.emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
