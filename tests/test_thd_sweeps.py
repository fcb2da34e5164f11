import csv
import json
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import thd_sweeps
from lipzero.spicedata import MeasureError
from test_model import base
from test_post import write_table

ROOT = Path(__file__).resolve().parents[1]
SUFFIXES = {"n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(field):
    if field[-1] in SUFFIXES:
        return float(field[:-1]) * SUFFIXES[field[-1]]
    return float(field)


def tran_settings(text):
    fields = re.search(r"^tran (\S+) (\S+) (\S+) (\S+)$", text, re.M).groups()
    return tuple(number(field) for field in fields)


def test_deck_keeps_the_extracted_core():
    text = thd_sweeps.deck("tt", 1.0, 10e3)
    includes = re.findall(r"^\.include (\S+)", text, re.M | re.I)
    assert includes == ["header.spice", "cells.spice"]
    assert ".subckt ota " in text and ".subckt driver " in text
    assert ".subckt core " not in text


def test_deck_drives_a_quarter_of_the_output_swing():
    text = thd_sweeps.deck("tt", 1.2, 10e3)
    assert re.search(r"^vsig sig 0 dc 0.35 sin\(0.35 0.3 10000\)$", text, re.M)


def test_deck_matches_the_thd_bench_at_10_khz():
    bench = (ROOT / "benches" / "thd.sp").read_text()
    text = thd_sweeps.deck("tt", 1.0, 10e3)
    options = re.compile(r"^\.options .*$", re.M)
    assert options.search(text).group() == options.search(bench).group()
    assert tran_settings(text)[3] == pytest.approx(tran_settings(bench)[3])


@pytest.mark.parametrize("frequency", [1e3, 10e3, 100e3])
def test_step_scales_with_the_period(frequency):
    step, stop, start, maximum = tran_settings(thd_sweeps.deck("ff_hot", 1.0, frequency))
    period = 1 / frequency
    assert step == pytest.approx(period / 10000)
    assert maximum == pytest.approx(period / 10000)
    assert stop == pytest.approx(3 * period)
    assert start == 0


def spot_table(folder, frequency, amplitude, second=0.0):
    period = 1 / frequency
    time = np.arange(0, 3 * period + period / 20000, period / 10000)
    phase = 2 * np.pi * frequency * time
    output = 0.8 + amplitude * np.sin(phase) + second * np.sin(2 * phase)
    write_table(folder / "thd.txt", "time", time, {"v(vout)": output})


def test_spot_thd_of_a_known_harmonic(tmp_path):
    spot_table(tmp_path, 1e3, 0.5, second=0.5e-4)
    assert thd_sweeps.spot_thd(tmp_path, 1.0, 1e3) == pytest.approx(-80, abs=0.01)


def test_spot_check_at_the_wrong_amplitude_fails(tmp_path):
    spot_table(tmp_path, 100e3, 0.25)
    with pytest.raises(MeasureError, match="output amplitude"):
        thd_sweeps.spot_thd(tmp_path, 1.0, 100e3)


def test_both_sweeps_hold_their_spot_checks():
    model, spots = thd_sweeps.sweep_points()
    assert len(model) == 24
    assert {(a, f) for sweep, a, f in spots if sweep == "amplitude"} == {(0.2, 1e4), (1.0, 1e4), (1.2, 1e4)}
    assert {(a, f) for sweep, a, f in spots if sweep == "frequency"} == {(1.0, 1e3), (1.0, 1e4), (1.0, 1e5)}


@pytest.mark.parametrize("transistors, miss", [(-80.0, "no"), (-82.9, "no"), (-83.1, "yes"), (-76.5, "yes")])
def test_miss_beyond_3_db(transistors, miss):
    row = thd_sweeps.spot_row("amplitude", "tt", 1.0, 10e3, transistors, -80.0)
    assert row["miss"] == miss
    assert row["difference_db"] == pytest.approx(transistors + 80.0)


def sample_rows():
    rows = [thd_sweeps.model_row(sweep, corner, a, f, -90.0 - a)
            for corner in thd_sweeps.CORNERS for sweep, a, f in thd_sweeps.sweep_points()[0]]
    rows.append(thd_sweeps.spot_row("amplitude", "tt", 1.0, 10e3, -91.5, -91.0))
    rows.append(thd_sweeps.spot_row("frequency", "ff_hot", 1.0, 100e3, -70.0, -85.0))
    return rows


def test_csv_keeps_a_miss_and_names_the_run(tmp_path):
    path = tmp_path / "thd_sweeps.csv"
    thd_sweeps.write_csv(path, sample_rows(), "signoff run on commit abc1234")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("#")
    assert "signoff run on commit abc1234" in lines[0] and "scripts/thd_sweeps.py" in lines[0]
    records = list(csv.DictReader(lines[1:]))
    assert list(records[0]) == thd_sweeps.COLUMNS
    spots = [record for record in records if record["source"] == "transistors"]
    assert [record["miss"] for record in spots] == ["no", "yes"]
    assert float(spots[1]["difference_db"]) == pytest.approx(15.0)
    assert records[0]["model_thd_dbc"] == ""


def test_plot_marks_a_miss(tmp_path):
    path = tmp_path / "thd_sweeps.png"
    thd_sweeps.plot(path, sample_rows(), "label")
    assert path.stat().st_size > 1000


def test_model_run_without_parameters_fails(tmp_path):
    for corner in thd_sweeps.CORNERS:
        folder = tmp_path / "model" / corner
        folder.mkdir(parents=True)
        for name in ["header.spice", "cells.spice"]:
            (folder / name).write_text("*\n")
    with pytest.raises(MeasureError, match="no parameters.json from the model bench"):
        thd_sweeps.model_folders(tmp_path, "model")


# made-up parameters that only have to be valid for the model's API
PARAMETERS = base()


def model_run(spec):
    folder = spec / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "parameters.json").write_text(json.dumps(PARAMETERS))
    for name in ["header.spice", "cells.spice"]:
        (folder / name).write_text("*\n")


