import re
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_plots
from test_post import write_table

# loop gain of the synthetic run: DC gain and two poles, with the second pole moved per corner
DC_GAIN = 2000.0
FIRST_POLE = 2e3
SECOND_POLES = {"tt": 8e6, "ss_hot": 6e6, "ff_hot": 11e6}


def known_gain(frequency, second_pole):
    s = 1j * np.asarray(frequency)
    return DC_GAIN / ((1 + s / FIRST_POLE) * (1 + s / second_pole))


def known_margin(second_pole):
    unity = brentq(lambda f: abs(known_gain(f, second_pole)) - 1, 1e3, 1e9)
    return 180 + np.degrees(np.angle(known_gain(unity, second_pole)))


def write_loop(folder, gain):
    # equal voltage and current ratios of 2T + 1 give T back through middlebrook
    frequency = np.logspace(1, 9, 321)
    ratio = 2 * gain(frequency) + 1
    write_table(folder / "loop_0v8_v.txt", "frequency", frequency,
                {"v(vx)": -ratio, "v(vy)": np.ones(frequency.size, complex)})
    write_table(folder / "loop_0v8_i.txt", "frequency", frequency,
                {"i(vinj)": -1 / (ratio + 1), "v(vx)": np.zeros(frequency.size, complex)})


def write_settle(folder, tau):
    time = np.arange(0, 20e-6, 2e-9)
    output = np.full(time.size, 0.8)
    stimulus = np.full(time.size, 0.35)
    level = 0.8
    for number, size in enumerate([0.5, -0.5, -0.5, 0.5]):
        edge = 4e-6 * (number + 1)
        after = time >= edge
        output[after] = level + size * (1 - np.exp(-(time[after] - edge) / tau))
        stimulus[after] = 0.35 - (level + size - 0.8) / 2
        level += size
    write_table(folder / "settle.txt", "time", time, {"v(vout)": output, "v(sig)": stimulus})


def write_noise(folder, floor):
    frequency = np.logspace(1, 6, 251)
    density = floor * np.sqrt(1 + 1e4 / frequency)
    write_table(folder / "noise_density.txt", "frequency", frequency,
                {"inoise_spectrum": density, "onoise_spectrum": 2 * density})


def write_startup(folder, tau):
    time = np.arange(0, 35e-6, 2e-9)
    output = np.where(time < 5e-6, 0.35, 0.8 - 0.45 * np.exp(-(time - 5e-6) / tau))
    pd = np.where(time < 5e-6, 1.8, 0.0)
    write_table(folder / "startup.txt", "time", time, {"v(vout)": output, "v(pd)": pd})


@pytest.fixture
def run(tmp_path):
    spec = tmp_path / "spec"
    for number, corner in enumerate(datasheet_plots.CORNERS):
        for bench in datasheet_plots.BENCHES:
            (spec / bench / corner).mkdir(parents=True)
        if corner in SECOND_POLES:
            write_loop(spec / "loop" / corner, lambda f, pole=SECOND_POLES[corner]: known_gain(f, pole))
        write_settle(spec / "settle" / corner, 40e-9 + 10e-9 * number)
        write_noise(spec / "noise" / corner, 50e-9 + 2e-9 * number)
        write_startup(spec / "startup" / corner, 80e-9 + 10e-9 * number)
    return spec


def legend_margins(figure):
    margins = {}
    for text in figure.axes[0].get_legend().get_texts():
        corner, margin = re.fullmatch(r"(\w+), PM ([-\d.]+) deg", text.get_text()).groups()
        margins[corner] = float(margin)
    return margins


def test_legend_gives_each_corners_phase_margin(run):
    folders = {bench: run for bench in datasheet_plots.BENCHES}
    figure = datasheet_plots.loop_plot(folders, "test run")
    margins = legend_margins(figure)
    assert set(margins) == set(SECOND_POLES)
    for corner, pole in SECOND_POLES.items():
        assert margins[corner] == pytest.approx(known_margin(pole), abs=0.1)


def test_slowest_corner_is_drawn_against_typical(run):
    folders = {bench: run for bench in datasheet_plots.BENCHES}
    figure = datasheet_plots.settle_plot(folders, "test run")
    labels = [text.get_text() for text in figure.axes[0].get_legend().get_texts()]
    assert [label.split(",")[0] for label in labels] == ["tt", "ff_cold"]


def test_every_plot_is_written_and_names_the_run(run, tmp_path):
    output = tmp_path / "doc"
    assert datasheet_plots.main([str(run), "signoff run on commit abc1234", str(output)]) == 0
    for name in datasheet_plots.PLOTS:
        assert (output / name).stat().st_size > 1000
    figure = datasheet_plots.noise_plot({bench: run for bench in datasheet_plots.BENCHES}, "run xyz")
    assert "run xyz" in figure.texts[0].get_text()


def test_bench_folder_can_come_from_its_own_run(run, tmp_path):
    separate = tmp_path / "driver.sim.noise" / "spec"
    (separate / "noise").mkdir(parents=True)
    (run / "noise").rename(separate / "noise")
    output = tmp_path / "doc"
    assert datasheet_plots.main([str(run), "label", str(output), "--noise", str(separate)]) == 0


def test_missing_table_fails_and_names_it(run, tmp_path, capsys):
    (run / "loop" / "ss_hot" / "loop_0v8_i.txt").unlink()
    assert datasheet_plots.main([str(run), "label", str(tmp_path / "doc")]) == 1
    error = capsys.readouterr().err
    assert "loop_gain.png" in error
    assert "ss_hot/loop_0v8_i.txt: no such table" in error


def test_missing_corner_fails_and_names_it(run, tmp_path, capsys):
    (run / "startup" / "ss_hot" / "startup.txt").unlink()
    (run / "startup" / "ss_hot").rmdir()
    assert datasheet_plots.main([str(run), "label", str(tmp_path / "doc")]) == 1
    assert "no startup run at corner ss_hot" in capsys.readouterr().err
