import copy
import json
import math

import numpy as np
import pytest

from lipzero import model


def output_law(window, center=0.8, half_span=0.53, gm6=1.7e-3, g2=20e-6, load=6.04e-6, cubic=0.0, i7=150e-6):
    """A second stage with S = -load + gm6 u + g2 (vout - center) + cubic x^3, and M7 carrying i7."""
    return {"window": window, "center": center, "half_span": half_span, "line": [0.0],
            "delta_range": [-0.05, 0.05], "delta_scale": 0.01,
            "coefficients": [[-load, g2 * half_span, 0.0, cubic], [gm6 * 0.01, 0.0, 0.0, 0.0]],
            "order": [1, 3], "residual_a": 1e-10, "pull_up": [i7]}


UNITS = [5, 4, 6, 7.5, 22.5]
UNIT = 24.8e3 / 15
VREF = 0.5


def network(code=1, lead=(0.1e-12, 0.2e-12, 0.4e-12, 0.8e-12), c_tap=(10e-15,) * 4):
    """The gain network of the code: leads and tap capacitances listed t11 to t00, nearest vin first."""
    low, high = (0.4, 0.9) if code == 0 else (0.3, 1.3)
    vout_q = (low + high) / 2
    return {"code": code, "gain": 2 ** code, "segments": [UNIT * units for units in UNITS], "units": UNITS,
            "lead": list(lead), "c_tap": list(c_tap), "ron": 1.5e3, "c_unit": 0.0, "c_inn": 0.03e-12, "c_inn_pair": 0.27e-12,
            "c_out": 0.05e-12, "res_vc1": 0.0, "res_vc2": 0.0, "rs": 100.0, "r_vref": 1000.0,
            "cload": 10e-12, "vin_q": VREF - (vout_q - VREF) / 2 ** code, "vout_q": vout_q, "vref": VREF,
            "vout_low": low, "vout_high": high,
            "vout_step": (high - low) / 2}


def at_code(params, code, **settings):
    # each law is expanded about the code's own output centre, so a cubic stays odd there
    params["network"] = network(code, **settings)
    params["opamp"]["inn_ref"] = VREF
    for law in params["output_stage"]:
        law["center"] = params["network"]["vout_q"]
    return params


def resistances(params):
    """Rs + Rin and Rf of the code, from the string's units."""
    tap = 3 - params["network"]["code"]
    return params["network"]["rs"] + UNIT * sum(UNITS[:tap + 1]), UNIT * sum(UNITS[tap + 1:])


def base():
    return {
        "corner": "test",
        "units": model.UNITS,
        "opamp": {"gm1": 137e-6, "go1": 0.74e-6, "tau1": 8e-9, "c1": 0.3e-12, "cc": 2e-12, "cdg": 0.0,
                  "c2": 0.5e-12, "gbp": 105e-6, "cbp": 4e-12, "cbo": 0.0, "gm7": 1.5e-3,
                  "v1_ref": 0.62, "inn_ref": 0.5},
        "first_stage": {"i5": 20e-6, "offset": 0.0, "shape": [], "input_range": [-0.4, 0.4],
                        "v1_terms": [], "v1_range": [-0.015, 0.015]},
        "gate_drain": {"window": [0.2, 1.4], "center": 0.8, "half_span": 0.6, "coefficients": [0.0]},
        "nulling": {"s_span": 0.012, "d_span": 0.01, "coefficients": [[0.0, 0.01 / 5.9e3]]},
        "output_stage": [output_law([0.27, 1.33]), output_law([0.17, 1.43], half_span=0.63)],
        "network": network(),
        "noise": {"white": 0.0, "flicker": 0.0, "slope": 1.0, "kt": 0.0},
        "measured": {},
    }


def set_gm6(params, gm6):
    for law in params["output_stage"]:
        law["coefficients"][1][0] = gm6 * law["delta_scale"]


def single_pole():
    """A Miller integrator with a fast second stage: one closed-loop pole at gm1 beta / Cc."""
    params = base()
    params["opamp"].update(gm1=100e-6, go1=1e-6, tau1=1e-13, c1=1e-15)
    params["first_stage"]["i5"] = 1.0
    params["nulling"]["coefficients"] = [[0.0, 0.01 / 1.0]]
    for law in params["output_stage"]:
        law.update(coefficients=output_law(law["window"], half_span=law["half_span"], gm6=1.0, g2=1e-6)["coefficients"],
                   pull_up=[1.0])
    params["network"].update(lead=[0.0] * 4, c_tap=[0.1e-15] * 4, c_inn=0.5e-15, c_inn_pair=0.5e-15, c_out=0.0)
    return params


