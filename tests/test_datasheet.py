"""kedgegain.datasheet: its readers refuse what they cannot use."""
from pathlib import Path

import pytest

from kedgegain import datasheet as ds


def _gain_log(tmp_path: Path, corner: str, gains):
    d = tmp_path / "spec" / "gain" / corner
    d.mkdir(parents=True)
    (d / "post.log").write_text("".join(f"gain_db = {g}\ngain_err_db = 0\n" for g in gains))


def test_gains_by_code_reads_each_code(tmp_path):
    _gain_log(tmp_path, "tt", [-2 + 2 * c - 0.05 for c in range(8)])
    g = ds.gains_by_code(tmp_path, "tt")
    assert sorted(g) == list(range(8))
    assert g[7] == pytest.approx(11.95)


def test_gains_by_code_refuses_a_missing_or_doubled_code(tmp_path):
    _gain_log(tmp_path, "tt", [-2 + 2 * c for c in [0, 1, 2, 3, 4, 5, 6, 6]])
    with pytest.raises(ds.DatasheetError):
        ds.gains_by_code(tmp_path, "tt")


def test_montecarlo_table_needs_every_corner(tmp_path):
    head = "| corner | " + " | ".join(f"code {c}" for c in range(8)) + " | yield |"
    sep = "|---" * 10 + "|"
    row = "| tt | " + " | ".join("-0.050 / 0.0200 / -0.110..+0.010" for _ in range(8)) + " | 100 % |"
    p = tmp_path / "mc.md"
    p.write_text("\n".join([head, sep, row]) + "\n")
    with pytest.raises(ds.DatasheetError):
        ds.montecarlo_codes(p)
    p.write_text("\n".join([head, sep] + [row.replace("| tt |", f"| {c} |") for c in ds.CORNERS]) + "\n")
    m = ds.montecarlo_codes(p)
    assert m["fs_hot"][3] == (-0.05, 0.02, -0.11, 0.01)


def test_values_refuses_a_missing_table(tmp_path):
    with pytest.raises(ds.DatasheetError):
        ds.values(tmp_path)
