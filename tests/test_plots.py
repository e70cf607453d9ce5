import pytest

from binnacle import plots

HEADER = " frequency         tdm_db            tdm_ph            tcm_db            tcm_ph\n"


def test_loop_curves_read_columns(tmp_path):
    path = tmp_path / "ota_loop.txt"
    path.write_text(HEADER + " 1e3 60 -1 20 -2\n 1e6 20 -90 10 -95\n")
    frequency, dm_db, dm_phase, cm_db, cm_phase = plots.loop_curves(path)
    assert list(frequency) == [1e3, 1e6]
    assert list(dm_db) == [60, 20]
    assert list(cm_phase) == [-2, -95]


def test_loop_curves_missing_file_fails(tmp_path):
    with pytest.raises(RuntimeError):
        plots.loop_curves(tmp_path / "ota_loop.txt")


def test_loop_curves_wrong_header_fails(tmp_path):
    path = tmp_path / "ota_loop.txt"
    path.write_text(" frequency tdm_db tcm_db\n 1e3 60 20\n 1e6 20 10\n")
    with pytest.raises(RuntimeError):
        plots.loop_curves(path)


def test_loop_curves_short_or_garbled_table_fails(tmp_path):
    path = tmp_path / "ota_loop.txt"
    path.write_text(HEADER + " 1e3 60 -1 20 -2\n")
    with pytest.raises(RuntimeError):
        plots.loop_curves(path)
    path.write_text(HEADER + " 1e3 60 -1 20 -2\n 1e6 nan -90 10 -95\n")
    with pytest.raises(RuntimeError):
        plots.loop_curves(path)


def test_full_scale_sine_reads_zero_dbfs():
    import numpy
    samples = 227.5 + 227.5 * numpy.sin(2 * numpy.pi * 27 * numpy.arange(2048) / 2048)
    spectrum = plots.spectrum_dbfs(samples)
    assert spectrum[27] == pytest.approx(0.0, abs=1e-6)
    assert spectrum.argmax() == 27


def test_half_scale_sine_reads_minus_six_dbfs():
    import numpy
    samples = 227.5 + 113.75 * numpy.cos(2 * numpy.pi * 5 * numpy.arange(2048) / 2048)
    assert plots.spectrum_dbfs(samples)[5] == pytest.approx(-6.0206, abs=1e-3)


def test_tone_codes_need_every_conversion(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("".join(f"{227 + index % 3}\n" for index in range(2048)))
    assert plots.tone_codes(path).size == 2048
    path.write_text("".join(f"{227 + index % 3}\n" for index in range(2000)))
    with pytest.raises(RuntimeError):
        plots.tone_codes(path)
    with pytest.raises(RuntimeError):
        plots.tone_codes(tmp_path / "none.txt")
