"""Parameters of the error model, each with its unit, and their checks."""
import json
import math
from pathlib import Path


class ModelError(Exception):
    """A parameter set or a model run that cannot give a trustworthy figure."""


# Scalars by section. A file carries this table under "units" and must match it.
SCALARS = {
    "opamp": {
        "gm1": "S", "go1": "S", "tau1": "s", "c1": "F", "cc": "F", "cdg": "F", "c2": "F", "gbp": "S", "cbp": "F", "cbo": "F", "gm7": "S", "v1_ref": "V", "inn_ref": "V",
    },
    "first_stage": {"i5": "A", "offset": "V"},
    "gate_drain": {"center": "V", "half_span": "V"},
    "nulling": {"s_span": "V", "d_span": "V"},
    "network": {
        "code": "1", "gain": "1", "ron": "ohm", "c_unit": "F", "c_inn": "F", "c_inn_pair": "F", "c_out": "F",
        "res_vc1": "1/V", "res_vc2": "1/V^2", "rs": "ohm", "r_vref": "ohm",
        "cload": "F", "vin_q": "V", "vout_q": "V", "vref": "V", "vout_low": "V", "vout_high": "V", "vout_step": "V",
    },
    "noise": {"white": "V^2/Hz", "flicker": "V^2/Hz at 1 Hz", "slope": "1", "kt": "J"},
}

# The gain network's string runs from vin to vout through the taps, nearest vin first.
TAPS = ["t11", "t10", "t01", "t00"]
SEGMENTS = len(TAPS) + 1

# Lists: the string's segments from vin (the first without the source's rs) and their units,
# the lead capacitors from vout to each tap and each tap's own capacitance, the pair's shape w = v + k2 v^2 + k3 v^3 + ..., its current against v1 from the
# second power up, M6's gate-drain capacitance in x = (vout - v1 + v1_ref - center) / half_span,
# Mz's current in s = (v1 + vc - 2 v1_ref) / (2 s_span) and d = (v1 - vc) / d_span, and each
# output-stage law, whose polynomials run in x = (vout - center) / half_span and
# d = (v1 - v1_ref - line(x)) / delta_scale.
LISTS = {
    "network.segments": "ohm",
    "network.units": "1",
    "network.lead": "F",
    "network.c_tap": "F",
    "first_stage.shape": "1/V^(k+1), k from 1",
    "first_stage.input_range": "V",
    "first_stage.v1_terms": "A/V^k, k from 2",
    "first_stage.v1_range": "V",
    "gate_drain.window": "V",
    "gate_drain.coefficients": "F",
    "nulling.coefficients": "A",
    "output_stage.window": "V",
    "output_stage.line": "V",
    "output_stage.delta_range": "V",
    "output_stage.coefficients": "A",
    "output_stage.pull_up": "A",
}
LAW_SCALARS = {"center": "V", "half_span": "V", "delta_scale": "V", "residual_a": "A"}

UNITS = {f"{section}.{name}": unit for section, names in SCALARS.items() for name, unit in names.items()}
UNITS.update(LISTS)
UNITS.update({f"output_stage.{name}": unit for name, unit in LAW_SCALARS.items()})

POSITIVE = {"opamp.gm1", "opamp.go1", "opamp.tau1", "opamp.c1", "opamp.cc", "opamp.c2",
            "gate_drain.half_span", "nulling.s_span", "nulling.d_span", "opamp.gbp", "opamp.cbp", "opamp.gm7", "first_stage.i5", "network.ron",
            "network.c_inn", "network.cload", "network.gain", "network.vout_step", "noise.slope"}
NOT_NEGATIVE = {"opamp.cdg", "opamp.cbo", "network.c_inn_pair", "network.c_out", "network.c_unit",
                "network.rs", "network.r_vref", "noise.white", "noise.flicker", "noise.kt"}


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"parameter {where} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ModelError(f"parameter {where} is not finite: {value!r}")
    if where in POSITIVE and value <= 0:
        raise ModelError(f"parameter {where} must be positive: {value!r}")
    if where in NOT_NEGATIVE and value < 0:
        raise ModelError(f"parameter {where} must not be negative: {value!r}")
    return float(value)


def _numbers(values, where, least=0):
    if not isinstance(values, list) or len(values) < least:
        raise ModelError(f"parameter {where} must list {least} numbers or more")
    return [_number(value, f"{where}[{index}]") for index, value in enumerate(values)]


def _range(values, where):
    low, high = _numbers(values, where, 2)[:2]
    if len(values) != 2 or not low < high:
        raise ModelError(f"parameter {where} must be [low, high]")


