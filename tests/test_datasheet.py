"""Datasheet and run record"""
import copy
import hashlib
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402
from benches import div2, spice  # noqa: E402
from results_table import RunError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
KNOWN = CASES / "record_known.json"


def known() -> dict:
    return json.loads(KNOWN.read_text())


def table_rows(text: str, heading: str) -> dict[str, list[str]]:
    """The rows of the first table under HEADING, by their first cell."""
    lines = text.split(heading, 1)[1].splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith("|---"))
    rows = {}
    for line in lines[start + 1:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        rows.setdefault(cells[0], cells)
    return rows


def render(record: dict) -> str:
    return datasheet.render(record, KNOWN, CASES / "pending")


# Check min, typ and max over corners

def test_min_typ_max_in_both_orders():
    print("range_low lists its highest corner before its lowest, range_high the other way round")
    rows = table_rows(render(known()), "## Key parameters")
    assert rows["range_low"][3:8] == ["5.9", "6.1", "6.2", "GHz", "tt, ss, ff, ff_hot"]
    assert rows["range_high"][3:8] == ["6.6", "6.9", "7.3", "GHz", "tt, ss, ff, ff_hot"]
    assert rows["reference_spur"][3:6] == ["-70", "-65", "-60"]
    assert rows["div2_max_input (cml_div2)"][3:6] == ["7.75", "9", "10"]


def test_samples_give_min_mean_max():
    rows = table_rows(render(known()), "## Key parameters")
    assert rows["tap_spacing_mismatch"][3:6] == ["0.5", "0.8", "1.1"]
    assert rows["tap_spacing_mismatch"][7] == "3 samples at tt (typ: mean)"


def test_typ_is_the_tt_figure_wherever_tt_stands():
    print("tt moved to the end of the list: typ must follow it")
    record = known()
    pairs = record["configurations"]["nyarotaryclock"]["rows"]["range_low"]["values"]
    record["configurations"]["nyarotaryclock"]["rows"]["range_low"]["values"] = pairs[1:] + pairs[:1]
    rows = table_rows(render(record), "## Key parameters")
    assert rows["range_low"][3:6] == ["5.9", "6.1", "6.2"]


# Check each row's state

def test_states_met_pending_not_met():
    rows = table_rows(render(known()), "## Key parameters")
    assert rows["range_low"][8] == "met"
    assert rows["bandwidth_high"][8] == "pending: test reason: one pump current"
    assert rows["phase_margin"][8] == "not met"
    assert rows["lock_time_stretch"][8] == "not met (stretch)"
    assert rows["jitter_stretch"][8] == "met (stretch)"


def test_unmeasured_row_says_why():
    record = known()
    record["configurations"]["nyarotaryclock"]["rows"]["logic_setup"] = {"not_measured": "no bench logic_flow"}
    rows = table_rows(render(record), "## Key parameters")
    assert rows["logic_setup"][3] == "not measured"
    assert rows["logic_setup"][8] == "not met: not measured (no bench logic_flow)"


# Check the tag of each bench

@pytest.mark.parametrize("row, tag", [
    ("range_low", "schematic"), ("reference_spur", "schematic"), ("tap_spacing", "schematic"),
    ("monitor_accuracy", "schematic"), ("bandwidth_low", "model (divider extracted)"),
    ("loop_lock", "schematic (divider extracted)"), ("lock_corners", "schematic (divider extracted)"),
    ("bist", "model (logic in Icarus)"), ("logic_power", "extracted (routed logic)"),
    ("div2_max_input (cml_div2)", "extracted"),
])
def test_tag_per_bench(row, tag):
    rows = table_rows(render(known()), "## Key parameters")
    assert rows[row][9] == tag
    assert rows[row][10] == "0123456"


def test_every_figure_is_tagged():
    text = render(known())
    for heading in ("## Key parameters", "## Power"):
        for cells in table_rows(text, heading).values():
            assert cells[-2].split(" ")[0] in ("model", "schematic", "extracted"), cells


# Check the power sum and its state

def test_power_total_met():
    rows = table_rows(render(known()), "## Power")
    assert rows["**total**"][2] == "28.5"
    assert rows["**total**"][4] == "met"
    assert rows["CML divide-by-2 at 6.4 GHz"][2] == "1.14"
    assert rows["CML divide-by-2 at 6.4 GHz"][5] == "extracted"
    assert rows["monitor, running in the whole top"][2] == "0.94"


def test_power_total_not_met(tmp_path):
    print("33 + 4 mW against at most 36 mW, the goal not on the pending list")
    pending = tmp_path / "pending"
    pending.write_text("".join(line for line in (CASES / "pending").read_text().splitlines(keepends=True)
                               if ":goals:" not in line))
    record = known()
    rows = record["configurations"]["nyarotaryclock"]["rows"]
    rows["power_analog"]["values"] = [["tt", 33.0]]
    rows["logic_power"]["values"] = [["tt", 4.0]]
    del record["configurations"]["nyarotaryclock"]["signoff_figures"]["total_power_mw"]
    table = table_rows(datasheet.render(record, KNOWN, pending), "## Power")
    assert table["**total**"][2] == "37"
    assert table["**total**"][4] == "not met"


def test_power_total_pending_without_logic():
    record = known()
    record["configurations"]["nyarotaryclock"]["rows"]["logic_power"] = {"not_measured": "no bench logic_flow"}
    table = table_rows(render(record), "## Power")
    assert table["**total**"][2] == "not measured"
    assert table["**total**"][4] == "pending: test reason: the logic has no power figure yet"
    assert table["logic, routed"][4] == "not met: not measured (no bench logic_flow)"


def test_power_total_disagreeing_with_signoff_fails():
    record = known()
    record["configurations"]["nyarotaryclock"]["signoff_figures"]["total_power_mw"] = 14.25
    with pytest.raises(RunError, match="total_power_mw"):
        render(record)


# Check the tables read from their documents

def test_interface_and_registers_from_their_files():
    text = render(known())
    readme = (ROOT / "README.md").read_text()
    logic = (ROOT / "doc" / "logic.md").read_text()
    for table in datasheet.section_tables(ROOT / "README.md", "## Signal interface (pll_top)"):
        assert table in text and table in readme
    for table in datasheet.section_tables(ROOT / "doc" / "logic.md", "## Registers"):
        assert table in text and table in logic
    assert "| ck0p/n, ck90p/n, ck180p/n, ck270p/n | out |" in text
    assert "| 0 | CONTROL | read/write | 0x0000 | control bits |" in text


def test_missing_section_fails(tmp_path):
    page = tmp_path / "page.md"
    page.write_text("# page\n\n## Other\n\n| a | b |\n|---|---|\n| 1 | 2 |\n")
    with pytest.raises(RunError, match="no section"):
        datasheet.section_tables(page, "## Registers")


# Check that a missing or garbled record fails

def run_cli(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(ROOT / "doc" / "datasheet.py"), *args],
                          capture_output=True, text=True, cwd=ROOT)


