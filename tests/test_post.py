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


def test_thd_window_skips_the_start_up(tmp_path, capsys):
    # Until 150 us the output clips at 1.1 V while it starts, then settles to a sine with
    # a third harmonic at -60 dBc. A window that reaches back into the clipping reads far worse.
    time = np.arange(0, 400e-6 + 5e-9, 10e-9)
    phase = 2 * np.pi * 10e3 * time
    settled = 0.8 + 0.5 * np.sin(phase) + 0.5e-3 * np.sin(3 * phase)
    output = np.where(time < 150e-6, np.minimum(settled, 1.1), settled)
    write_table(tmp_path / "thd.txt", "time", time, {"v(vout)": output})
    post.thd(tmp_path)
    assert figures(capsys)["thd_dbc"][0] == pytest.approx(-60, abs=0.01)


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


def sampling_record(path, tau=40e-9, output=(1.3, 0.3), reset=(0.3, 1.3)):
    """Two acquisitions: the capacitor at its reset level settles onto vout with time constant tau."""
    time = np.arange(0, 21.5e-6, 1e-9)
    closed = ((time >= 8.1e-6) & (time < 12e-6)) | ((time >= 17.1e-6) & (time < 21e-6))
    vout = np.where(time < 12.5e-6, output[0], output[1])
    held = np.where(time < 12.5e-6, reset[0], reset[1])
    for start, level, preset in ((8.1e-6, output[0], reset[0]), (17.1e-6, output[1], reset[1])):
        span = (time >= start) & (time < start + 3.9e-6)
        held = np.where(span, level + (preset - level) * np.exp(-(time - start) / tau), held)
    write_table(path / "sampling.txt", "time", time,
                {"v(vout)": vout, "v(cs)": held, "v(sample)": np.where(closed, 1.8, 0.0)})


def test_sampling_settles_a_known_exponential(tmp_path, capsys):
    sampling_record(tmp_path, tau=40e-9)
    post.sampling(tmp_path)
    printed = figures(capsys)
    # a 1 V step into a 250 uV band takes tau ln(4000)
    assert printed["sample_rise_ns"][0] == pytest.approx(40 * np.log(1 / 250e-6), abs=1.0)
    assert printed["sample_fall_ns"][0] == pytest.approx(40 * np.log(1 / 250e-6), abs=1.0)


def test_sampling_refuses_a_dead_driver(tmp_path):
    # vout never leaves 0.3 V, and the capacitor still follows it
    sampling_record(tmp_path, output=(0.3, 0.3))
    with pytest.raises(MeasureError, match="before the switch closes"):
        post.sample_times(tmp_path)


def test_sampling_refuses_a_switch_that_never_closes(tmp_path):
    time = np.arange(0, 21.5e-6, 1e-9)
    write_table(tmp_path / "sampling.txt", "time", time,
                {"v(vout)": np.full_like(time, 1.3), "v(cs)": np.full_like(time, 0.3),
                 "v(sample)": np.zeros_like(time) + 1e-6 * (time > 1e-6)})
    with pytest.raises(MeasureError):
        post.sample_times(tmp_path)


def test_load_margins_known_two_pole(tmp_path, capsys):
    # amplifier -a(s) behind ro into rl: the loop a(s) rl / (ro + rl) for every load, with
    # the second pole moving with the load, so the margins fall in the deck's order
    from test_loopgain import exact_margin, two_pole
    frequency = np.logspace(1, 9, 321)
    ro, rl, gain, p1 = 1e3, 3e3, 6000.0, 1.5e3
    wanted = []
    for number, load in enumerate(post.LOAD_RANGE):
        p2 = 40e6 / (number + 1)
        amplifier = two_pole(gain, p1, p2, frequency)
        vy = (1 / ro) / ((1 + amplifier) / ro + 1 / rl)
        node = 1 / ((1 + amplifier) / ro + 1 / rl)
        write_table(tmp_path / f"loadrange_{load}_v.txt", "frequency", frequency,
                    {"v(vx)": vy - 1, "v(vy)": vy + 0j})
        write_table(tmp_path / f"loadrange_{load}_i.txt", "frequency", frequency,
                    {"i(vinj)": -node / rl + 0j, "v(vx)": node + 0j})
        wanted.append(exact_margin(gain * rl / (ro + rl), p1, p2)[0])
    post.loadrange(tmp_path)
    printed = figures(capsys)
    names = [f"pm_{load.replace('.', 'p')}f_deg" for load in post.LOAD_RANGE]
    assert [printed[name][0] for name in names] == pytest.approx(wanted, abs=0.2)