# Settling

@pytest.mark.parametrize("code, at_pin", [(1, False), (0, False), (3, False), (3, True)])
def test_single_pole_settles_in_the_analytic_time(code, at_pin):
    params = single_pole()
    at_code(params, code, lead=[0.0] * 4, c_tap=[0.1e-15] * 4)
    params["network"].update(c_inn=0.5e-15, c_inn_pair=0.5e-15, c_out=0.0)
    n = params["network"]
    source, feedback = resistances(params)
    # at the pin the source makes up the drop in its own resistance
    scale = source / (source - n["rs"]) if at_pin else 1.0
    beta = source / (source + feedback)
    tau = params["opamp"]["cc"] / (params["opamp"]["gm1"] * beta)
    ramp = model.EDGE
    step = n["vout_step"] / n["gain"] * scale * feedback / source
    # error left after a linear ramp into one pole, then its decay into the band
    left = step * tau / ramp * (1 - math.exp(-ramp / tau))
    expected = ramp + tau * math.log(left / (0.0005 * n["vout_step"]))

    settled = model.settling(params, scale=scale)
    assert settled["rise_ns"] == pytest.approx(expected * 1e9, rel=0.01)
    assert settled["fall_ns"] == pytest.approx(expected * 1e9, rel=0.01)


def test_steps_at_the_pin_make_up_the_source_drop():
    # the string's ratio is exactly the gain, so the pin's step moves vout by the code's step
    params = at_code(single_pole(), 3, lead=[0.0] * 4, c_tap=[0.1e-15] * 4)
    n = params["network"]
    source, _ = resistances(params)
    time, vout, _ = model.step_response(params, [0.8, 1.3], 4e-6, scale=source / (source - n["rs"]))
    assert vout[-1] - vout[0] == pytest.approx(0.5, abs=1e-5)


def test_slower_first_stage_settles_later():
    fast = single_pole()
    slow = single_pole()
    slow["opamp"]["gm1"] /= 2
    assert model.settling(slow)["rise_ns"] > 1.8 * model.settling(fast)["rise_ns"]


def test_tail_current_sets_the_slew_rate():
    # with a fast second stage the first stage's whole tail current runs into Cc
    params = single_pole()
    params["first_stage"]["i5"] = 5e-6
    rise, fall = model.slew_rates(params)
    assert rise == pytest.approx(5e-6 / params["opamp"]["cc"], rel=0.01)
    assert fall == pytest.approx(5e-6 / params["opamp"]["cc"], rel=0.01)


def test_weak_pull_up_slows_the_rising_edge_only():
    params = base()
    params["first_stage"]["i5"] = 20e-6
    for law in params["output_stage"]:
        law["pull_up"] = [40e-6]
    settled = model.settling(params)
    assert settled["rise_ns"] > 1.3 * settled["fall_ns"]


# THD

def with_cubic(params, a3):
    for law in params["output_stage"]:
        law["coefficients"][0][3] = a3
    params["first_stage"]["i5"] = 1.0
    for law in params["output_stage"]:
        law["pull_up"] = [1.0]
    return params


def analytic_hd3(params, a3, amplitude):
    """HD3 in dBc of a cubic output current inside a static loop.

    The current a3 x^3 leaves the output node, whose resistance is 1/(g2 + gL)
    with the loop open and (1 + T0) times lower with it closed; sin^3 holds a
    quarter of its amplitude at the third harmonic.
    """
    o = params["opamp"]
    law = params["output_stage"][0]
    gm6 = law["coefficients"][1][0] / law["delta_scale"]
    g2 = law["coefficients"][0][1] / law["half_span"]
    rin, rf = resistances(params)
    load = g2 + 1 / (rin + rf)
    loop = o["gm1"] * gm6 / (o["go1"] * load) * rin / (rin + rf)
    gain = rf / rin * loop / (1 + loop)
    fundamental = gain * amplitude
    current = a3 * (fundamental / law["half_span"]) ** 3 / 4
    return 20 * math.log10(current / (load * (1 + loop)) / fundamental)


