import numpy as np
import pytest

from lipzero import blockfit, modelbench
from lipzero.modelbench import Simulator
from lipzero.spicedata import MeasureError
from smallsignal import solve

FREQUENCY = np.logspace(1, 9, 321)


def nets(run):
    return {"vout": run["vx"], "v1": run["v1"], "vc": run["vc"], "vinn": run["vn"]}


# Miller stage

def miller(values=None, cc=1.94e-12, load_sign=1):
    values = values or {}
    runs = solve(FREQUENCY, **values)
    load = -load_sign * runs["i"]["i(vinj)"]
    return blockfit.miller_stage(FREQUENCY, nets(runs["i"]), nets(runs["n"]), nets(runs["s"]),
                                 load, cc, 3.7e6)


def test_miller_stage_elements_recovered():
    stage = miller()
    assert stage["gm6"] == pytest.approx(2.55e-3, rel=1e-6, abs=0)
    assert stage["rz"] == pytest.approx(3.3e3, rel=1e-6, abs=0)
    assert stage["c1"] == pytest.approx(0.7e-12, rel=1e-6, abs=0)
    assert stage["cc"] == 1.94e-12
    # the load (10 pF, Rf and Rin) is taken off the output node
    assert stage["c2"] == pytest.approx(0.3e-12, rel=1e-6, abs=0)
    assert stage["g2"] == pytest.approx(20e-6, rel=1e-6, abs=0)
    assert stage["go1"] == pytest.approx(3e-6, rel=1e-4, abs=0)
    assert stage["gm1"] == pytest.approx(160e-6, rel=1e-4, abs=0)


def test_first_stage_delay_from_the_mirror_doublet():
    # the fixture's mirror: pole at 30 MHz, zero at 60 MHz; the delay is read as one pole
    omega = 2 * np.pi * 3.7e6
    lag = np.arctan(3.7e6 / 30e6) - np.arctan(3.7e6 / 60e6)
    assert miller()["tau1"] == pytest.approx(np.tan(lag) / omega, rel=1e-3, abs=0)
    slower = miller({"mirror_pole": 15e6})
    assert slower["tau1"] > 1.8 * miller()["tau1"]


def test_miller_stage_follows_its_elements():
    stage = miller({"g2": 40e-6, "c2": 0.6e-12, "g1": 1.5e-6})
    assert stage["g2"] == pytest.approx(40e-6, rel=1e-6, abs=0)
    assert stage["c2"] == pytest.approx(0.6e-12, rel=1e-6, abs=0)
    assert stage["go1"] == pytest.approx(1.5e-6, rel=1e-4, abs=0)


def test_load_of_the_wrong_sign_is_refused_or_seen():
    try:
        stage = miller(load_sign=-1)
    except MeasureError:
        return
    assert stage["c2"] != pytest.approx(0.3e-12, rel=0.1, abs=0)


@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_garbled_loop_run_fails():
    runs = solve(FREQUENCY)
    broken = nets(runs["n"])
    broken["v1"] = broken["v1"].copy()
    broken["v1"][:40] = np.nan
    with pytest.raises(MeasureError):
        blockfit.miller_stage(FREQUENCY, nets(runs["i"]), broken, nets(runs["s"]),
                              -runs["i"]["i(vinj)"], 1.94e-12, 3.7e6)


def test_low_frequency_value_must_be_flat():
    frequency = np.logspace(1, 4, 31)
    assert blockfit.low_frequency_value(frequency, np.full(31, 2e-6)) == pytest.approx(2e-6, rel=1e-12, abs=0)
    with pytest.raises(MeasureError, match="not flat"):
        blockfit.low_frequency_value(frequency, 2e-6 * (1 + frequency / 1e3))


# Slewing

