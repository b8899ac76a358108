"""kedgegain.offset_shares: reading the bench it is compared with, and the comparison itself."""

import math

import pytest

from kedgegain import gmid
from kedgegain import offset_shares as osh

HEADER = "row,where,value,unit,netlist\n"


def make_run(tmp_path, where="tt, sigma of 300 samples", value="11.3",
             netlists=("kg_core.schematic.spice", "kg_bias.schematic.spice")):
    """A signoff sim run folder: spec/values.csv and the netlists/ it names."""
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(
        HEADER + f'offset_sigma,"{where}",{value},mV,schematic\n')
    if netlists is not None:
        (run / "netlists").mkdir()
        for name in netlists:
            (run / "netlists" / name).write_text("* netlist\n")
    return run / "spec" / "values.csv"


def test_schematic_bench_is_read(tmp_path):
    bench = osh.bench_sigma(make_run(tmp_path))
    assert bench == {"value": 11.3, "where": "tt, sigma of 300 samples", "n": 300}


def test_no_bench_is_none():
    assert osh.bench_sigma(None) is None


def test_extracted_core_is_refused(tmp_path):
    # signoff writes "schematic" in values.csv as soon as any block is a schematic; the extracted
    # core shows only in netlists/ (kg_core.spice beside the others' .schematic.spice)
    path = make_run(tmp_path, netlists=("kg_core.spice", "kg_bias.schematic.spice"))
    with pytest.raises(gmid.SimulationError, match="kg_core extracted"):
        osh.bench_sigma(path)


def test_unknown_netlists_are_refused(tmp_path):
    with pytest.raises(gmid.SimulationError, match="no netlists/ folder"):
        osh.bench_sigma(make_run(tmp_path, netlists=None))
    with pytest.raises(gmid.SimulationError, match="no netlist in it"):
        osh.bench_sigma(make_run(tmp_path / "empty", netlists=()))


def test_row_and_sample_count_are_required(tmp_path):
    path = make_run(tmp_path, where="tt")
    with pytest.raises(gmid.SimulationError, match="no sample count"):
        osh.bench_sigma(path)
    path.write_text(HEADER + 'step_sigma,"tt, sigma of 30 samples",0.007,dB,schematic\n')
    with pytest.raises(gmid.SimulationError, match="no offset_sigma row"):
        osh.bench_sigma(path)


def test_sigma_interval_is_the_chi_square_one():
    # 30 samples: 29 degrees of freedom, chi2 quantiles 16.047 and 45.722
    lo, hi = osh.sigma_interval(10.0, 30)
    assert lo == pytest.approx(10.0 * math.sqrt(29 / 45.722), rel=1e-4)
    assert hi == pytest.approx(10.0 * math.sqrt(29 / 16.047), rel=1e-4)
    lo300, hi300 = osh.sigma_interval(10.0, 300)
    assert lo < lo300 < 10.0 < hi300 < hi
    assert hi300 / lo300 < 1.2 < hi / lo
    with pytest.raises(ValueError):
        osh.sigma_interval(1.0, 1)


def test_comparison_inside_and_outside():
    # the figures of the design notes: a sum of 12.09 mV against 30 samples at 8.06 mV lies
    # outside (interval 6.42-10.84 mV); against 300 samples at 12.27 mV it lies inside
    out = osh.comparison(12.09, {"value": 8.06, "where": "tt, sigma of 30 samples", "n": 30})
    assert "6.42–10.84 mV" in out and "lies outside it" in out
    out = osh.comparison(12.09, {"value": 12.27, "where": "tt, sigma of 300 samples", "n": 300})
    assert "lies inside it." in out and "--schematic" in out
    assert "not compared" in osh.comparison(12.09, None)
