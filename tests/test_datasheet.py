import hashlib
import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "datasheet"
SPEC = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)
Row = datasheet.Row

ROWS = (
    Row("min_detect_current", "minimum detected current (uA)", 2),
    Row("threshold_sigma_b", "sigma, latch B (mV)", 2),
    Row("power", "power (uW)", 1),
    Row("picosecond_pulse", "charge at 100 ps (pC)", 3),
    Row("trip_code_low", "lowest trip code", 0),
    Row("trip_code_high", "highest trip code", 0),
    Row("cascode_margin", "cascode margin (mV)", 0),
)
OPTIONAL = (Row("model_agreement", "model against transistors (%)", 1),)


def make_table(run=CASE / "run", rows=ROWS):
    return datasheet.table(run, CASE / "signoff" / "case.toml", CASE / "signoff" / "pending", rows, OPTIONAL)


@pytest.fixture
def run_copy(tmp_path):
    return Path(shutil.copytree(CASE / "run", tmp_path / "run"))


def test_known_table():
    lines, absent = make_table()
    assert lines == [
        ["minimum detected current (uA)", "at most 40", "25.13", "31.50", "19.00", "mdc", "extracted core", "met"],
        ["sigma, latch B (mV)", "at most 6", "6.50", "5.00", "7.25", "threshold", "extracted core", "missed, pending"],
        ["power (uW)", "at most 80", "78.1", "", "", "channel", "extracted core", "met"],
        ["charge at 100 ps (pC)", "at most 0.3", "0.275", "0.250", "0.313", "picosecond", "extracted core",
         "missed (stretch)"],
        ["lowest trip code", "at least 1", "7", "5", "8", "threshold", "extracted core", "met"],
        ["highest trip code", "at most 23", "15", "16", "12", "threshold", "extracted core", "met"],
        ["cascode margin (mV)", "at least 100", "273", "100", "0", "frontend", "schematic", "missed"],
    ]
    assert absent == ["model_agreement"]


def test_worst_sample_in_both_orders():
    spec_high, spec_low = {"name": "high", "max": 23}, {"name": "low", "min": 1}
    assert datasheet.corner_value(spec_high, [9.0, 14.0]) == datasheet.corner_value(spec_high, [14.0, 9.0]) == 14.0
    assert datasheet.corner_value(spec_low, [7.0, 12.0]) == datasheet.corner_value(spec_low, [12.0, 7.0]) == 7.0
    with pytest.raises(datasheet.DatasheetError):
        datasheet.corner_value({"name": "both", "min": 1, "max": 2}, [1.0, 2.0])


def test_limits_and_rounding():
    assert datasheet.limit_text({"min": 40, "max": 60}) == "40 to 60"
    assert datasheet.limit_text({"min": 4.71, "max": 7.06}) == "4.71 to 7.06"
    assert datasheet.limit_text({}) == "reported"
    assert datasheet.number(0.125, 2) == "0.13"
    assert datasheet.number(-0.0004, 3) == "0.000"
    assert datasheet.number(-0.0196667, 3) == "-0.020"


def test_missing_row_fails():
    with pytest.raises(datasheet.DatasheetError, match="guard_slope"):
        make_table(rows=ROWS + (Row("guard_slope", "guard slope (mV)", 2),))


def test_missing_corner_fails(run_copy):
    values = run_copy / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if "min_detect_current,ff_hot" not in line))
    with pytest.raises(datasheet.DatasheetError, match="ff_hot"):
        make_table(run_copy)


@pytest.mark.parametrize("old, new", [("25.125", "2x.5"), ("25.125", ""), ("25.125", "nan"),
                                      ('"tt, sigma of 3 samples"', "typical")])
def test_garbled_value_fails(run_copy, old, new):
    values = run_copy / "spec" / "values.csv"
    values.write_text(values.read_text().replace(old, new, 1))
    with pytest.raises(datasheet.DatasheetError):
        make_table(run_copy)


@pytest.mark.parametrize("name", ["report.json", "spec/values.csv", "spec/mdc/tt/cells.spice"])
def test_missing_file_fails(run_copy, name):
    (run_copy / name).unlink()
    with pytest.raises(datasheet.DatasheetError):
        make_table(run_copy)


def test_garbled_report_fails(run_copy):
    (run_copy / "report.json").write_text('{"checks": {"spec": {"items": [{"name": "power", "status": "good"}]}}}')
    with pytest.raises(datasheet.DatasheetError):
        make_table(run_copy)


def test_open_items_in_their_order(tmp_path):
    items = datasheet.open_items(CASE / "signoff" / "pending")
    assert items == [("doowell:spec:threshold_sigma_b", "sigma of latch B over its limit at every corner"),
                     ("cpu_budget", "a row that is not a spec row")]
    text = datasheet.open_items_rst(items, "signoff/pending")
    assert "   * - ``cpu_budget``\n     - a row that is not a spec row\n" in text
    garbled = tmp_path / "pending"
    garbled.write_text("lgnd_replica\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.open_items(garbled)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.open_items(tmp_path / "missing")


def test_readme_block_is_replaced():
    lines, absent = make_table()
    block = datasheet.markdown(lines, absent, datasheet.source_line("build/run", "abc1234"))
    text = f"# Title\n\n{datasheet.README_START} -->\nstale table\n{datasheet.README_END}\n\nAfter.\n"
    replaced = datasheet.replace_block(text, block)
    assert "stale table" not in replaced and replaced.endswith("\n\nAfter.\n")
    assert "| power (uW) | at most 80 | 78.1 |  |  | channel | extracted core | met |" in replaced
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_block("# Title\n", block)


def test_run_named_for_another_commit_fails(tmp_path):
    def git(*args):
        subprocess.run(["git", "-C", str(tmp_path), *args], check=True, capture_output=True)

    git("init", "-q")
    (tmp_path / "deck.spice").write_text("* deck\n")
    git("add", "deck.spice")
    git("-c", "user.name=build", "-c", "user.email=build@localhost", "commit", "-q", "-m", "deck")
    digest = hashlib.sha256(b"* deck\n").hexdigest()
    commit = datasheet.run_commit(tmp_path)
    datasheet.check_inputs(tmp_path, {"inputs": {"deck.spice": digest, "build/a.spice": "0"}}, commit)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.check_inputs(tmp_path, {"inputs": {"deck.spice": "0" * 64}}, commit)


def cells_of_rst(text):
    return [line.split("- ", 1)[1] for line in text.splitlines() if line.lstrip().startswith(("* - ", "- "))]


def cells_of_markdown(text):
    start, end = text.index(datasheet.README_START), text.index(datasheet.README_END)
    rows = [line for line in text[start:end].splitlines() if line.startswith("| ")]
    return [cell.strip().replace("\\|", "|") for row in rows for cell in re.split(r"(?<!\\)\|", row.strip()[1:-1])]


def test_committed_readme_and_datasheet_tables_agree():
    rst = (ROOT / "doc" / "results.rst").read_text()
    readme = (ROOT / "README.md").read_text()
    assert rst.startswith(".. This file is generated by scripts/datasheet.py from the signoff run in ")
    assert cells_of_rst(rst) == cells_of_markdown(readme)
    assert rst.splitlines()[0][len(".. This file is "):-1] in readme