def slew_record(rise=9e6, fall=11e6, high=1.3, low=0.3):
    """0.3 -> 1.3 -> 0.3 V as ramps at the given rates, on a simulator-like time grid."""
    time = np.unique(np.concatenate([np.arange(0, 6e-6, 0.37e-9),
                                     [2e-6 + 1e-15, 2.005e-6, 4e-6 + 1e-15, 4.005e-6]]))
    output = np.full(time.size, low)
    up = (time >= 2.01e-6) & (time < 4e-6)
    output[up] = np.minimum(low + rise * (time[up] - 2.01e-6), high)
    down = time >= 4.01e-6
    output[down] = np.maximum(high - fall * (time[down] - 4.01e-6), low)
    output[(time >= 4e-6) & (time < 4.01e-6)] = high
    stimulus = np.interp(time, [0, 2e-6, 2.005e-6, 4e-6, 4.005e-6, 6e-6], [0.6, 0.6, 0.1, 0.1, 0.6, 0.6])
    return time, output, stimulus


def test_slew_rates_of_each_edge():
    rise, fall = blockfit.slew_rates(*slew_record(rise=9e6, fall=11e6), 0.3, 1.3)
    assert rise == pytest.approx(9e6, rel=0.01, abs=0)
    assert fall == pytest.approx(11e6, rel=0.01, abs=0)


def test_slew_of_a_short_swing_fails():
    with pytest.raises(MeasureError, match="not from"):
        blockfit.slew_rates(*slew_record(high=1.2), 0.3, 1.3)


# First stage

def tanh_pair(v, i5=24.5e-6, gm1=157e-6, offset=0.2e-3, k2=0.0):
    w = (v - offset) + k2 * (v - offset) ** 2
    return i5 * np.tanh(gm1 * w / i5)


NEAR = np.linspace(-10e-3, 10e-3, 201)
WIDE = np.linspace(-0.4, 0.4, 401)


def test_first_stage_recovers_a_tanh_pair():
    pair = blockfit.first_stage(NEAR, tanh_pair(NEAR), WIDE, tanh_pair(WIDE))
    assert pair["gm1"] == pytest.approx(157e-6, rel=1e-6, abs=0)
    assert pair["i5"] == pytest.approx(24.5e-6, rel=1e-4, abs=0)
    assert pair["offset"] == pytest.approx(0.2e-3, rel=1e-5, abs=0)
    assert pair["shape"][0] == pytest.approx(0.0, abs=1e-3)
    assert pair["shape"][1] == pytest.approx(0.0, abs=0.05)


def test_first_stage_recovers_its_curvature():
    pair = blockfit.first_stage(NEAR, tanh_pair(NEAR, k2=0.5), WIDE, tanh_pair(WIDE, k2=0.5))
    assert pair["shape"][0] == pytest.approx(0.5, rel=1e-3, abs=0)
    assert pair["i5"] == pytest.approx(24.5e-6, rel=1e-3, abs=0)


def test_first_stage_needs_both_plateaus():
    short = np.linspace(-0.05, 0.05, 101)
    with pytest.raises(MeasureError, match="plateau"):
        blockfit.first_stage(NEAR, tanh_pair(NEAR), short, tanh_pair(short))


def test_pair_conductance_and_its_curvature():
    v1 = np.linspace(-15e-3, 15e-3, 121)
    found = blockfit.pair_conductance(v1, 2e-9 - 1.77e-6 * v1 - 1.0e-6 * v1 ** 2 - 4.4e-6 * v1 ** 3)
    assert found["go1"] == pytest.approx(1.77e-6, rel=1e-6, abs=0)
    np.testing.assert_allclose(found["v1_terms"], [-1.0e-6, -4.4e-6], rtol=1e-5)
    assert found["v1_range"] == pytest.approx([-15e-3, 15e-3])


# Output stage

def stage(u, vout):
    """A second stage: M6 square law less M7, with output conductance that bends."""
    x = vout - 0.8
    return 2.82e-3 * u + 14e-3 * u ** 2 + 18.9e-6 * x + 1.2e-6 * x ** 2 - 2e-6 * x ** 3 - 0.1 * u * x - 6e-6