@pytest.mark.parametrize("code", [1, 0, 3])
def test_cubic_inside_known_loop_gives_analytic_hd3(code):
    # the code's full swing by default, so the input's amplitude is the swing over 2 G
    a3 = 0.2e-6
    params = with_cubic(at_code(base(), code), a3)
    n = params["network"]
    amplitude = (n["vout_high"] - n["vout_low"]) / (2 * n["gain"])
    assert model.thd_dbc(params, None, 20.0) == pytest.approx(analytic_hd3(params, a3, amplitude), abs=0.05)


def test_nulling_and_gate_drain_leave_the_static_curve():
    # Mz carries no current at DC and M6's gate-drain capacitance none either
    a3 = 0.2e-6
    params = with_cubic(base(), a3)
    params["nulling"]["coefficients"] = [[0.0, 0.01 / 5.9e3, 3e-8], [0.0, 4e-7, 0.0]]
    params["gate_drain"]["coefficients"] = [72e-15, -3e-15, 4e-15]
    assert model.thd_dbc(params, 1.0, 20.0) == pytest.approx(analytic_hd3(params, a3, 0.25), abs=0.05)


def test_gate_drain_coupling_distorts_at_high_frequency():
    flat = base()
    flat["gate_drain"]["coefficients"] = [72e-15]
    bent = base()
    bent["gate_drain"]["coefficients"] = [72e-15, -3e-15, 4e-15]
    assert model.thd_dbc(bent, 1.0, 100e3) > model.thd_dbc(flat, 1.0, 100e3) + 10


def test_hd3_rises_9_db_for_double_cubic():
    low = model.thd_dbc(with_cubic(base(), 0.1e-6), 1.0, 20.0)
    high = model.thd_dbc(with_cubic(base(), 0.2e-6), 1.0, 20.0)
    assert high - low == pytest.approx(20 * math.log10(2), abs=0.05)


def test_linear_model_floor():
    params = base()
    assert model.thd_dbc(params, 1.0, 10e3) < -140


def test_first_order_resistor_coefficient_gives_hd2():
    clean = base()
    bent = base()
    bent["network"]["res_vc1"] = 1e-3
    assert model.thd_dbc(bent) > model.thd_dbc(clean) + 40


def test_even_resistor_coefficient_cancels_between_equal_units():
    """Every unit of the string carries the same voltage, so the tap's ratio does not bend."""
    bent = base()
    bent["network"]["res_vc2"] = 1e-2
    one_unit = copy.deepcopy(bent)
    one_unit["network"]["units"] = [1.0] * 5
    assert model.thd_dbc(one_unit) > model.thd_dbc(bent) + 20


def test_no_law_for_wider_swing():
    with pytest.raises(model.ModelError, match="no output-stage law"):
        model.thd_dbc(base(), 1.5, 10e3)


# Small signal

def test_open_loop_dc_gain():
    params = base()
    o = params["opamp"]
    load = 20e-6 + 1 / sum(resistances(params))
    expected = 20 * math.log10(o["gm1"] / o["go1"] * 1.7e-3 / load)
    assert model.dc_gain_db(params) == pytest.approx(expected, abs=1e-3)


def test_open_loop_pole_of_the_miller_stage():
    # the two-node Miller stage's dominant pole, g1 g2 / (gm6 Cc + g1 (C2 + Cc) + g2 (C1 + Cc))
    params = base()
    o, n = params["opamp"], params["network"]
    load = 20e-6 + 1 / sum(resistances(params))
    c2 = o["c2"] + n["cload"] + n["c_out"] + sum(n["lead"])
    pole = o["go1"] * load / (1.7e-3 * o["cc"] + o["go1"] * (c2 + o["cc"]) + load * (o["c1"] + o["cc"])) / (2 * math.pi)
    gain = np.abs(model.open_loop(params, [1e-3, pole]))
    assert gain[1] / gain[0] == pytest.approx(1 / math.sqrt(2), rel=0.01)


def test_phase_margin_of_single_pole_loop():
    margin, crossing = model.phase_margin(single_pole())
    assert margin > 85
    params = single_pole()
    source, feedback = resistances(params)
    beta = source / (source + feedback)
    assert crossing == pytest.approx(params["opamp"]["gm1"] * beta / (2 * math.pi * params["opamp"]["cc"]),
                                     rel=0.01)