@pytest.mark.parametrize("case, words", [
    ("record_missing_power.json", "nyarotaryclock.figures.loop.power_monitor_mw"),
    ("record_garbled_value.json", "nyarotaryclock.rows.jitter.values (garbled"),
    ("record_truncated.json", "garbled record"),
    ("no_such_record.json", "no such file"),
])
def test_bad_record_fails_naming_what(tmp_path, case, words):
    out = tmp_path / "datasheet.md"
    done = run_cli("--record", str(CASES / case), "--out", str(out))
    print(done.stdout, done.stderr)
    assert done.returncode != 0
    assert words in done.stderr
    assert not out.exists()


def test_record_without_a_row_fails():
    record = known()
    del record["configurations"]["cml_div2"]["rows"]["div2_max_input"]
    with pytest.raises(RunError, match="cml_div2.rows.div2_max_input"):
        render(record)


def test_record_missing_a_corner_fails():
    record = known()
    record["configurations"]["nyarotaryclock"]["rows"]["jitter"]["values"] = [["tt", 0.9], ["ss", 0.8]]
    with pytest.raises(RunError, match="row jitter has figures at ss, tt"):
        render(record)


def test_known_record_writes_the_datasheet(tmp_path):
    out = tmp_path / "datasheet.md"
    done = run_cli("--record", str(KNOWN), "--out", str(out))
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert out.read_text().startswith("<!-- Generated by make datasheet")


# Check the record made from a run's folder

def make_run(tmp_path: Path) -> Path:
    """A git tree holding a copy of the synthetic signoff folders, committed."""
    tree = tmp_path / "tree"
    shutil.copytree(CASES / "signoff", tree / "build" / "signoff")
    (tree / "ip").mkdir()
    (tree / "ip" / "cml_div2.sp").write_text("* divider\n")
    for command in (["init", "-q"], ["add", "ip"], ["-c", "user.name=test", "-c", "user.email=test@localhost",
                                                     "commit", "-q", "-m", "case"]):
        subprocess.run(["git", "-C", str(tree), *command], check=True)
    report = tree / "build" / "signoff" / "cml_div2" / "report.json"
    data = json.loads(report.read_text())
    data["inputs"] = {"ip/cml_div2.sp": hashlib.sha256(b"* divider\n").hexdigest(), "build/layout/cml_div2.gds": "0"}
    report.write_text(json.dumps(data))
    return tree


def test_record_from_run(tmp_path):
    tree = make_run(tmp_path)
    record = datasheet.make_record(tree / "build" / "signoff")
    commit = subprocess.run(["git", "-C", str(tree), "rev-parse", "HEAD"], capture_output=True, text=True).stdout.strip()
    assert record["commit"] == commit
    assert record["tree_clean"] is True
    configs = record["configurations"]
    assert configs["cml_div2"]["rows"]["div2_max_input"]["values"] == [["tt", 9.0], ["ss", 7.75], ["ff", 10.0]]
    assert configs["cml_div2"]["figures"]["div2.power_mw"]["values"] == [["tt", 1.14], ["ss", 1.02], ["ff", 1.5]]
    assert configs["nyarotaryclock"]["figures"]["loop.power_monitor_mw"]["values"] == [["tt", 0.94]]
    assert configs["nyarotaryclock"]["figures"]["osc.ring_mw"] == {"not_measured": "bench osc did not run in this run"}
    assert configs["nyarotaryclock"]["rows"]["logic_power"] == {
        "not_measured": "there is no [[bench]] named logic_flow yet"}
    assert "generated" in record and "make record" in record["generated"]