def stage_runs(shift=0.0):
    runs = []
    for offset in np.linspace(-3e-3, 3e-3, 7):
        vout = np.linspace(0.1, 1.5, 141)
        u = -0.011 * (vout - 0.8) + 0.002 * (vout - 0.8) ** 2 + offset + shift
        runs.append((u, vout, stage(u, vout)))
    # the line as in the driver goes first
    return runs[3:4] + runs[:3] + runs[4:]


def test_output_stage_recovers_a_known_law():
    law = blockfit.output_stage(stage_runs(), (0.27, 1.33), target=1e-13)
    assert law["residual_a"] < 1e-13
    from lipzero.model.laws import OutputStage
    found = OutputStage(dict(law, pull_up=[1.0]))
    for u, vout in ((0.0, 0.8), (2e-3, 0.3), (-2e-3, 1.3), (1e-3, 1.0)):
        u = u - 0.011 * (vout - 0.8)
        assert found.law(u, vout) == pytest.approx(stage(u, vout), abs=1e-12)


def test_output_stage_order_follows_the_target():
    loose = blockfit.output_stage(stage_runs(), (0.27, 1.33), target=1e-7)
    tight = blockfit.output_stage(stage_runs(), (0.27, 1.33))
    assert sum(loose["order"]) < sum(tight["order"])
    assert loose["residual_a"] <= 1e-7


def test_output_stage_refuses_runs_short_of_the_window():
    runs = [(u[vout < 1.2], vout[vout < 1.2], i[vout < 1.2]) for u, vout, i in stage_runs()]
    with pytest.raises(MeasureError, match="short of the window"):
        blockfit.output_stage(runs, (0.27, 1.33))


def test_output_stage_refuses_garbled_data():
    runs = stage_runs()
    current = runs[2][2].copy()
    current[40] = np.nan
    runs[2] = (runs[2][0], runs[2][1], current)
    with pytest.raises(MeasureError):
        blockfit.output_stage(runs, (0.27, 1.33))


def test_pull_up_of_m7():
    vout = np.linspace(0.1, 1.5, 141)
    coefficients, residual = blockfit.pull_up(vout, 148.6e-6 - 1.0e-6 * (vout - 0.8) / 0.53, (0.27, 1.33))
    assert coefficients[:2] == pytest.approx([148.6e-6, -1.0e-6], rel=1e-6, abs=0)
    assert residual < 1e-12


# Miller stage in place

def test_miller_capacitances():
    frequency = np.logspace(5, 7, 21)
    s = 2j * np.pi * frequency
    driven_vc = {"v1": -s * 16e-15, "vc": -s * 2.13e-12, "vout": s * 2.049e-12}
    driven_v1 = {"v1": -s * 1.2e-12, "vc": s * 18e-15, "vout": -2.82e-3 + s * 342e-15}
    driven_vout = {"v1": s * 72e-15, "vc": s * 2.049e-12, "vout": -s * 3.17e-12}
    found = blockfit.miller_capacitances(frequency, driven_vc, driven_v1, driven_vout)
    assert found == pytest.approx({"cc": 2.049e-12, "cdg": 342e-15, "cgd": 72e-15}, rel=1e-9, abs=0)
    driven_vout["vc"] = s * 2.2e-12
    with pytest.raises(MeasureError, match="one way"):
        blockfit.miller_capacitances(frequency, driven_vc, driven_v1, driven_vout)


def test_gate_drain_against_the_output_level():
    levels = np.linspace(0.2, 1.4, 16)
    cgd = 72e-15 + 4e-15 * (0.8 - levels) ** 2
    found = blockfit.gate_drain(levels, 2j * np.pi * 1e5 * cgd, 1e5)
    x = (levels - found["center"]) / found["half_span"]
    np.testing.assert_allclose(np.polynomial.polynomial.polyval(x, found["coefficients"]), cgd, rtol=1e-9)
    assert len(found["coefficients"]) == 3


