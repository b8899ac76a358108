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


# ---- the supply and common-mode rejection section's readers

def _code_log(path: Path, stem: str, freqs, value=lambda c, f: -100.0 - c, extra: str = ""):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = []
    for c in range(8):
        lines.append(f"{stem} code {c}: pins read code {c}")
        for f in freqs:
            lines.append(f"{stem}_c{c}_{f}_db = {value(c, f)}")
        for f in freqs:
            lines.append(f"{stem}_db = {value(c, f)}")
    path.write_text("\n".join(lines) + "\n" + extra)


def test_code_figures_reads_every_code_and_frequency(tmp_path):
    log = tmp_path / "run.log"
    _code_log(log, "psrr", ds.PSRR_FREQS, lambda c, f: -150.0 + 2 * c + (40 if f == "100k" else 0))
    g = ds.code_figures(log, "psrr", ds.PSRR_FREQS)
    assert sorted(g) == list(range(8))
    assert g[7] == {"1k": pytest.approx(-136.0), "100k": pytest.approx(-96.0)}


def test_code_figures_refuses_a_missing_doubled_or_unreadable_figure(tmp_path):
    log = tmp_path / "run.log"
    _code_log(log, "psrr", ds.PSRR_FREQS)
    text = log.read_text()
    log.write_text(text.replace("psrr_c5_100k_db = -105.0\n", ""))
    with pytest.raises(ds.DatasheetError):
        ds.code_figures(log, "psrr", ds.PSRR_FREQS)
    log.write_text(text + "psrr_c3_1k_db = -103.0\n")
    with pytest.raises(ds.DatasheetError):
        ds.code_figures(log, "psrr", ds.PSRR_FREQS)
    log.write_text(text.replace("psrr_c2_1k_db = -102.0", "psrr_c2_1k_db = none"))
    with pytest.raises(ds.DatasheetError):
        ds.code_figures(log, "psrr", ds.PSRR_FREQS)
    with pytest.raises(ds.DatasheetError):
        ds.code_figures(tmp_path / "absent.log", "psrr", ds.PSRR_FREQS)


def _sample(run: Path, k: int, mismatch: bool = True, seed=None):
    d = run / "spec" / "psrr" / f"tt_sample_{k}"
    d.mkdir(parents=True)
    (d / "run.sp").write_text(f"* run at tt\n.param MC_MM_SWITCH={int(mismatch)}\n"
                              f".option seed={k if seed is None else seed} \n.temp 27\n")
    _code_log(d / "run.log", "psrr", ds.PSRR_FREQS, lambda c, f: -60.0 - k)
    return d


def test_sample_runs_in_seed_order(tmp_path):
    for k in (3, 1, 2, 10):
        _sample(tmp_path, k)
    (tmp_path / "spec" / "psrr" / "tt").mkdir()            # the nominal run: not a sample
    runs = ds.sample_runs(tmp_path, "psrr", "tt")
    assert [k for k, _ in runs] == [1, 2, 3, 10]
    assert runs[-1][1].name == "tt_sample_10"


def test_sample_runs_refuse_no_mismatch_a_shared_seed_or_no_folder(tmp_path):
    with pytest.raises(ds.DatasheetError):
        ds.sample_runs(tmp_path, "psrr", "tt")
    _sample(tmp_path / "a", 1)
    _sample(tmp_path / "a", 2, mismatch=False)
    with pytest.raises(ds.DatasheetError):
        ds.sample_runs(tmp_path / "a", "psrr", "tt")
    _sample(tmp_path / "b", 1)
    _sample(tmp_path / "b", 2, seed=1)
    with pytest.raises(ds.DatasheetError):
        ds.sample_runs(tmp_path / "b", "psrr", "tt")
    (tmp_path / "c" / "spec" / "psrr" / "tt").mkdir(parents=True)
    with pytest.raises(ds.DatasheetError):
        ds.sample_runs(tmp_path / "c", "psrr", "tt")


def test_spread_mean_sigma_worst():
    mean, sig, worst = ds.spread([-70.0, -60.0, -65.0])
    assert mean == pytest.approx(-65.0)
    assert sig == pytest.approx(5.0)
    assert worst == -60.0
    with pytest.raises(ds.DatasheetError):
        ds.spread([-70.0])


