import json
import math
from pathlib import Path

TRIM_CODES = 8
TRIM_NOMINAL = 3
C1_STEP = 0.06                     # trim step of C1, relative to code 3
C1_LOWEST = 0.82                   # C1 at code 0, relative to code 3
SPEEDS = {1: 20e6, 0: 5e6}

TOP_FIELDS = ("corner", "vdd", "full_scale_v", "input_offset_v", "trip_points", "weights",
              "dynamic_pct", "speeds")
SPEED_FIELDS = ("clock_hz", "k1", "k2", "k2_cal", "k0", "tune_c_ratio", "int1", "int2",
                "summer_tau_s", "excess_delay_s", "noise_psd")
INTEGRATOR_FIELDS = ("tau_s", "dc_gain", "ugf_hz")


class ParameterError(ValueError):
    """A parameter file that is missing, unreadable or off the schema."""


def load(path):
    """Read and check a parameter file; every failure raises ParameterError naming the file and field."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"{path}: cannot read the parameter file ({error.strerror})") from None
    try:
        params = json.loads(text, parse_constant=_reject_constant)
    except (json.JSONDecodeError, ParameterError) as error:
        raise ParameterError(f"{path}: not valid JSON ({error})") from None
    try:
        return validate(params)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


def validate(params):
    """Check every field of a parameter dictionary against the schema and return it."""
    _fields(params, TOP_FIELDS, "the file")
    if not isinstance(params["corner"], str) or not params["corner"]:
        raise ParameterError("field corner: expected a non-empty string")
    _number(params["vdd"], "vdd", low=0)
    _number(params["full_scale_v"], "full_scale_v", low=0)
    _number(params["input_offset_v"], "input_offset_v")
    _numbers(params["trip_points"], 7, "trip_points")
    _numbers(params["weights"], 3, "weights", low=0)
    _numbers(params["dynamic_pct"], 2, "dynamic_pct")
    _fields(params["speeds"], tuple(str(speed) for speed in SPEEDS), "speeds")
    for speed in SPEEDS:
        _speed(params["speeds"][str(speed)], f"speeds.{speed}")
    return params


def speed_parameters(params, speed):
    """The block of one speed: 1 for 20 MHz, 0 for 5 MHz."""
    if speed not in SPEEDS:
        raise ParameterError(f"speed {speed!r}: expected 1 (20 MHz) or 0 (5 MHz)")
    return params["speeds"][str(speed)]


def relative_c1(code):
    """C1 at a trim code over C1 at code 3."""
    return C1_LOWEST + C1_STEP * code


def ideal_parameters(excess_fraction=0.06):
    """Parameters with no errors and no noise, with k1 and k0 set for the given excess delay (fraction of T).

    The OTAs get 180 dB of gain and a 1 THz loop bandwidth and the summer a 0.1 ps pole, so that
    none of them moves the loop measurably, while the loop keeps every state of the real one.
    """
    from .loop import coefficients

    k1, k2, k0 = coefficients(0.5 + excess_fraction)
    speeds = {}
    for speed, clock in SPEEDS.items():
        period = 1 / clock
        scale = 20e6 / clock
        speeds[str(speed)] = {
            "clock_hz": clock,
            "k1": [round(k1 / relative_c1(code), 6) for code in range(TRIM_CODES)],
            "k2": k2,
            "k2_cal": k2 / 4,
            "k0": round(k0, 6),
            "tune_c_ratio": 4.0,
            "int1": {"tau_s": 48e-9 * scale, "dc_gain": 1e9, "ugf_hz": 1e12},
            "int2": {"tau_s": 98e-9 * scale, "dc_gain": 1e9, "ugf_hz": 1e12},
            "summer_tau_s": 1e-13,
            "excess_delay_s": round(excess_fraction * period, 15),
            "noise_psd": [[1e3, 0.0], [clock / 32, 0.0]],
        }
    return {
        "corner": "nominal",
        "vdd": 1.8,
        "full_scale_v": 0.70,
        "input_offset_v": 0.0,
        "trip_points": [-6.0, -4.0, -2.0, 0.0, 2.0, 4.0, 6.0],
        "weights": [4.0, 2.0, 1.0],
        "dynamic_pct": [0.0, 0.0],
        "speeds": speeds,
    }


# CHECKS
def _reject_constant(name):
    raise ParameterError(f"{name} is not a number")


def _fields(block, names, where):
    if not isinstance(block, dict):
        raise ParameterError(f"{where}: expected an object with fields {', '.join(names)}")
    missing = [name for name in names if name not in block]
    extra = [name for name in block if name not in names]
    if missing:
        raise ParameterError(f"{where}: missing field {', '.join(missing)}")
    if extra:
        raise ParameterError(f"{where}: unknown field {', '.join(extra)}")


def _number(value, where, low=None, high=None, allow_low=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"field {where}: expected a finite number, got {value!r}")
    if low is not None and (value < low or (value == low and not allow_low)):
        relation = "at least" if allow_low else "above"
        raise ParameterError(f"field {where}: {value!r} must be {relation} {low}")
    if high is not None and value >= high:
        raise ParameterError(f"field {where}: {value!r} must be below {high}")
    return float(value)


def _numbers(values, count, where, low=None):
    if not isinstance(values, list) or len(values) != count:
        got = f"{len(values)} values" if isinstance(values, list) else repr(values)
        raise ParameterError(f"field {where}: expected a list of {count} numbers, got {got}")
    for index, value in enumerate(values):
        _number(value, f"{where}[{index}]", low=low)


def _speed(block, where):
    _fields(block, SPEED_FIELDS, where)
    clock = _number(block["clock_hz"], f"{where}.clock_hz", low=0)
    _numbers(block["k1"], TRIM_CODES, f"{where}.k1", low=0)
    for name in ("k2", "k2_cal", "k0", "tune_c_ratio", "summer_tau_s"):
        _number(block[name], f"{where}.{name}", low=0)
    for name in ("int1", "int2"):
        _fields(block[name], INTEGRATOR_FIELDS, f"{where}.{name}")
        for field in INTEGRATOR_FIELDS:
            _number(block[name][field], f"{where}.{name}.{field}", low=0)
    _number(block["excess_delay_s"], f"{where}.excess_delay_s", low=0, high=0.5 / clock, allow_low=True)
    table = block["noise_psd"]
    if not isinstance(table, list) or len(table) < 2:
        raise ParameterError(f"field {where}.noise_psd: expected a list of at least two [f_hz, v2_per_hz] pairs")
    previous = 0.0
    for index, row in enumerate(table):
        if not isinstance(row, list) or len(row) != 2:
            raise ParameterError(f"field {where}.noise_psd[{index}]: expected a [f_hz, v2_per_hz] pair, got {row!r}")
        frequency = _number(row[0], f"{where}.noise_psd[{index}][0]", low=previous)
        _number(row[1], f"{where}.noise_psd[{index}][1]", low=0, allow_low=True)
        previous = frequency