def mz(v1, vc, conductance=1 / 3.75e3, overdrive=0.04):
    """A MOS in triode: i = g (vds - vds^2 / (2 vov)) with vov following the source."""
    d = v1 - vc
    vov = overdrive - (v1 + vc) / 2
    return conductance / overdrive * (vov * d)


def test_nulling_recovers_a_triode_law():
    runs = []
    for v1 in np.linspace(-15e-3, 15e-3, 7):
        vc = np.linspace(-25e-3, 25e-3, 101)
        runs.append((np.full(vc.size, v1), vc, mz(v1, vc)))
    law = blockfit.nulling(runs)
    assert law["rz"] == pytest.approx(3.75e3, rel=1e-6)
    from lipzero.model.laws import Nulling
    found = Nulling({"nulling": law})
    for v1, vc in ((0.0, 1e-3), (5e-3, 2e-3), (-4e-3, -8e-3)):
        assert found.current(v1, vc) == pytest.approx(mz(v1, vc), abs=1e-13)


def test_nulling_refuses_too_few_runs():
    vc = np.linspace(-25e-3, 25e-3, 101)
    with pytest.raises(MeasureError, match="square"):
        blockfit.nulling([(np.zeros(vc.size), vc, mz(0.0, vc))])


# Gain network and input capacitance

def test_slope_resistance():
    voltage = np.array([0.49, 0.5, 0.51])
    assert blockfit.slope_resistance(voltage, (voltage - 0.5) / 24.8e3 + 1e-12) == pytest.approx(24.8e3)
    with pytest.raises(MeasureError):
        blockfit.slope_resistance(voltage, -(voltage - 0.5) / 24.8e3)


SEGMENTS = [8.26e3, 6.61e3, 9.91e3, 12.39e3, 37.15e3]
ELEMENTS = {"lead_t11": 34e-15, "lead_t10": 35e-15, "lead_t01": 33e-15, "lead_t00": 570e-15,
            "c_t11": 24e-15, "c_t10": 27e-15, "c_t01": 35e-15, "c_t00": 79e-15,
            "c_inn": 35e-15, "c_out": 59e-15, "c_vin": 10e-15}
TAPS = ["t11", "t10", "t01", "t00"]
UNITS = [5, 4, 6, 7.5, 22.5]


def string_network(ports, tap, s, segments=SEGMENTS, ron=360.0, elements=ELEMENTS):
    """Tap voltages and the currents into the ports of a lumped gain network, its ports held at `ports`.

    s is the complex frequency (0 for DC); the selected tap is counted from vin.
    """
    matrix = np.zeros((4, 4), complex)
    drive = np.zeros(4, complex)
    ends = ["vin", *TAPS, "vout"]
    for number, resistance in enumerate(segments):
        for a, b in ((number - 1, number), (number, number - 1)):
            if 0 <= a < 4:
                matrix[a, a] += 1 / resistance
                if 0 <= b < 4:
                    matrix[a, b] -= 1 / resistance
                else:
                    drive[a] += ports[ends[b + 1]] / resistance
    for number, name in enumerate(TAPS):
        matrix[number, number] += s * (elements[f"c_{name}"] + elements[f"lead_{name}"])
        drive[number] += s * elements[f"lead_{name}"] * ports["vout"]
    matrix[tap, tap] += 1 / ron
    drive[tap] += ports["inn"] / ron
    taps = dict(zip(TAPS, np.linalg.solve(matrix, drive)))
    record = dict(ports, **taps)
    record["i_vin"] = (ports["vin"] - taps["t11"]) / segments[0] + s * elements["c_vin"] * ports["vin"]
    record["i_inn"] = (ports["inn"] - taps[TAPS[tap]]) / ron + s * elements["c_inn"] * ports["inn"]
    record["i_vout"] = ((ports["vout"] - taps["t00"]) / segments[-1] + s * elements["c_out"] * ports["vout"]
                        + sum(s * elements[f"lead_{name}"] * (ports["vout"] - taps[name]) for name in TAPS))
    return record