def test_phase_margin_of_two_pole_loop():
    # T = T0 / ((1 + s/p1)(1 + s/p2)) with p1 from Cc and p2 from the first stage's delay
    params = single_pole()
    o = params["opamp"]
    source, feedback = resistances(params)
    beta = source / (source + feedback)
    crossing = o["gm1"] * beta / (2 * math.pi * o["cc"])
    o["tau1"] = 1 / (2 * math.pi * crossing)
    # at the unity-gain crossing of gm1 beta / (s Cc (1 + s tau1)), w tau1 = 0.786
    wt = math.sqrt((math.sqrt(5) - 1) / 2)
    margin, found = model.phase_margin(params)
    assert margin == pytest.approx(90 - math.degrees(math.atan(wt)), abs=0.3)
    assert found == pytest.approx(crossing * wt, rel=0.01)


def fast(code, lead=0.0):
    """A fast amplifier around the code's network, with a lead capacitor on the code's tap alone."""
    params = single_pole()
    params["opamp"]["gm1"] = 10.0
    leads = [0.0] * 4
    leads[3 - code] = lead
    return at_code(params, code, lead=leads, c_tap=[1e-19] * 4)


# the input's centre and the output's at each code, about the 0.5 V reference
CENTRES = {0: (0.35, 0.65), 1: (0.35, 0.8), 2: (0.425, 0.8), 3: (0.4625, 0.8)}


@pytest.mark.parametrize("code", range(4))
def test_ideal_amplifier_gives_minus_g(code):
    params = fast(code)
    params["network"]["rs"] = 0.0
    driver = model.Driver(params)
    vin, vout = CENTRES[code]
    outputs = [driver.quiescent(level)[model.driver.VOUT] for level in (vin - 0.01, vin, vin + 0.01)]
    assert outputs[1] == pytest.approx(vout, abs=1e-6)
    assert (outputs[2] - outputs[0]) / 0.02 == pytest.approx(-2 ** code, rel=1e-6)
    assert model.closed_loop(params, [1e3])[0] == pytest.approx(-2 ** code, rel=1e-6)


@pytest.mark.parametrize("code", range(4))
def test_feedback_factor_is_one_over_one_plus_g(code):
    # the return ratio over the open loop is what the network feeds back
    params = at_code(base(), code)
    params["network"]["rs"] = 0.0
    beta = model.loop_gain(params, [1e-4])[0] / model.open_loop(params, [1e-4])[0]
    assert abs(beta - 1 / (1 + 2 ** code)) < 1e-9


@pytest.mark.parametrize("code", range(4))
def test_lead_capacitor_zero_where_rf_and_its_capacitance_put_it(code):
    lead = [0.8e-12, 0.4e-12, 0.2e-12, 0.1e-12][code]
    params = fast(code, lead)
    params["opamp"]["gm1"] = 100e-6
    params["network"].update(rs=0.0, c_inn=1e-19, c_inn_pair=0.0)
    source, feedback = resistances(params)
    zero = 1 / (2 * math.pi * feedback * lead)
    frequency = np.array([zero / 10, zero, 10 * zero])
    s = 2j * math.pi * frequency
    expected = source * (1 + s * feedback * lead) / (source * (1 + s * feedback * lead) + feedback)
    beta = model.loop_gain(params, frequency) / model.open_loop(params, frequency)
    assert np.allclose(beta, expected, rtol=1e-4)
    # and the closed loop's pole where the amplifier is fast
    fast_loop = fast(code, lead)
    fast_loop["network"]["rs"] = 0.0
    closed = model.closed_loop(fast_loop, frequency[:2])
    assert np.allclose(closed, -(feedback / source) / (1 + s[:2] * feedback * lead), rtol=1e-3)


@pytest.mark.parametrize("code", range(4))
def test_switch_and_inn_capacitance_make_a_pole(code):
    params = fast(code)
    params["opamp"]["gm1"] = 100e-6
    params["network"].update(rs=0.0, c_inn=1e-12, c_inn_pair=0.0, ron=5e3)
    source, feedback = resistances(params)
    thevenin = source * feedback / (source + feedback)
    pole = 1 / (2 * math.pi * (thevenin + 5e3) * 1e-12)
    frequency = np.array([pole / 10, pole, 10 * pole])
    expected = source / (source + feedback) / (1 + 1j * frequency / pole)
    beta = model.loop_gain(params, frequency) / model.open_loop(params, frequency)
    assert np.allclose(beta, expected, rtol=1e-4)


