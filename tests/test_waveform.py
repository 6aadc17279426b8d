"""Waveform files and run logs"""
import numpy as np
import pytest

from readout.waveform import MeasurementError, figure, read_figures, read_wrdata


def write(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


# Read two signals back
def test_read_two_signals(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write(tmp_path / "out.txt", [(moment, 2 * moment, moment, -moment) for moment in time])
    read_time, (first, second) = read_wrdata(tmp_path / "out.txt", 2)
    assert read_time == pytest.approx(time)
    assert first == pytest.approx(2 * time)
    assert second == pytest.approx(-time)


# Refuse broken files
@pytest.mark.parametrize("text, message", [
    ("0 1\n1e-9 2\nnot numbers\n", "not a row"),
    ("0 1\n1e-9 2 3\n2e-9 2\n", "columns"),
    ("0 1\n1e-9 nan\n2e-9 2\n", "finite"),
    ("0 1\n2e-9 2\n1e-9 3\n", "backwards"),
    ("0 1\n", "too few"),
])
def test_broken_files_fail(tmp_path, text, message):
    (tmp_path / "out.txt").write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(tmp_path / "out.txt", 1)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_wrdata(tmp_path / "none.txt", 1)
    with pytest.raises(MeasurementError, match="missing"):
        read_figures(tmp_path / "none.log")


# Read printed figures
def test_read_figures(tmp_path):
    (tmp_path / "run.log").write_text("gain_mv_per_fc = 3.25\nnoise line\nthreshold_mv  =  1.6e1\n"
                                      "gain_mv_per_fc = 3.5\nbad = 1.0 2.0\n")
    values = read_figures(tmp_path / "run.log")
    assert figure(values, "gain_mv_per_fc") == 3.5
    assert figure(values, "threshold_mv") == 16.0
    assert "bad" not in values
    with pytest.raises(MeasurementError, match="no settle_us"):
        figure(values, "settle_us")
    with pytest.raises(MeasurementError, match="not finite"):
        figure({"x": float("inf")}, "x")


def test_read_figures_keeps_a_garbled_value_as_not_a_number(tmp_path):
    (tmp_path / "run.log").write_text("enc_e = nan\ngain_mv_per_fc = 3.1.2\nwidth_ns = 25.0\n")
    values = read_figures(tmp_path / "run.log")
    assert figure(values, "width_ns") == 25.0
    for name in ("enc_e", "gain_mv_per_fc"):
        with pytest.raises(MeasurementError, match="not a number"):
            figure(values, name)