def dc_sweeps(tap, **network):
    runs = []
    for swept, centre in (("vin", 0.35), ("inn", 0.5), ("vout", 0.8)):
        points = [string_network(dict({"vin": 0.35, "inn": 0.5, "vout": 0.8}, **{swept: level}), tap, 0.0, **network)
                  for level in centre + np.array([-0.01, 0.0, 0.01])]
        runs.append({name: np.array([point[name] for point in points]).real for name in points[0]})
    return runs


def ac_runs(tap, frequency=1e6, **network):
    s = 2j * np.pi * frequency
    return [string_network({port: 1.0 if port == driven else 0.0 for port in ("vin", "inn", "vout")}, tap, s,
                           **network) for driven in ("vin", "inn", "vout")]


@pytest.mark.parametrize("tap", range(4))
def test_string_resistances_recovered(tap):
    segments, ron = blockfit.string_resistances(dc_sweeps(tap), tap)
    assert segments == pytest.approx(SEGMENTS, rel=1e-9)
    assert ron == pytest.approx(360.0, rel=1e-9)


def test_string_resistances_refuse_a_leak():
    runs = dc_sweeps(2)
    runs[0]["i_vout"] = runs[0]["i_vout"] + 1e-8
    with pytest.raises(MeasureError, match="another path"):
        blockfit.string_resistances(runs, 2)


@pytest.mark.parametrize("tap", range(4))
def test_gain_network_capacitances_recovered(tap):
    found = blockfit.gain_network(1e6, ac_runs(tap), SEGMENTS, 360.0, tap, UNITS)
    for name, value in ELEMENTS.items():
        assert found[name] == pytest.approx(value, rel=1e-6, abs=0), name
    assert found["c_unit"] == pytest.approx(0.0, abs=1e-21)
    assert found["misfit"] < 1e-6


def unit_ladder(ports, tap, s, c_unit, unit=SEGMENTS[0] / 5, ron=360.0, elements=ELEMENTS):
    """The network drawn unit by unit: each unit a resistor with half its capacitance at each end.

    Segments of 5, 4, 6, 7.5 and 22.5 units, the half units as two units in parallel at the vout
    end of their segment; the lumped elements of ELEMENTS sit on the taps and ports as before.
    """
    pieces = []
    for segment, count in enumerate(UNITS):
        whole = int(count)
        pieces += [(segment, unit, c_unit / 2)] * whole
        if count != whole:
            pieces.append((segment, unit / 2, c_unit))
    nodes = len(pieces) - 1
    taps_at = [max(k for k, piece in enumerate(pieces[:-1]) if piece[0] == segment) for segment in range(4)]
    conductance = np.zeros((nodes, nodes), complex)
    drive = np.zeros(nodes, complex)

    def stamp(a, b, admittance, far=0.0):
        # a, b are node numbers or None for a port held at `far`
        for x, y in ((a, b), (b, a)):
            if x is not None:
                conductance[x, x] += admittance
                if y is not None:
                    conductance[x, y] -= admittance
                else:
                    drive[x] += admittance * far

    for k, (_, resistance, cap) in enumerate(pieces):
        left = k - 1 if k > 0 else None
        right = k if k < nodes else None
        far = ports["vin"] if left is None else ports["vout"]
        stamp(left, right, 1 / resistance, far)
        for node in (left, right):
            if node is not None:
                conductance[node, node] += s * cap
    for number, name in enumerate(TAPS):
        node = taps_at[number]
        conductance[node, node] += s * (elements[f"c_{name}"] + elements[f"lead_{name}"])
        drive[node] += s * elements[f"lead_{name}"] * ports["vout"]
    conductance[taps_at[tap], taps_at[tap]] += 1 / ron
    drive[taps_at[tap]] += ports["inn"] / ron
    levels = np.linalg.solve(conductance, drive)
    taps = {name: levels[taps_at[number]] for number, name in enumerate(TAPS)}
    first, last = pieces[0], pieces[-1]
    record = dict(ports, **taps)
    record["i_vin"] = ((ports["vin"] - levels[0]) / first[1] + s * (first[2] + elements["c_vin"]) * ports["vin"])
    record["i_inn"] = (ports["inn"] - taps[TAPS[tap]]) / ron + s * elements["c_inn"] * ports["inn"]
    record["i_vout"] = ((ports["vout"] - levels[-1]) / last[1] + s * (last[2] + elements["c_out"]) * ports["vout"]
                        + sum(s * elements[f"lead_{name}"] * (ports["vout"] - taps[name]) for name in TAPS))
    return record


