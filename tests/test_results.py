"""kedgegain.results: the README's results section from a run's table."""

import pytest

from kedgegain import results

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current | at most 30 | 21.4 | uA | tt | 21.4 | 21.4 | met on the schematic |
"""


def make_run(tmp_path, text=TABLE):
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    (spec / "table.md").write_text(text)
    return tmp_path / "run"


def test_table_goes_between_markers(tmp_path):
    run = make_run(tmp_path)
    readme = tmp_path / "README.md"
    readme.write_text(f"intro\n{results.BEGIN}\nold\n{results.END}\nafter\n")
    assert results.main(["--run", str(run), "--readme", str(readme), "--date", "2026-12-23"]) == 0
    text = readme.read_text()
    assert text.startswith("intro\n") and text.endswith(f"{results.END}\nafter\n")
    assert "\nold\n" not in text
    assert "| Supply current | at most 30 | 21.4 |" in text
    assert "of 2026-12-23" in text and "schematic" in text


def test_netlists_named_extracted_or_schematic(tmp_path):
    run = make_run(tmp_path)
    (run / "netlists").mkdir()
    for name in ("kg_core.spice", "kg_bias.schematic.spice", "kg_dec.schematic.spice"):
        (run / "netlists" / name).write_text("* netlist\n")
    readme = tmp_path / "README.md"
    readme.write_text(f"{results.BEGIN}\n{results.END}\n")
    assert results.main(["--run", str(run), "--readme", str(readme)]) == 0
    text = readme.read_text()
    assert "extracted from the drawn layout (capacitance only): kg_core;" in text
    assert "schematic: kg_bias, kg_dec." in text


def test_two_runs_both_copied(tmp_path):
    one = make_run(tmp_path / "a")
    two = make_run(tmp_path / "b", TABLE.replace("Supply current", "Core area"))
    readme = tmp_path / "README.md"
    readme.write_text(f"{results.BEGIN}\n{results.END}\n")
    assert results.main(["--run", str(one), "--run", str(two), "--readme", str(readme)]) == 0
    text = readme.read_text()
    assert "| Supply current |" in text and "| Core area |" in text
    assert "no netlist recorded in the run folder" in text


def test_missing_table_fails_and_keeps_readme(tmp_path):
    readme = tmp_path / "README.md"
    before = f"{results.BEGIN}\nold\n{results.END}\n"
    readme.write_text(before)
    assert results.main(["--run", str(tmp_path / "none"), "--readme", str(readme)]) == 1
    assert readme.read_text() == before


def test_garbled_table_fails(tmp_path):
    run = make_run(tmp_path, "no table here\n")
    with pytest.raises(results.ResultsError, match="not a signoff results table"):
        results.read_table(run)


def test_markers_required(tmp_path):
    with pytest.raises(results.ResultsError, match="once each"):
        results.replace("no markers", "body")
    with pytest.raises(results.ResultsError, match="once each"):
        results.replace(f"{results.BEGIN}{results.END}{results.BEGIN}{results.END}", "body")
