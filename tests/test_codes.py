import numpy as np
import pytest

from lipzero import codes
from lipzero.spicedata import MeasureError
from test_loopgain import exact_margin, two_pole
from test_post import figures, write_table

SETTINGS = __import__("pathlib").Path(__file__).resolve().parents[1] / "benches" / "codes"


def settings(code):
    return codes.code_settings(SETTINGS / f"code_{code}.spice")


def test_settings_of_every_code():
    for code, gain, vin_centre, vout_centre in [("00", 1, 0.35, 0.65), ("01", 2, 0.35, 0.8),
                                                 ("10", 4, 0.425, 0.8), ("11", 8, 0.4625, 0.8)]:
        values = settings(code)
        assert values["gain"] == gain
        assert values["g1_on"] * 2 + values["g0_on"] == values["code"] == int(code, 2)
        assert values["vref_code"] == 0.5
        assert (values["vin_centre"], values["vout_centre"]) == (vin_centre, vout_centre)
        # the centres lie on vout = vref - G (vin - vref), midway in the swing
        assert values["vref_code"] - gain * (vin_centre - values["vref_code"]) == pytest.approx(vout_centre)
        assert (values["vout_low"] + values["vout_high"]) / 2 == pytest.approx(vout_centre)
        # the settle bench's steps stay inside the swing
        assert values["vout_high"] - vout_centre == pytest.approx(values["vout_step"])


def test_settings_without_a_value_fail(tmp_path):
    path = tmp_path / "code_xx.spice"
    path.write_text(".param code=0 gain=1 g1_on=0 g0_on=0\n.param vref_code=0.575\n")
    with pytest.raises(MeasureError, match="missing vin_centre, vout_centre, vout_low, vout_high, vout_step"):
        codes.code_settings(path)


def test_settings_with_an_expression_fail(tmp_path):
    path = tmp_path / "code_xx.spice"
    path.write_text(".param code=0 gain={2*1} g1_on=0 g0_on=0 vref_code=0.5\n"
                    ".param vout_low=0.3 vout_high=1.3 vout_step=0.5\n")
    with pytest.raises(MeasureError, match="gain"):
        codes.code_settings(path)


def test_loop_margins_at_each_level(tmp_path, capsys):
    # amplifier -a(s) behind ro into rl, as in the load-range case, with p2 moving by level
    frequency = np.logspace(1, 9, 321)
    ro, rl, gain, p1 = 1e3, 3e3, 6000.0, 1.5e3
    wanted = []
    for number, level in enumerate(["low", "mid", "high"]):
        p2 = 30e6 / (number + 1)
        amplifier = two_pole(gain, p1, p2, frequency)
        vy = (1 / ro) / ((1 + amplifier) / ro + 1 / rl)
        node = 1 / ((1 + amplifier) / ro + 1 / rl)
        write_table(tmp_path / f"loop_{level}_v.txt", "frequency", frequency,
                    {"v(vx)": vy - 1, "v(vy)": vy + 0j})
        write_table(tmp_path / f"loop_{level}_i.txt", "frequency", frequency, {"i(vinj)": -node / rl + 0j})
        wanted.append(exact_margin(gain * rl / (ro + rl), p1, p2))
    found = codes.loop_margins(tmp_path)
    assert [level for level, _, _ in found] == ["low", "mid", "high"]
    assert [margin for _, margin, _ in found] == pytest.approx([margin for margin, _ in wanted], abs=0.2)
    assert [fc / 1e6 for _, _, fc in found] == pytest.approx([fc / 1e6 for _, fc in wanted], rel=0.01)
    # the zero's tracking needs the Miller-stage runs as well
    with pytest.raises(MeasureError, match=r"loop_low_[in]\.txt"):
        codes.loop(tmp_path)


def test_loop_level_that_was_not_run_fails(tmp_path):
    # the deck writes no tables at a level the driver misses
    with pytest.raises(MeasureError, match="loop_low_v.txt: no such table"):
        codes.loop_margins(tmp_path)


def code_settle_record(path, values, taus, pin_gain=1.0):
    """The settle deck's steps at one code: its centre, up one step, back, down, back, 4 us each.

    The output that the pins ask for moves by pin_gain times the code's step.
    """
    time = np.arange(0, 20e-6, 1e-9)
    gain, step = values["gain"], values["vout_step"]
    vin_centre, centre = values["vin_centre"], values["vout_centre"]
    stimulus = np.full(time.size, vin_centre)
    ideal = np.full(time.size, centre)
    output = np.full(time.size, centre)
    asked, level = centre, centre
    for number, (size, tau) in enumerate(zip([step, -step, -step, step], taus)):
        edge = 4e-6 * (number + 1)
        after = time >= edge
        asked += size
        target = centre + (asked - centre) * pin_gain
        stimulus[after] = vin_centre - (asked - centre) / gain
        ideal[after] = target
        output[after] = level + (target - level) * (1 - np.exp(-(time[after] - edge) / tau))
        level = target
    write_table(path / "settle.txt", "time", time, {"v(vout)": output, "v(sig)": stimulus, "ideal": ideal})