@pytest.mark.parametrize("tap", [0, 3])
def test_gain_network_string_capacitance_recovered(tap):
    # 20 fF a unit, spread unit by unit, read at 100 kHz where the chain is first order
    s = 2j * np.pi * 1e5
    runs = [unit_ladder({port: 1.0 if port == driven else 0.0 for port in ("vin", "inn", "vout")}, tap, s, 20e-15)
            for driven in ("vin", "inn", "vout")]
    found = blockfit.gain_network(1e5, runs, [SEGMENTS[0] / 5 * count for count in UNITS], 360.0, tap, UNITS)
    assert found["c_unit"] == pytest.approx(20e-15, rel=1e-3)
    for name in ("lead_t00", "c_t00", "c_inn"):
        assert found[name] == pytest.approx(ELEMENTS[name], rel=1e-2, abs=0.2e-15), name
    assert found["misfit"] < 1e-3


def test_gain_network_with_the_wrong_units_leaves_the_string_unexplained():
    # the same ladder fitted as if every segment were one unit
    s = 2j * np.pi * 1e5
    runs = [unit_ladder({port: 1.0 if port == driven else 0.0 for port in ("vin", "inn", "vout")}, 0, s, 40e-15)
            for driven in ("vin", "inn", "vout")]
    found = blockfit.gain_network(1e5, runs, [SEGMENTS[0] / 5 * count for count in UNITS], 360.0, 0, UNITS)
    assert found["misfit"] < 1e-3
    with pytest.raises(MeasureError, match="unexplained"):
        blockfit.gain_network(1e5, runs, [SEGMENTS[0] / 5 * count for count in UNITS], 360.0, 0, [1] * 5)


def test_gain_network_with_the_switch_on_the_wrong_tap_fails():
    with pytest.raises(MeasureError, match="unexplained"):
        blockfit.gain_network(1e6, ac_runs(2), SEGMENTS, 360.0, 1, UNITS)


def test_gain_network_with_a_stray_switch_resistance_fails():
    with pytest.raises(MeasureError, match="resistances leave"):
        blockfit.gain_network(1e6, ac_runs(2), SEGMENTS, 400.0, 2, UNITS)


def test_gain_network_with_a_capacitor_it_does_not_hold_fails():
    # a coupling from vout straight to inn, which the model does not have
    runs = ac_runs(2)
    s = 2j * np.pi * 1e6
    coupling = 100e-15
    for run in runs:
        current = s * coupling * (run["vout"] - run["inn"])
        run["i_vout"] = run["i_vout"] + current
        run["i_inn"] = run["i_inn"] - current
    with pytest.raises(MeasureError, match="unexplained"):
        blockfit.gain_network(1e6, runs, SEGMENTS, 360.0, 2, UNITS)