def test_sweeps_call_the_model_and_keep_a_miss(tmp_path, monkeypatch, capsys):
    model = pytest.importorskip("lipzero.model")
    model_run(tmp_path / "spec")
    monkeypatch.setattr(thd_sweeps, "CORNERS", ["tt"])
    monkeypatch.setattr(thd_sweeps, "AMPLITUDES", np.array([0.2, 1.0]))
    monkeypatch.setattr(thd_sweeps, "FREQUENCIES", np.array([1e3, 10e3]))
    monkeypatch.setattr(thd_sweeps, "SPOT_AMPLITUDES", [0.2])
    monkeypatch.setattr(thd_sweeps, "SPOT_FREQUENCIES", [1e3])
    parameters = model.load_parameters(tmp_path / "spec" / "model" / "tt" / "parameters.json")
    expected = model.thd_dbc(parameters, amplitude_vpp=0.2, frequency_hz=10e3)
    transistors = {(0.2, 10e3): expected + 1.0, (1.0, 1e3): -20.0}
    monkeypatch.setattr(thd_sweeps, "run_spot_check",
                        lambda folder, work, corner, a, f: (transistors[a, f], 0.0))

    output = tmp_path / "doc"
    assert thd_sweeps.main([str(tmp_path / "spec"), "label", str(output)]) == 0
    records = list(csv.DictReader(output.joinpath("thd_sweeps.csv").read_text().splitlines()[1:]))
    assert len([record for record in records if record["source"] == "model"]) == 4
    spots = {record["sweep"]: record for record in records if record["source"] == "transistors"}
    assert float(spots["amplitude"]["model_thd_dbc"]) == pytest.approx(expected, abs=0.01)
    assert spots["amplitude"]["miss"] == "no"
    assert spots["frequency"]["miss"] == "yes"
    assert (output / "thd_sweeps.png").is_file()
    assert "1 spot checks miss the model" in capsys.readouterr().out


def test_sweeps_need_the_model(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(sys.modules, "lipzero.model", None)
    assert thd_sweeps.main([str(tmp_path), "label", str(tmp_path / "doc")]) == 1
    assert "error model cannot be imported" in capsys.readouterr().err
