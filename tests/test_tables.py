import pytest

from binnacle import tables

CSV = "row,where,value,unit,netlist\nota_dc_gain,tt,73.658,dB,schematic\nota_dc_gain,ff_hot,70.4121,dB,schematic\n"


def test_tables_name_their_runs(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(CSV)
    out = tmp_path / "figures.rst"
    tables.write_rst([("Extracted OTA", "signoff run", "CI run of commit abc1234", path)], out)
    text = out.read_text()
    assert "From ``signoff run``, CI run of commit abc1234." in text
    assert "73.66" in text and "70.41" in text


def test_a_table_without_its_run_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(CSV)
    with pytest.raises(RuntimeError):
        tables.write_rst([("Extracted OTA", "signoff run", " ", path)], tmp_path / "figures.rst")


def test_an_unknown_corner_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(CSV.replace("ff_hot", "nokit_corner"))
    with pytest.raises(RuntimeError):
        tables.figures(path)