def test_input_capacitance():
    s = 2j * np.pi * 1e6
    assert blockfit.input_capacitance(1e6, (s * 0.6e-12 - 1e-8) * 0.5, 0.5) == pytest.approx(
        0.6e-12, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        blockfit.input_capacitance(1e6, -s * 0.6e-12, 1.0)


# Noise

def test_noise_fit_recovers_white_and_flicker_of_its_own_slope():
    frequency = np.logspace(1, 6, 251)
    found = blockfit.noise_fit(frequency, np.sqrt(2.6e-15 + 2.5e-11 / frequency ** 0.84))
    assert found["white"] == pytest.approx(2.6e-15, rel=1e-6, abs=0)
    assert found["flicker"] == pytest.approx(2.5e-11, rel=1e-6, abs=0)
    assert found["slope"] == pytest.approx(0.84, rel=1e-6, abs=0)
    assert found["misfit_db"] < 1e-6


def test_noise_fit_weighs_decades_alike():
    # four times the points in the top decade must not move the fit
    frequency = np.unique(np.concatenate([np.logspace(1, 6, 251), np.logspace(5, 6, 1001)]))
    found = blockfit.noise_fit(frequency, np.sqrt(2.6e-15 + 2.5e-11 / frequency))
    assert found["white"] == pytest.approx(2.6e-15, rel=1e-6, abs=0)
    assert found["slope"] == pytest.approx(1.0, rel=1e-6, abs=0)


def test_noise_fit_refuses_a_dead_density():
    frequency = np.logspace(1, 6, 251)
    density = np.sqrt(2.6e-15 + 2.5e-11 / frequency)
    density[10] = 0
    with pytest.raises(MeasureError):
        blockfit.noise_fit(frequency, density)


def test_thermal_energy_of_a_resistor():
    kt = 1.380649e-23 * 358.15
    assert blockfit.thermal_energy(np.full(5, np.sqrt(4 * kt * 1e3)), 1e3) == pytest.approx(kt, rel=1e-12, abs=0)
    with pytest.raises(MeasureError, match="not flat"):
        blockfit.thermal_energy(np.sqrt(4 * kt * 1e3) * np.array([1.0, 1.1]), 1e3)


# Decks

def test_bench_deck_keeps_the_extracted_core(tmp_path, monkeypatch):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "ota.spice").write_text(
        "* ota\n.include core.spice\n.subckt ota vdd vss inp inn ibias pd vout\n.ends ota\n")
    (tmp_path / "spice" / "driver.spice").write_text(
        "* driver\n.include ota.spice\n.subckt driver vdd vss vin vref ibias pd g1 g0 vout\n.ends driver\n")
    monkeypatch.setattr(modelbench, "ROOT", tmp_path)
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    template = tmp_path / "bench.sp"
    template.write_text("* bench: title\n.include spice/driver.spice\n.include build/spice/shadows.spice\n"
                        "xdut vdd 0 vin vref ibias pd 0 vdd vout driver\n.control\nop\n.endc\n.end\n")

    deck = Simulator(tmp_path, header, netlist, print).deck(template, "bench", ["echo done"], {"v1_ref": 0.62})
    lines = deck.read_text().splitlines()
    assert lines[0] == "* bench: title"
    assert lines[1] == ".param v1_ref=0.62"
    assert lines[2:4] == [f".include {header.resolve()}", f".include {netlist.resolve()}"]
    assert not any("core.spice" in line or "ota.spice" in line or "driver.spice" in line for line in lines)
    assert ".subckt ota vdd vss inp inn ibias pd vout" in lines
    assert ".subckt driver vdd vss vin vref ibias pd g1 g0 vout" in lines
    assert f".include {tmp_path / 'build' / 'spice' / 'shadows.spice'}" in lines
    assert lines[lines.index(".endc") - 1] == "echo done"
    assert (tmp_path / ".spiceinit").read_text().startswith("set num_threads=1")


