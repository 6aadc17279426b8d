"""ENC against detector capacitance"""
import pytest

from readout import records
from readout.enc_curve import read_enc, run_detector
from readout.waveform import MeasurementError


# Read the ENC from a noise run's log
def test_enc_is_read_from_the_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("output_noise_v = 7.0223e-03\nvolts_per_electron = 1.8618e-06\nenc_e = 3.7717889538e+03\n")
    assert read_enc(log) == pytest.approx(3771.7889538)


def test_enc_keeps_the_last_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("enc_e = 1000\nenc_e = 2500\n")
    assert read_enc(log) == pytest.approx(2500)


@pytest.mark.parametrize("text", ["volts_per_electron = 1.8e-06\n", "enc_e = nan\n", "enc_e = 3.7.1e+03\n",
                                  "enc_e =\n", "enc_e = -3771\n", "enc_e = 0\n", ""])
def test_enc_missing_or_garbled_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(MeasurementError):
        read_enc(log)


def test_enc_without_a_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_enc(tmp_path / "run.log")


# Read the capacitance from a run folder's name
@pytest.mark.parametrize("name, expected", [("tt_cdet_5.6e-11", 56.0), ("ss_cold_cdet_0.0", 0.0),
                                            ("ff_hot_cdet_1.5e-10", 150.0), ("tt_cdet_2.5e-11", 25.0)])
def test_run_detector_from_the_folder(tmp_path, name, expected):
    assert run_detector(tmp_path / name) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("name", ["tt", "tt_cdet_", "tt_cdet_56p", "tt_vdd_1.2"])
def test_run_detector_garbled_fails(tmp_path, name):
    with pytest.raises(MeasurementError):
        run_detector(tmp_path / name)


# Take a missed row as a result past the specified point
class Finished:
    """What subprocess.run returns."""

    def __init__(self, code, text):
        self.returncode, self.stdout, self.stderr = code, text, ""


MISSED = ("noise tt cdet=1e-10: enc_e=5777.3\n"
       "row enc, missed on the schematic: 5777.253 e (at most 5000) at tt cdet=1e-10\n")


@pytest.fixture
def sweep(tmp_path, monkeypatch):
    (tmp_path / "spec" / "noise" / "tt_cdet_1e-10").mkdir(parents=True)

    def answer(code, text):
        monkeypatch.setattr(records.subprocess, "run", lambda *args, **kwargs: Finished(code, text))
    return tmp_path, answer


def test_missed_row_is_a_result_when_not_judged(sweep):
    folder, answer = sweep
    answer(1, MISSED)
    runs = records.simulate("noise", "tt", folder, log=lambda line: None, judged=False)
    assert [run.name for run in runs] == ["tt_cdet_1e-10"]
    with pytest.raises(MeasurementError, match="failed"):
        records.simulate("noise", "tt", folder, log=lambda line: None)


@pytest.mark.parametrize("code, text", [
    (1, "noise tt cdet=1e-10: the bench exited with 1; see run.log\nrow enc, missed on the schematic: 1 e\n"),
    (1, "row enc, not measured: no run gave enc_e\nrow enc_stretch, missed on the schematic: 1 e\n"),
    (1, "noise tt cdet=1e-10: enc_e=5777.3\n"),
    (2, MISSED),
])
def test_failed_run_fails_even_when_not_judged(sweep, code, text):
    folder, answer = sweep
    answer(code, text)
    with pytest.raises(MeasurementError, match="failed"):
        records.simulate("noise", "tt", folder, log=lambda line: None, judged=False)