def validate(params):
    """Raise ModelError unless every parameter is present, finite and in its unit."""
    if not isinstance(params, dict):
        raise ModelError("parameters are not a JSON object")
    if params.get("units") != UNITS:
        theirs = params.get("units") if isinstance(params.get("units"), dict) else {}
        wrong = sorted(key for key in UNITS if theirs.get(key) != UNITS[key]) or sorted(set(theirs) - set(UNITS))
        raise ModelError(f"parameter units differ from the model's: {', '.join(wrong[:4]) or 'no table'}")
    for section, names in SCALARS.items():
        values = params.get(section)
        if not isinstance(values, dict):
            raise ModelError(f"parameter section {section} is missing")
        for name in names:
            if name not in values:
                raise ModelError(f"parameter {section}.{name} is missing")
            _number(values[name], f"{section}.{name}")

    _network(params["network"])

    first = params["first_stage"]
    _numbers(first.get("shape"), "first_stage.shape")
    _range(first.get("input_range"), "first_stage.input_range")
    _numbers(first.get("v1_terms"), "first_stage.v1_terms")
    _range(first.get("v1_range"), "first_stage.v1_range")

    _range(params["gate_drain"].get("window"), "gate_drain.window")
    _numbers(params["gate_drain"].get("coefficients"), "gate_drain.coefficients", 1)
    _table(params["nulling"].get("coefficients"), "nulling.coefficients")

    laws = params.get("output_stage")
    if not isinstance(laws, list) or not laws:
        raise ModelError("parameter section output_stage holds no law")
    for number, law in enumerate(laws):
        where = f"output_stage[{number}]"
        if not isinstance(law, dict):
            raise ModelError(f"{where} is not an object")
        for name in LAW_SCALARS:
            if name not in law:
                raise ModelError(f"parameter {where}.{name} is missing")
            _number(law[name], f"{where}.{name}")
        if law["half_span"] <= 0 or law["delta_scale"] <= 0:
            raise ModelError(f"{where}: half_span and delta_scale must be positive")
        _range(law.get("window"), f"{where}.window")
        _range(law.get("delta_range"), f"{where}.delta_range")
        _numbers(law.get("line"), f"{where}.line", 1)
        _numbers(law.get("pull_up"), f"{where}.pull_up", 1)
        _table(law.get("coefficients"), f"{where}.coefficients")


def _network(network):
    code = network["code"]
    if code not in range(len(TAPS)):
        raise ModelError(f"parameter network.code must be a gain code from 0 to {len(TAPS) - 1}: {code!r}")
    if network["gain"] != 2 ** code:
        raise ModelError(f"parameter network.gain is {network['gain']!r}, not 2^code for code {code}")
    if not network["vout_low"] < network["vout_high"]:
        raise ModelError("parameters network.vout_low and vout_high must be low, high")
    for name, length in (("segments", SEGMENTS), ("units", SEGMENTS), ("lead", len(TAPS)), ("c_tap", len(TAPS))):
        values = _numbers(network.get(name), f"network.{name}", length)
        if len(values) != length:
            raise ModelError(f"parameter network.{name} must list {length} numbers")
        if name in ("segments", "units") and min(values) <= 0:
            raise ModelError(f"parameter network.{name} must be positive")
        if min(values) < 0:
            raise ModelError(f"parameter network.{name} must not be negative")
    # a tap with no capacitance would leave the node equations without a charge there
    for tap, lead, own in zip(TAPS, network["lead"], network["c_tap"]):
        if lead + own <= 0 and network["c_unit"] <= 0:
            raise ModelError(f"tap {tap} carries no capacitance")


def segment_capacitance(units):
    """A string segment's own capacitance per unit capacitance: (to ground at its vin end,
    to ground at its vout end, across it).

    Each unit is the kit's pi (half its capacitance at each head). A half unit is two
    units in parallel and sits at the segment's vout end. To first order in frequency a
    chain of such units acts on its two ends as C_a + C_b to ground at each end and a
    negative capacitance across it, which grounded lumps alone cannot give.
    """
    whole = int(units)
    pieces = [(1.0, 0.5)] * whole + ([(0.5, 1.0)] if units != whole else [])
    total = sum(resistance for resistance, _ in pieces)
    nodes, position = [], 0.0
    for resistance, cap in pieces:
        nodes.append((position / total, cap))
        position += resistance
        nodes.append((position / total, cap))
    near = sum(cap * (1 - w) ** 2 for w, cap in nodes)
    shared = sum(cap * (1 - w) * w for w, cap in nodes)
    far = sum(cap * w ** 2 for w, cap in nodes)
    return near + shared, far + shared, -shared


def selected_tap(network):
    """Position of the code's tap along the string, counted from vin."""
    return len(TAPS) - 1 - int(network["code"])


def _table(rows, where):
    if not isinstance(rows, list) or len(rows) < 1:
        raise ModelError(f"parameter {where} must hold one row or more")
    widths = {len(_numbers(row, where, 2)) for row in rows}
    if len(widths) != 1:
        raise ModelError(f"parameter {where} rows differ in length")


def load_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no parameter file")
    try:
        params = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not readable as JSON ({error})") from None
    validate(params)
    return params


def save_parameters(params, path):
    params = dict(params, units=UNITS)
    Path(path).write_text(json.dumps(params, indent=2) + "\n")


def copy_parameters(params):
    return json.loads(json.dumps(params))