def test_deck_without_a_driver_level_fails(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("* bench\nr1 a 0 1k\n.end\n")
    with pytest.raises(MeasureError, match="no level"):
        Simulator(tmp_path, tmp_path / "h", tmp_path / "n", print).deck(template, "bench")


# Bias line

def bias_runs(frequency, gbp=105e-6, cbp=4.0e-12, cbo=52e-15, gm7=1.57e-3, held_extra=0.66e-12):
    s = 2j * np.pi * frequency
    vbp_held = 1 / (gbp + s * (cbp + cbo + held_extra))
    out_held = -(gm7 - s * cbo) * vbp_held
    vout_loop = np.full(frequency.size, 0.5 + 0.1j)
    vbp_loop = vout_loop * s * cbo / (gbp + s * (cbp + cbo))
    return vbp_held, out_held, vbp_loop, vout_loop


def test_bias_line_elements_recovered():
    frequency = np.logspace(5, 7, 21)
    line = blockfit.bias_line(frequency, *bias_runs(frequency))
    assert line["gbp"] == pytest.approx(105e-6, rel=1e-9, abs=0)
    assert line["gm7"] == pytest.approx(1.57e-3, rel=1e-9, abs=0)
    assert line["cbo"] == pytest.approx(52e-15, rel=1e-6, abs=0)
    assert line["cbp"] == pytest.approx(4.0e-12, rel=1e-6, abs=0)


def test_bias_line_of_the_wrong_sign_fails():
    frequency = np.logspace(5, 7, 21)
    vbp_held, out_held, vbp_loop, vout_loop = bias_runs(frequency)
    with pytest.raises(MeasureError, match="gm7"):
        blockfit.bias_line(frequency, vbp_held, -out_held, vbp_loop, vout_loop)
    with pytest.raises(MeasureError, match="1/k"):
        blockfit.bias_line(frequency, vbp_held, out_held, -vbp_loop, vout_loop)


# The gain code from signoff's header

def code_file(tmp_path, code, vref=0.5, vin_centre=None):
    # typed-in windows of the four codes about the 0.5 V reference
    gain = 2 ** code
    low, high = (0.4, 0.9) if code == 0 else (0.3, 1.3)
    vout_centre = (low + high) / 2
    vin_centre = {0: 0.35, 1: 0.35, 2: 0.425, 3: 0.4625}[code] if vin_centre is None else vin_centre
    path = tmp_path / f"code_{code:02b}.spice"
    path.write_text(f"* gain code {code:02b}\n.param code={code} gain={gain} g1_on={code >> 1} g0_on={code & 1}\n"
                    f".param vref_code={vref:.6g} vin_centre={vin_centre} vout_centre={vout_centre}\n"
                    f".param vout_low={low} vout_high={high} vout_step={(high - low) / 2}\n")
    return path


def header_with(tmp_path, *includes):
    header = tmp_path / "header.spice"
    lines = ["* tt", ".include /opt/kit/models.spice", ".temp 27", ".param vdd=1.8"]
    header.write_text("\n".join(lines + [f'.include "{path}"' for path in includes]) + "\n")
    return header


@pytest.mark.parametrize("code", range(4))
def test_header_names_the_code(tmp_path, code):
    settings = modelbench.header_settings(header_with(tmp_path, code_file(tmp_path, code)))
    assert settings["code"] == code
    assert settings["gain"] == 2 ** code


def test_header_without_a_code_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="0 gain-code files"):
        modelbench.header_settings(header_with(tmp_path))


def test_header_with_two_codes_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="2 gain-code files"):
        modelbench.header_settings(header_with(tmp_path, code_file(tmp_path, 0), code_file(tmp_path, 3)))


def test_code_file_with_a_stray_reference_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="vref_code is 0.44"):
        modelbench.header_settings(header_with(tmp_path, code_file(tmp_path, 2, vref=0.44)))


def test_code_file_with_an_input_off_its_window_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="vin_centre is 0.35"):
        modelbench.header_settings(header_with(tmp_path, code_file(tmp_path, 3, vin_centre=0.35)))
