import importlib.util
import pathlib
import shutil
import subprocess
import sys

import pytest

HERE = pathlib.Path(__file__).resolve().parent
CASES = HERE / "cases"
SCRIPT = HERE.parent / "doc" / "curves.py"
spec = importlib.util.spec_from_file_location("curves", SCRIPT)
curves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(curves)

PICTURES = ("curves_onetone.png", "curves_imd3.png", "curves_amam.png", "curves_trim.png")


@pytest.fixture
def inputs(tmp_path):
    """A copy of the small run and a records folder, to be spoilt by each test."""
    run = tmp_path / "run"
    shutil.copytree(CASES / "curves_run", run)
    records = tmp_path / "records"
    records.mkdir()
    shutil.copy(CASES / "curves_imd3.csv", records / "model_imd3.csv")
    shutil.copy(CASES / "curves_amam.csv", records / "model_amam.csv")
    return run, records, tmp_path / "out"


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")


def test_good_set_draws_every_picture(inputs):
    run, records, out = inputs
    curves.main(run, records, out)
    for name in PICTURES:
        path = out / name
        assert png_size(path) == (640, 420)
        assert path.stat().st_size < 120_000


def test_sample_counts(inputs):
    run, _, _ = inputs
    sets = curves.trim_sets(run)
    assert len(sets["iq_trim"]) == 4
    assert len(sets["iq_untrimmed"]) == 4


def test_missing_onetone_file_fails(inputs):
    run, records, out = inputs
    (run / "spec" / "onetone" / "ss_2v3_m40c" / "onetone.csv").unlink()
    result = subprocess.run([sys.executable, str(SCRIPT), str(run), str(records), str(out)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stderr.count("\n") == 1
    assert "ss_2v3_m40c/onetone.csv: no such file" in result.stderr
    assert not out.exists()


def test_corner_without_any_sweep_fails(inputs):
    run, records, out = inputs
    shutil.rmtree(run / "spec" / "onetone" / "ff_2v7_105c_vdd_2.3")
    with pytest.raises(curves.CurveError, match="ff_2v7_105c/onetone.csv: no such file"):
        curves.main(run, records, out)


def test_garbled_number_fails(inputs):
    run, records, out = inputs
    shutil.copy(CASES / "curves_imd3_garbled.csv", records / "model_imd3.csv")
    with pytest.raises(curves.CurveError, match=r"model_imd3.csv, line 5, total_output_dbm: '7.9O0'"):
        curves.main(run, records, out)


def test_values_without_trim_rows_fail(inputs):
    run, records, out = inputs
    shutil.copy(CASES / "curves_values_no_trim.csv", run / "spec" / "values.csv")
    with pytest.raises(curves.CurveError, match="values.csv: no iq_trim rows"):
        curves.main(run, records, out)
    assert not out.exists()


def test_missing_column_fails(inputs):
    run, records, out = inputs
    path = run / "spec" / "onetone" / "tt_2v5_27c" / "onetone.csv"
    path.write_text(path.read_text().replace("pae_pct", "pae"))
    with pytest.raises(curves.CurveError, match="tt_2v5_27c/onetone.csv: no column pae_pct"):
        curves.main(run, records, out)