def nodal_feedback(network, frequency):
    """v(inn) / v(vout) of the passive network by nodal analysis, vin's source grounded.

    Nodes: the taps t11 to t00, then inn.
    """
    tap = 3 - network["code"]
    resistors = [network["rs"] + network["segments"][0], *network["segments"][1:]]
    result = []
    for f in frequency:
        s = 2j * math.pi * f
        matrix = np.zeros((5, 5), complex)
        drive = np.zeros(5, complex)
        for number in range(5):
            # segment from node number - 1 (vin below 0) to node number (vout at 4)
            g = 1 / resistors[number]
            low, high = number - 1, number
            for a, b in ((low, high), (high, low)):
                if 0 <= a < 4:
                    matrix[a, a] += g
                    if 0 <= b < 4:
                        matrix[a, b] -= g
                    elif b == 4:
                        drive[a] += g
        for number in range(4):
            matrix[number, number] += s * (network["c_tap"][number] + network["lead"][number])
            drive[number] += s * network["lead"][number]
        g = 1 / network["ron"]
        matrix[tap, tap] += g
        matrix[tap, 4] -= g
        matrix[4, 4] += g + s * (network["c_inn"] + network["c_inn_pair"])
        matrix[4, tap] -= g
        result.append(np.linalg.solve(matrix, drive)[4])
    return np.array(result)


@pytest.mark.parametrize("code", range(4))
def test_feedback_network_against_nodal_analysis(code):
    # the pair's gate stays off vinn, where the open-loop bench and the return ratio differ
    params = at_code(base(), code, c_tap=(15e-15, 25e-15, 35e-15, 45e-15))
    params["network"].update(ron=3e3, c_inn=0.2e-12, c_inn_pair=0.0)
    frequency = np.logspace(4, 8.5, 7)
    beta = model.loop_gain(params, frequency) / model.open_loop(params, frequency)
    assert np.allclose(beta, nodal_feedback(params["network"], frequency), rtol=1e-6)


def test_bias_line_is_a_high_pass_of_the_output():
    params = base()
    params["opamp"]["cbo"] = 50e-15
    o = params["opamp"]
    frequency = np.array([1e5, 1e6, 1e7])
    s = 2j * math.pi * frequency
    expected = s * o["cbo"] / (o["gbp"] + s * (o["cbp"] + o["cbo"]))
    assert np.allclose(model.bias_line(params, frequency), expected, rtol=1e-9)


def typical():
    """Rounded parameters of the driver at tt, with the 1 Vpp law left linear."""
    params = base()
    params["opamp"].update(gm1=157e-6, go1=1.77e-6, tau1=8.2e-9, c1=1.07e-12, c2=0.44e-12, cc=2.05e-12,
                           cdg=0.34e-12, gbp=105e-6, cbp=4.0e-12, cbo=0.0, gm7=1.57e-3)
    params["first_stage"]["i5"] = 24.5e-6
    params["nulling"]["coefficients"] = [[0.0, 0.01 / 3.75e3]]
    params["gate_drain"]["coefficients"] = [72e-15]
    for law in params["output_stage"]:
        law.update(coefficients=output_law(law["window"], half_span=law["half_span"], gm6=2.82e-3,
                                           g2=18.9e-6)["coefficients"], pull_up=[148e-6])
    params["network"].update(c_inn=0.026e-12, c_inn_pair=0.607e-12, c_out=4e-15)
    return params


def test_jacobian_is_the_derivative_of_the_currents():
    driver = model.Driver(typical())
    y = driver.quiescent(0.35) + np.array([1e-3, 2e-4, 3e-3, -2e-3, 0.05, 1e-3, 2e-3, -1e-3, 4e-3, 3e-3])
    step = 1e-7
    numeric = np.column_stack([(driver.node_currents(y + step * column, 0.35)
                                - driver.node_currents(y - step * column, 0.35)) / (2 * step)
                               for column in np.eye(10)])
    assert np.allclose(driver.jacobian(y, 0.35), numeric, rtol=1e-6, atol=1e-12)


def test_gate_drain_capacitance_couples_v1_to_vout():
    params = base()
    params["gate_drain"]["coefficients"] = [72e-15, -3e-15]
    driver = model.Driver(params)
    capacitance = driver.capacitance(driver.quiescent(0.35))
    assert capacitance[2, 4] == pytest.approx(-capacitance[2, 2] + params["opamp"]["c1"], rel=1e-9, abs=0)
    assert -capacitance[2, 4] == pytest.approx(72e-15, rel=0.05, abs=0)