@pytest.mark.parametrize("code", ["00", "11"])
def test_settle_at_the_code_step(tmp_path, capsys, code):
    values = settings(code)
    code_settle_record(tmp_path, values, [60e-9, 90e-9, 80e-9, 120e-9])
    codes.settle(tmp_path, values)
    printed = figures(capsys)
    # a step into a band of 0.05 % of itself takes tau ln(2000), whatever the step
    assert printed["rise_ns"][0] == pytest.approx(120 * np.log(2000), rel=0.01)
    assert printed["fall_ns"][0] == pytest.approx(90 * np.log(2000), rel=0.01)


def test_settle_refuses_another_code_step(tmp_path):
    # a record of code 01's 0.5 V steps judged as code 00's 0.25 V
    code_settle_record(tmp_path, settings("01"), [60e-9] * 4)
    with pytest.raises(MeasureError, match="not 0.25 V"):
        codes.settle_times(tmp_path, settings("00"))


def test_settle_takes_the_step_at_the_pins(tmp_path, capsys):
    # the source's divider makes the pin step 1.2 % short; the band stays 0.05 % of the code's step
    values = settings("11")
    code_settle_record(tmp_path, values, [100e-9] * 4, pin_gain=0.988)
    codes.settle(tmp_path, values)
    assert figures(capsys)["rise_ns"][0] == pytest.approx(100 * np.log(0.988 * 2000), rel=0.01)


def swing_record(path, values, offset=0.0, harmonic=0.0):
    time = np.arange(0, 400e-6 + 5e-9, 10e-9)
    phase = 2 * np.pi * 10e3 * time
    amplitude = (values["vout_high"] - values["vout_low"]) / 2
    vref = np.full(time.size, values["vref_code"])
    vin = values["vin_centre"] - amplitude / values["gain"] * np.sin(phase)
    vout = values["vout_centre"] + amplitude * np.sin(phase) + harmonic * np.sin(3 * phase) + offset
    write_table(path / "swing.txt", "time", time, {"v(vout)": vout, "v(vin)": vin, "v(vref)": vref})


def test_swing_figures(tmp_path, capsys):
    values = settings("10")
    swing_record(tmp_path, values, offset=4e-3, harmonic=0.5e-3)
    codes.swing(tmp_path, values)
    printed = figures(capsys)
    assert printed["error_mv"][0] == pytest.approx(4.5, abs=0.01)
    assert printed["swing_v"][0] == pytest.approx(1.0, abs=2e-3)
    assert printed["thd_dbc"][0] == pytest.approx(-60, abs=0.01)


def test_swing_error_uses_the_code_gain(tmp_path):
    # code 00's record judged with a gain of 2: 3 vref - 2 vin = 0.8 + 0.5 sin against 0.65 + 0.25 sin
    swing_record(tmp_path, settings("00"))
    error, _, _ = codes.swing_figures(tmp_path, settings("01"))
    assert error == pytest.approx(0.40, rel=1e-3)


def change_record(path, taus=(300e-9, 150e-9), stuck=False, drop=(0.0, 0.0), offset=(0.0, 0.0)):
    """The gain-change deck: code 00 until 5 us, 11 until 10 us, 00 to 15 us.

    The pins ramp over 5 ns, and vout starts to move at the start of each ramp, before the
    pins cross half their swing, as the code's gates begin to switch. vin sits 50 mV under
    vref at the pin, raised by `drop` (code 00, code 11) where a source resistance drops it,
    and vout settles to the string's level, (1 + G) inn - G vin, with inn `offset` (code 00,
    code 11) above vref.
    """
    time = np.arange(0, 15e-6, 1e-9)
    pins = 1.8 * (np.clip((time - 5e-6) / 5e-9, 0, 1) - np.clip((time - 10e-6) / 5e-9, 0, 1))
    held = (time >= 5e-6) & (time < 10e-6)
    vin = np.where(held, 0.45 + drop[1], 0.45 + drop[0])
    vref = np.full(time.size, 0.5)
    inn = np.where(held, 0.5 + offset[1], 0.5 + offset[0])
    at_00, at_11 = 0.55 - drop[0] + 2 * offset[0], 0.90 - 8 * drop[1] + 9 * offset[1]
    output = np.full(time.size, at_00)
    if not stuck:
        held = (time >= 5e-6) & (time < 10e-6)
        output[held] = at_11 + (at_00 - at_11) * np.exp(-(time[held] - 5e-6) / taus[0])
        back = time >= 10e-6
        output[back] = at_00 + (at_11 - at_00) * np.exp(-(time[back] - 10e-6) / taus[1])
    write_table(path / "gain_change.txt", "time", time,
                {"v(vout)": output, "v(g0)": pins, "v(vin)": vin, "v(vref)": vref, "v(xdut.inn)": inn})