def _netlists(run: Path, names):
    (run / "netlists").mkdir(parents=True, exist_ok=True)
    for n in names:
        (run / "netlists" / n).write_text("*\n")


def test_netlist_word(tmp_path):
    _netlists(tmp_path / "x", ["kg_core.spice", "kg_bias.schematic.spice"])
    _netlists(tmp_path / "s", ["kg_core.schematic.spice", "kg_bias.schematic.spice"])
    assert ds.netlist_word(tmp_path / "x") == "extracted core"
    assert ds.netlist_word(tmp_path / "s") == "schematic"
    with pytest.raises(ds.DatasheetError):
        ds.netlist_word(tmp_path / "none")


def _values(run: Path, lines):
    (run / "spec").mkdir(parents=True, exist_ok=True)
    (run / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},dB,schematic\n" for r, w, v in lines))


def _rejection_runs(tmp_path: Path, worst_tt=-110.0):
    run, core = tmp_path / "kedgegain", tmp_path / "kg_core"
    _netlists(run, ["kg_core.schematic.spice"])
    _netlists(core, ["kg_core.spice"])
    rows = []
    for corner in ds.CORNERS:
        val = (lambda c, f: -150.0 + 2 * c + (40 if f == "100k" else 0)) if corner != "tt" else \
              (lambda c, f: worst_tt if (c, f) == (7, "100k") else -150.0)
        _code_log(run / "spec" / "psrr" / corner / "run.log", "psrr", ds.PSRR_FREQS, val)
        rows += [("supply_rejection", corner, val(c, f)) for c in range(8) for f in ds.PSRR_FREQS]
    _values(run, rows)
    crows = []
    for corner in ("tt", "ss_cold", "ff_hot"):
        _code_log(core / "spec" / "core_cmdm" / corner / "run.log", "cmdm", ds.CMDM_FREQS)
        crows += [("core_symmetry", corner, -100.0 - c) for c in range(8) for _ in ds.CMDM_FREQS]
    _values(core, crows)
    return run, core


def test_rejection_section_says_a_missing_sample_run(tmp_path):
    run, core = _rejection_runs(tmp_path)
    lines = []
    ds.add_rejection(lines.append, ds.values(run), run, ds.values(core), core, tmp_path / "absent")
    text = "\n".join(lines)
    assert "absent is missing" in text and "no figure" in text
    assert "[schematic; kedgegain run]" in text and "[extracted core; kg_core run]" in text
    assert "worst -96.0 dB at ss_cold" in text
    assert "| 7 | -150.0 dB | -136.0 dB |" in text


def test_rejection_section_gives_each_codes_spread(tmp_path):
    run, core = _rejection_runs(tmp_path)
    samples = tmp_path / "psrr_samples"
    for k in (1, 2, 3):
        _sample(samples, k)
    _netlists(samples, ["kg_core.schematic.spice"])
    _values(samples, [])
    lines = []
    ds.add_rejection(lines.append, ds.values(run), run, ds.values(core), core, samples)
    text = "\n".join(lines)
    assert "3 fixed-seed mismatch samples at tt (seeds 1–3" in text
    assert "| 0 | -62.0 dB | 1.0 dB | -61.0 dB | -62.0 dB | 1.0 dB | -61.0 dB |" in text
    assert "within the -60 dB" in text


def test_rejection_section_refuses_logs_that_miss_the_rows_worst(tmp_path):
    run, core = _rejection_runs(tmp_path)
    log = run / "spec" / "psrr" / "tt" / "run.log"
    log.write_text(log.read_text().replace("psrr_c7_100k_db = -110.0", "psrr_c7_100k_db = -150.0"))
    with pytest.raises(ds.DatasheetError):
        ds.add_rejection([].append, ds.values(run), run, ds.values(core), core, tmp_path / "absent")


def test_crossing_run_reads_date_and_commit(tmp_path):
    f = tmp_path / "crossings.md"
    f.write_text("Generated by crossings/run.py (make crossings) on 2026-12-23 21:32, at commit 45a301e; "
                 "do not edit.\n\n# Crossings run\n")
    assert ds.crossing_run(f) == ("2026-12-23", "45a301e")


def test_crossing_run_refuses_a_file_without_its_header(tmp_path):
    f = tmp_path / "crossings.md"
    f.write_text("# Crossings run\n")
    with pytest.raises(ds.DatasheetError):
        ds.crossing_run(f)