# Noise

def noise_gain(params):
    source, feedback = resistances(params)
    return (source + feedback) / feedback


@pytest.mark.parametrize("code", range(4))
def test_noise_gain_is_one_plus_one_over_g(code):
    params = at_code(base(), code)
    params["network"]["rs"] = 0.0
    assert model.noise_gain(params) == pytest.approx(1 + 2.0 ** -code, rel=1e-12)


def test_opamp_white_noise_reaches_the_input_through_the_noise_gain():
    params = base()
    params["noise"]["white"] = (30e-9) ** 2
    expected = noise_gain(params) * 30e-9 * math.sqrt(1e6 - 10) * 1e6
    assert model.input_noise_uvrms(params) == pytest.approx(expected, rel=1e-9)


def test_flicker_noise_of_free_slope_integrates_in_closed_form():
    params = base()
    params["noise"].update(flicker=1e-12, slope=0.84)
    expected = noise_gain(params) * math.sqrt(1e-12 * (1e6 ** 0.16 - 10 ** 0.16) / 0.16) * 1e6
    assert model.input_noise_uvrms(params) == pytest.approx(expected, rel=1e-9)


def test_flicker_noise_of_slope_one_integrates_per_decade():
    params = base()
    params["noise"]["flicker"] = 1e-12
    expected = noise_gain(params) * math.sqrt(1e-12 * math.log(1e5)) * 1e6
    assert model.input_noise_uvrms(params) == pytest.approx(expected, rel=1e-9)


def test_resistors_add_their_thermal_noise():
    params = base()
    kt = 1.380649e-23 * 300.15
    params["noise"]["kt"] = kt
    n = params["network"]
    source, feedback = resistances(params)
    density = 4 * kt * (source + source ** 2 / feedback + noise_gain(params) ** 2 * (n["r_vref"] + n["ron"]))
    expected = math.sqrt(density * (1e6 - 10)) * 1e6
    assert model.input_noise_uvrms(params) == pytest.approx(expected, rel=1e-9)


# Parameter files

def test_missing_parameter_file(tmp_path):
    with pytest.raises(model.ModelError, match="no parameter file"):
        model.load_parameters(tmp_path / "parameters.json")


def test_garbled_parameter_file(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"opamp": {"gm1": 1e-4,')
    with pytest.raises(model.ModelError, match="not readable"):
        model.load_parameters(path)


def nan_cc(params):
    params["opamp"]["cc"] = float("nan")


def no_ron(params):
    del params["network"]["ron"]


def code_four(params):
    params["network"].update(code=4, gain=16)


def gain_not_of_the_code(params):
    params["network"]["gain"] = 4


def three_leads(params):
    params["network"]["lead"] = params["network"]["lead"][:3]


def bare_tap(params):
    params["network"]["lead"][0] = 0.0
    params["network"]["c_tap"][0] = 0.0


def text_gm1(params):
    params["opamp"]["gm1"] = "157u"


def capacitance_in_picofarads(params):
    params["units"] = dict(params["units"], **{"opamp.cc": "pF"})


def no_units(params):
    del params["units"]


def ragged_law(params):
    params["output_stage"][0]["coefficients"][1] = [1e-5, 0.0]


def negative_tail(params):
    params["first_stage"]["i5"] = -20e-6


@pytest.mark.parametrize("spoil, message", [
    (nan_cc, "opamp.cc is not finite"),
    (no_ron, "network.ron is missing"),
    (code_four, "network.code must be a gain code"),
    (gain_not_of_the_code, "network.gain is 4"),
    (three_leads, "network.lead must list 4"),
    (bare_tap, "tap t11 carries no capacitance"),
    (text_gm1, "opamp.gm1 is not a number"),
    (capacitance_in_picofarads, "units differ.*opamp.cc"),
    (no_units, "units differ"),
    (ragged_law, "rows differ"),
    (negative_tail, "first_stage.i5 must be positive"),
])
def test_bad_parameter(tmp_path, spoil, message):
    params = base()
    spoil(params)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(params))
    with pytest.raises(model.ModelError, match=message):
        model.load_parameters(path)


def test_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    model.save_parameters(base(), path)
    assert model.load_parameters(path) == base()
