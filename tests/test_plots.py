"""Datasheet plots of the pulse and the trim"""
import numpy as np
import pytest

from readout.plots import collect_offsets, read_offsets, read_pulse, run_corner
from readout.waveform import MeasurementError

TRIM_LOG = """trim bench: corner tt, seed 1
trim bench: code 20, residual +0.020 fC at 27 C
trim_code = 20
offset_at_trim_fc = 0.0195
offset_trimmed_fc = 0.0008
offset_trimmed_signed_fc = {trimmed}
offset_untrimmed_fc = {untrimmed}
"""


def sample(folder, name, untrimmed, trimmed):
    path = folder / name / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(TRIM_LOG.format(untrimmed=untrimmed, trimmed=trimmed))
    return path


# Name the corner of a run folder
@pytest.mark.parametrize("name, corner", [("tt_cdet_5.6e-11", "tt"), ("ss_cold_sample_12", "ss_cold"),
                                          ("ff_hot_cdet_5.6e-11", "ff_hot"), ("tt", "tt")])
def test_run_corner(name, corner):
    assert run_corner(name) == corner


@pytest.mark.parametrize("name", ["fs_cold_sample_1", "ttx_sample_1", "model"])
def test_run_corner_unknown_fails(name):
    with pytest.raises(MeasurementError):
        run_corner(name)


# Read the offsets of one trim sample
def test_offsets_are_read_with_their_signs(tmp_path):
    path = sample(tmp_path, "tt_sample_1", "-1.3867", "0.0008")
    assert read_offsets(path) == pytest.approx((-1.3867, 0.0008))
    path = sample(tmp_path, "tt_sample_2", "2.2895", "-0.1928")
    assert read_offsets(path) == pytest.approx((2.2895, -0.1928))


@pytest.mark.parametrize("drop", ["offset_untrimmed_fc", "offset_trimmed_signed_fc"])
def test_offsets_missing_line_fails(tmp_path, drop):
    path = sample(tmp_path, "tt_sample_1", "-1.3867", "0.0008")
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith(drop)))
    with pytest.raises(MeasurementError, match=drop):
        read_offsets(path)


@pytest.mark.parametrize("untrimmed, trimmed", [("-1.38.67", "0.0008"), ("nan", "0.0008"), ("-1.3867", ""),
                                                ("-1.3867", "0.0008 fC")])
def test_offsets_garbled_line_fails(tmp_path, untrimmed, trimmed):
    path = sample(tmp_path, "tt_sample_1", untrimmed, trimmed)
    with pytest.raises(MeasurementError, match="not a number|printed no"):
        read_offsets(path)


def test_offsets_without_a_log_fail(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_offsets(tmp_path / "tt_sample_1" / "command.log")


# Gather the offsets by corner
def test_offsets_are_gathered_by_corner_in_order(tmp_path):
    sample(tmp_path, "ff_hot_sample_1", "2.5", "0.1")
    sample(tmp_path, "tt_sample_1", "-1.0", "0.05")
    sample(tmp_path, "tt_sample_2", "1.5", "-0.02")
    sample(tmp_path, "ss_cold_sample_1", "-3.0", "-0.3")
    offsets = collect_offsets(tmp_path)
    assert list(offsets) == ["tt", "ss_cold", "ff_hot"]
    assert offsets["tt"][0] == pytest.approx([-1.0, 1.5])
    assert offsets["tt"][1] == pytest.approx([0.05, -0.02])
    assert offsets["ss_cold"] == (pytest.approx([-3.0]), pytest.approx([-0.3]))
    assert offsets["ff_hot"] == (pytest.approx([2.5]), pytest.approx([0.1]))


def test_empty_trim_folder_fails(tmp_path):
    with pytest.raises(MeasurementError, match="holds no"):
        collect_offsets(tmp_path)


def test_one_bad_sample_fails_the_folder(tmp_path):
    sample(tmp_path, "tt_sample_1", "-1.0", "0.05")
    sample(tmp_path, "tt_sample_2", "1.5", "abc")
    with pytest.raises(MeasurementError, match="tt_sample_2"):
        collect_offsets(tmp_path)


# Read a pulse file of the model bench
def write_pulse(path, rows, header="# time transistors"):
    path.write_text(header + "\n" + "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))
    return path


def test_pulse_is_read(tmp_path):
    time = np.linspace(0, 1.4e-6, 50)
    signal = np.sin(time / 1e-7)
    read_time, read_signal = read_pulse(write_pulse(tmp_path / "pulses.txt", np.column_stack([time, signal])))
    assert read_time == pytest.approx(time)
    assert read_signal == pytest.approx(signal)


TIME = np.linspace(0, 1.4e-6, 50)
GOOD = np.column_stack([TIME, np.ones(50)])


@pytest.mark.parametrize("rows", [
    pytest.param(None, id="missing"),
    pytest.param([], id="empty"),
    pytest.param(np.column_stack([TIME, TIME, TIME]), id="three_columns"),
    pytest.param(np.where(np.arange(50)[:, None] == 20, np.nan, GOOD), id="nan"),
    pytest.param(GOOD[[0, 2, 1] + list(range(3, 50))], id="backwards"),
])
def test_pulse_garbled_file_fails(tmp_path, rows):
    path = tmp_path / "pulses.txt"
    if rows is not None:
        write_pulse(path, rows)
    with pytest.raises(MeasurementError):
        read_pulse(path)


def test_pulse_with_a_word_fails(tmp_path):
    path = write_pulse(tmp_path / "pulses.txt", GOOD)
    path.write_text(path.read_text() + "1.5e-06 overflow\n")
    with pytest.raises(MeasurementError):
        read_pulse(path)
