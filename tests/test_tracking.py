import numpy as np
import pytest

from lipzero.loopgain import crossover, middlebrook
from lipzero.spicedata import MeasureError
from lipzero.tracking import phase_error, stage_elements, zero_and_pole, zero_tracking
from smallsignal import expected, solve

FREQUENCY = np.logspace(1, 9, 321)


def nets(run):
    return {"vout": run["vx"], "v1": run["v1"], "vc": run["vc"], "vinn": run["vn"]}


def measure(**values):
    runs = solve(FREQUENCY, **values)
    tv = -runs["v"]["vx"] / runs["v"]["vy"]
    load = -runs["i"]["i(vinj)"]
    fc = crossover(FREQUENCY, middlebrook(tv, -(load - 1) / load))
    cc = values.get("cc", 1.94e-12)
    return fc, zero_tracking(FREQUENCY, nets(runs["i"]), nets(runs["n"]), nets(runs["s"]), cc, fc)


def test_elements_recovered():
    runs = solve(FREQUENCY)
    elements = stage_elements(FREQUENCY, nets(runs["i"]), nets(runs["n"]), nets(runs["s"]), 1.94e-12)
    np.testing.assert_allclose(elements["gm6"], 2.55e-3, rtol=1e-6)
    np.testing.assert_allclose(elements["rz"], 3.3e3, rtol=1e-6)
    np.testing.assert_allclose(elements["c1"], 0.7e-12, rtol=1e-6)
    np.testing.assert_allclose(elements["c2"], 10.3e-12, rtol=1e-6)


def test_elements_recovered_beside_m6_couplings():
    runs = solve(FREQUENCY, cgd=72e-15, cdg=342e-15)
    elements = stage_elements(FREQUENCY, nets(runs["i"]), nets(runs["n"]), nets(runs["s"]), 1.94e-12,
                              72e-15, 342e-15)
    np.testing.assert_allclose(elements["gm6"], 2.55e-3, rtol=1e-6)
    np.testing.assert_allclose(elements["rz"], 3.3e3, rtol=1e-6)
    np.testing.assert_allclose(elements["c1"], 0.7e-12, rtol=1e-6)
    np.testing.assert_allclose(elements["c2"], 10.3e-12, rtol=1e-6)
    # left out, the couplings land in C1 and gm6
    blind = stage_elements(FREQUENCY, nets(runs["i"]), nets(runs["n"]), nets(runs["s"]), 1.94e-12)
    assert abs(blind["c1"][200] - 0.7e-12) > 5e-15


def test_zero_on_pole_reads_near_zero():
    # Rz gm6 = 1 + (C1 + C2)/Cc + C1 C2/Cc^2 puts the zero exactly on p2
    c1, c2, cc, gm6 = 0.7e-12, 10.3e-12, 1.94e-12, 2.55e-3
    rz = (1 + (c1 + c2) / cc + c1 * c2 / cc ** 2) / gm6
    fc, result = measure(rz=rz)
    assert result["zero"] == pytest.approx(result["pole"], rel=1e-6)
    assert result["error_deg"] == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("rz", [2.0e3, 5.0e3])
def test_zero_either_side_of_the_pole(rz):
    fc, result = measure(rz=rz)
    zero, pole, error = expected(fc, rz=rz)
    assert result["zero"] == pytest.approx(zero, rel=1e-5)
    assert result["pole"] == pytest.approx(pole, rel=1e-5)
    assert result["error_deg"] == pytest.approx(error, abs=1e-3)
    # a zero above p2 lags, one below leads
    assert np.sign(result["error_deg"]) == (1 if zero < pole else -1)


def test_shorted_nulling_resistor_reads_large_lag():
    fc, result = measure(rz=1.0)
    zero, pole, error = expected(fc, rz=1.0)
    assert result["zero"] < 0
    assert result["error_deg"] == pytest.approx(error, abs=1e-3)
    assert result["error_deg"] < -5


def test_input_capacitance_and_mirror_delay_cost_little():
    fc, clean = measure(mirror_pole=1e12)
    fc, loaded = measure(mirror_pole=20e6, cin=0.3e-12)
    assert loaded["error_deg"] == pytest.approx(clean["error_deg"], abs=0.3)


def test_factor_of_two_in_cc_is_seen():
    runs = solve(FREQUENCY)
    right = stage_elements(FREQUENCY, nets(runs["i"]), nets(runs["n"]), nets(runs["s"]), 1.94e-12)
    wrong = stage_elements(FREQUENCY, nets(runs["i"]), nets(runs["n"]), nets(runs["s"]), 3.88e-12)
    assert wrong["rz"][100] == pytest.approx(right["rz"][100] / 2, rel=1e-6)


def test_identical_runs_fail():
    runs = solve(FREQUENCY)
    with pytest.raises(MeasureError, match="do not separate"):
        stage_elements(FREQUENCY, nets(runs["n"]), nets(runs["n"]), nets(runs["s"]), 1.94e-12)


def test_negative_capacitance_fails():
    with pytest.raises(MeasureError, match="not a Miller stage"):
        zero_and_pole(2.55e-3, 3.3e3, -0.7e-12, 10e-12, 1.94e-12)


def test_crossover_outside_sweep_fails():
    runs = solve(FREQUENCY)
    with pytest.raises(MeasureError, match="outside"):
        zero_tracking(FREQUENCY, nets(runs["i"]), nets(runs["n"]), nets(runs["s"]), 1.94e-12, 5e9)


def test_phase_error_signs():
    assert phase_error(4e6, 2 * np.pi * 20e6, 2 * np.pi * 40e6) > 0
    assert phase_error(4e6, 2 * np.pi * 40e6, 2 * np.pi * 20e6) < 0
    assert phase_error(4e6, -2 * np.pi * 200e6, 2 * np.pi * 30e6) == pytest.approx(
        -np.degrees(np.arctan(4 / 200) + np.arctan(4 / 30)))