def test_gain_change_settling(tmp_path, capsys):
    change_record(tmp_path)
    codes.gain_change(tmp_path)
    printed = figures(capsys)
    # a 0.35 V step into a band of 0.05 % of the level it settles to
    assert printed["to_11_ns"][0] == pytest.approx(300 * np.log(0.35 / (0.0005 * 0.90)), rel=0.01)
    assert printed["to_00_ns"][0] == pytest.approx(150 * np.log(0.35 / (0.0005 * 0.55)), rel=0.01)


def test_gain_change_levels_follow_the_pins(tmp_path, capsys):
    # 0.6 mV dropped at the pin at code 11 puts its level 4.8 mV low, and the figures follow it
    change_record(tmp_path, drop=(0.0, 0.6e-3))
    codes.gain_change(tmp_path)
    printed = figures(capsys)
    assert printed["to_11_ns"][0] == pytest.approx(300 * np.log(0.3452 / (0.0005 * 0.8952)), rel=0.01)
    at_11, at_00 = codes.change_levels(tmp_path)
    assert at_11 == pytest.approx(0, abs=1e-6)
    assert at_00 == pytest.approx(0, abs=1e-6)


def test_gain_change_offsets_move_the_levels_not_the_step(tmp_path, capsys):
    # +0.85 mV of offset at code 00 and -0.7 mV at code 11 put the levels 1.7 mV high and 6.3 mV
    # low, 2.3 % off the pins' step, while vout still settles to the string's own levels
    change_record(tmp_path, offset=(0.85e-3, -0.7e-3))
    codes.gain_change(tmp_path)
    printed = figures(capsys)
    step = 0.35 - 9 * 0.7e-3 - 2 * 0.85e-3
    assert printed["to_11_ns"][0] == pytest.approx(300 * np.log(step / (0.0005 * (0.90 - 9 * 0.7e-3))), rel=0.01)
    at_11, at_00 = codes.change_levels(tmp_path)
    assert at_11 == pytest.approx(6.3e-3, rel=1e-3)
    assert at_00 == pytest.approx(1.7e-3, rel=1e-3)


def test_gain_change_refuses_pins_that_ask_for_another_step(tmp_path):
    # 2 mV at the pin at code 11 is 16 mV of level, 4.6 % of the 0.35 V step
    change_record(tmp_path, drop=(0.0, 2e-3))
    with pytest.raises(MeasureError, match="the pins ask for a 0.3340 V step"):
        codes.change_times(tmp_path)


def test_gain_change_refuses_a_stuck_code(tmp_path):
    # the pins toggle but vout stays at code 00's level
    change_record(tmp_path, stuck=True)
    with pytest.raises(MeasureError, match="V where 0.35 V was expected") as refused:
        codes.change_times(tmp_path)
    moved = float(str(refused.value).split()[2])
    assert moved == pytest.approx(0, abs=1e-9)


def test_gain_change_refuses_an_unsettled_output(tmp_path):
    # a 2 us time constant leaves vout outside the band when the code steps back
    change_record(tmp_path, taus=(2e-6, 150e-9))
    with pytest.raises(MeasureError):
        codes.change_times(tmp_path)


def test_gain_change_needs_both_changes(tmp_path):
    time = np.arange(0, 15e-6, 1e-9)
    write_table(tmp_path / "gain_change.txt", "time", time,
                {"v(vout)": np.full(time.size, 0.55), "v(g0)": np.where(time >= 5e-6, 1.8, 0.0),
                 "v(vin)": np.full(time.size, 0.45), "v(vref)": np.full(time.size, 0.5),
                 "v(xdut.inn)": np.full(time.size, 0.5)})
    with pytest.raises(MeasureError, match="1 changes to 11 and 0 back"):
        codes.change_times(tmp_path)


def test_command_needs_the_code_file(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert codes.main(["settle"]) == 2
    assert codes.main(["settle", str(tmp_path / "code_99.spice")]) == 1


def test_gain_change_levels(tmp_path, capsys):
    change_record(tmp_path)
    codes.gain_levels(tmp_path)
    printed = figures(capsys)
    # 300 ns and 150 ns time constants have long died away 100 ns before each change
    assert printed["level_11_error_mv"][0] == pytest.approx(0, abs=1e-6)
    assert printed["level_00_error_mv"][0] == pytest.approx(0, abs=1e-6)


def test_gain_change_levels_read_a_wrong_gain(tmp_path):
    # code 11 set to gain -4: vout stops at 0.70 V, 200 mV under the 0.90 V asked
    change_record(tmp_path)
    table = np.loadtxt(tmp_path / "gain_change.txt", skiprows=1)
    time = table[:, 0]
    held = (time >= 5e-6) & (time < 10e-6)
    table[held, 1] -= 0.20 * (1 - np.exp(-(time[held] - 5e-6) / 300e-9))
    write_table(tmp_path / "gain_change.txt", "time", time,
                {"v(vout)": table[:, 1], "v(g0)": table[:, 2], "v(vin)": table[:, 3], "v(vref)": table[:, 4],
                 "v(xdut.inn)": table[:, 5]})
    at_11, at_00 = codes.change_levels(tmp_path)
    assert at_11 == pytest.approx(0.20, rel=1e-3)
    assert at_00 == pytest.approx(0, abs=1e-6)