def test_record_sees_a_changed_input(tmp_path):
    tree = make_run(tmp_path)
    (tree / "ip" / "cml_div2.sp").write_text("* divider, changed\n")
    record = datasheet.make_record(tree / "build" / "signoff")
    assert record["tree_clean"] is False
    assert "ip/cml_div2.sp" in record["changed_inputs"]


def test_record_without_report_fails(tmp_path):
    tree = make_run(tmp_path)
    (tree / "build" / "signoff" / "nyarotaryclock" / "report.json").unlink()
    with pytest.raises(RunError, match="nyarotaryclock/report.json: no such file"):
        datasheet.make_record(tree / "build" / "signoff")


def test_record_with_garbled_values_fails(tmp_path):
    tree = make_run(tmp_path)
    values = tree / "build" / "signoff" / "cml_div2" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("7.75", "seven"))
    with pytest.raises(RunError, match="line 3: no number"):
        datasheet.make_record(tree / "build" / "signoff")


def test_record_with_a_figure_printed_twice_fails(tmp_path):
    tree = make_run(tmp_path)
    log = tree / "build" / "signoff" / "cml_div2" / "spec" / "div2" / "tt" / "command.log"
    log.write_text(log.read_text() + "div2.power_mw = 2.0\n")
    with pytest.raises(RunError, match="prints power_mw 2 times"):
        datasheet.make_record(tree / "build" / "signoff")


# Check the divider's supply power

def test_div2_power_known_answer():
    print("0.95 mA drawn at 1.2 V is 1.14 mW")
    assert div2.supply_power_mw(0.95, 1.2) == pytest.approx(1.14, rel=1e-9)
    assert div2.supply_power_mw(0.95, 1.14) == pytest.approx(1.083, rel=1e-9)


@pytest.mark.parametrize("current", [-0.95, 0.0, float("nan")])
def test_div2_power_rejects_a_wrong_current(current):
    with pytest.raises(spice.SimError):
        div2.supply_power_mw(current, 1.2)


def test_cases_are_unchanged_copies():
    """The bad records differ from the known one only where they are meant to."""
    base = known()
    missing = json.loads((CASES / "record_missing_power.json").read_text())
    expected = copy.deepcopy(base)
    del expected["configurations"]["nyarotaryclock"]["figures"]["loop.power_monitor_mw"]
    expected["generated"] = missing["generated"]
    assert missing == expected


# Check the results table through the shared reader

def test_results_table_reads_the_same_values():
    import results_table
    values = CASES / "signoff" / "nyarotaryclock" / "spec" / "values.csv"
    layout = CASES / "signoff" / "cml_div2" / "spec" / "values.csv"
    assert results_table.figures(values)["range_low"] == [("tt", 6.1), ("ss", 6.2), ("ff", 5.9), ("ff_hot", 6.0)]
    assert results_table.figures(CASES / "no_such_values.csv") == {}
    lines = results_table.table("RUN", values, layout).splitlines()
    assert "| range_low | <= 6.24 GHz | 6.2 | ss | met | schematic | osc bench, RUN |" in lines
    assert "| div2_max_input (cml_div2) | >= 7.5 GHz | 7.75 | ss | met | extracted | div2 bench, RUN |" in lines


# README's results table
def test_readme_rows_share_the_datasheet_states():
    import results_table
    limits = {"spec": [{"name": "spur", "figure": "pump.spur_dbc", "max": -40, "unit": "dBc"},
                       {"name": "spe", "figure": "pump.spe_ps", "max": 10, "unit": "ps"},
                       {"name": "jit", "figure": "model.jitter_ps", "max": 1, "unit": "ps"},
                       {"name": "gap", "figure": "osc.f_low_ghz", "max": 6.24, "unit": "GHz"}]}
    by_row = {"spur": [("tt", -55.0), ("ss", -41.0)], "spe": [("tt", 4.0), ("ff_hot", 110.0)],
              "jit": [("ss", 1.5), ("tt", 0.9)]}
    reasons = {"nyarotaryclock:spec:spe": "ff_hot headroom"}
    lines = results_table.rows("nyarotaryclock", limits, by_row, reasons, "run X")
    cells = {line.split(" | ")[0].lstrip("| "): line.split(" | ") for line in lines}
    assert cells["spur"][2:5] == ["-41", "ss", "met"]
    assert cells["spe"][2:5] == ["110", "ff_hot", "pending: ff_hot headroom"]
    assert cells["jit"][2:5] == ["1.5", "ss", "not met"]
    assert cells["gap"][2:5] == ["not measured", "", "not met: not measured (no figure in this run)"]
