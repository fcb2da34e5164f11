import numpy as np
import pytest

from lipzero import post
from lipzero.loopgain import crossover, middlebrook
from lipzero.spicedata import MeasureError, read_table
from smallsignal import expected, solve

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def write_table(path, scale_name, scale, columns):
    """A table in the layout of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    names, data = [scale_name], [scale]
    for name, values in columns.items():
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    lines = [" ".join(f"{name:<18}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in np.array(data).T]
    path.write_text("\n".join(lines) + "\n")


def figures(capsys):
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed.setdefault(name, []).append(float(value))
    return printed


def test_loop_figures(tmp_path, capsys):
    frequency = np.logspace(1, 9, 321)
    levels = dict(zip(post.LOOP_LEVELS, [2.0e3, 3.3e3, 5.0e3]))
    wanted = {}
    for level, rz in levels.items():
        runs = solve(frequency, rz=rz)
        write_table(tmp_path / f"loop_{level}_v.txt", "frequency", frequency,
                    {"v(vx)": runs["v"]["vx"], "v(vy)": runs["v"]["vy"]})
        write_table(tmp_path / f"loop_{level}_i.txt", "frequency", frequency,
                    {"i(vinj)": runs["i"]["i(vinj)"], "v(vx)": runs["i"]["vx"],
                     "v(n_v1)": runs["i"]["v1"], "v(n_vc)": runs["i"]["vc"]})
        write_table(tmp_path / f"loop_{level}_n.txt", "frequency", frequency,
                    {"v(vx)": runs["n"]["vx"], "v(inn)": runs["n"]["vn"], "v(n_v1)": runs["n"]["v1"],
                     "v(n_vc)": runs["n"]["vc"], "i(vcc)": -2j * np.pi * frequency * 1.94e-12})
        write_table(tmp_path / f"loop_{level}_s.txt", "frequency", frequency,
                    {"v(vx)": runs["s"]["vx"], "v(inn)": runs["s"]["vn"], "v(n_v1)": runs["s"]["v1"],
                     "v(n_vc)": runs["s"]["vc"]})
        load = -runs["i"]["i(vinj)"]
        fc = crossover(frequency, middlebrook(-runs["v"]["vx"] / runs["v"]["vy"], -(load - 1) / load))
        wanted[level] = abs(expected(fc, rz=rz)[2])

    post.loop(tmp_path)
    printed = figures(capsys)
    assert len(printed["pm_deg"]) == 3
    assert printed["zero_error_deg"] == pytest.approx([wanted[level] for level in post.LOOP_LEVELS], abs=0.01)


def settle_record(path, taus):
    """Steps of the settle bench: 0.8 -> 1.3 -> 0.8 -> 0.3 -> 0.8 V with the given time constants."""
    time = np.arange(0, 20e-6, 1e-9)
    output = np.full(time.size, 0.8)
    stimulus = np.full(time.size, 0.35)
    level = 0.8
    for number, (size, tau) in enumerate(zip([0.5, -0.5, -0.5, 0.5], taus)):
        edge = 4e-6 * (number + 1)
        after = time >= edge
        output[after] = level + size * (1 - np.exp(-(time[after] - edge) / tau))
        stimulus[after] = 0.35 - (level + size - 0.8) / 2
        level += size
    write_table(path / "settle.txt", "time", time, {"v(vout)": output, "v(sig)": stimulus})


@pytest.mark.parametrize("taus, rise, fall", [
    ([50e-9, 70e-9, 90e-9, 150e-9], 150e-9, 90e-9),
    ([150e-9, 90e-9, 70e-9, 50e-9], 150e-9, 90e-9),
])
def test_settle_picks_the_slowest_of_each_edge(tmp_path, capsys, taus, rise, fall):
    settle_record(tmp_path, taus)
    post.settle(tmp_path)
    printed = figures(capsys)
    assert printed["rise_ns"][0] == pytest.approx(rise * np.log(0.5 / 250e-6) * 1e9, rel=0.01)
    assert printed["fall_ns"][0] == pytest.approx(fall * np.log(0.5 / 250e-6) * 1e9, rel=0.01)


def test_thd_figure(tmp_path, capsys):
    time = np.arange(0, 400e-6 + 5e-9, 10e-9)
    phase = 2 * np.pi * 10e3 * time
    output = 0.8 + 0.5 * np.sin(phase) + 0.5e-4 * np.sin(2 * phase)
    write_table(tmp_path / "thd.txt", "time", time, {"v(vout)": output})
    post.thd(tmp_path)
    assert figures(capsys)["thd_dbc"][0] == pytest.approx(-80, abs=0.01)


def test_thd_figure_skips_the_start_up(tmp_path):
    # a start-up transient in the first two periods must not reach the figure
    time = np.arange(0, 40e-6 + 0.5e-9, 1e-9)
    phase = 2 * np.pi * 100e3 * time
    start_up = 0.1 * np.exp(-time / 2e-6) * np.sin(3 * phase)
    output = 0.8 + 0.5 * np.sin(phase) + 0.5e-4 * np.sin(2 * phase) + start_up
    write_table(tmp_path / "thd100k.txt", "time", time, {"v(vout)": output})
    assert post.thd_figure(tmp_path, "thd100k.txt", 10e-6) == pytest.approx(-80, abs=0.05)


def test_startup_figure(tmp_path, capsys):
    time = np.arange(0, 35e-6, 2e-9)
    output = np.where(time < 5e-6, 0.35, 0.8 - 0.45 * np.exp(-(time - 5e-6) / 1e-6))
    pd = np.where(time < 5e-6, 1.8, 0.0)
    write_table(tmp_path / "startup.txt", "time", time, {"v(vout)": output, "v(pd)": pd})
    post.startup(tmp_path)
    assert figures(capsys)["wake_us"][0] == pytest.approx(np.log(0.45 / 1e-3), rel=0.01)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such table"):
        post.thd(tmp_path)


def test_garbled_table_fails():
    with pytest.raises(MeasureError, match="unreadable"):
        read_table(CASES / "garbled_table.txt", ["v(vout)"])


def test_table_without_the_vector_fails(tmp_path):
    write_table(tmp_path / "thd.txt", "time", np.arange(4.0), {"v(other)": np.zeros(4)})
    with pytest.raises(MeasureError, match="missing v\\(vout\\)"):
        post.thd(tmp_path)


def test_command_reports_a_failed_measure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["thd"]) == 1
    assert "no such table" in capsys.readouterr().err


def test_command_needs_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["thd"]) == 2


def test_table_with_nan_fails():
    with pytest.raises(MeasureError, match="NaN"):
        read_table(CASES / "nan_table.txt", ["v(vout)"])
