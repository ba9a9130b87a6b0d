# Production trim procedure

import math
import numbers
from dataclasses import dataclass

TARGET_VOLTS = 1.2
MEASURED_CODE = 16
FIRST_CODE = 0
LAST_CODE = 31

# divider units below tap 0; code k has 416 - k units below its tap
UNITS_BELOW_TAP0 = 416


@dataclass(frozen=True)
class TrimResult:
    code: int
    predicted_volts: float
    ideal_code: float
    clamped: bool
    message: str


def check_measurement(v16):
    if v16 is None:
        raise ValueError("trim: the code 16 measurement is missing")
    if isinstance(v16, bool) or not isinstance(v16, numbers.Real):
        raise ValueError(f"trim: the code 16 measurement is not a number: {v16!r}")
    value = float(v16)
    if not math.isfinite(value):
        raise ValueError(f"trim: the code 16 measurement is not finite: {value!r}")
    if value <= 0.0:
        raise ValueError(f"trim: the code 16 measurement must be above 0 V, got {value!r}")
    return value


def predict(v16, code):
    if code < FIRST_CODE or code > LAST_CODE:
        raise ValueError(f"trim: code {code} is outside {FIRST_CODE} to {LAST_CODE}")
    value = check_measurement(v16)
    return value * (UNITS_BELOW_TAP0 - MEASURED_CODE) / (UNITS_BELOW_TAP0 - code)


def pick_code(v16, target=TARGET_VOLTS):
    value = check_measurement(v16)

    # pick the code whose predicted output is nearest the target
    codes = range(FIRST_CODE, LAST_CODE + 1)
    code = min(codes, key=lambda k: (abs(predict(value, k) - target), k))
    predicted = predict(value, code)

    # flag a measurement that the range cannot reach
    ideal = UNITS_BELOW_TAP0 - value * (UNITS_BELOW_TAP0 - MEASURED_CODE) / target
    clamped = (code == FIRST_CODE and ideal < FIRST_CODE) or (code == LAST_CODE and ideal > LAST_CODE)
    if clamped:
        message = (f"trim clamped at code {code}: V16 {value:.6f} V needs code {ideal:.1f}, "
                   f"so the output is predicted at {predicted:.6f} V")
    else:
        message = f"trim code {code}, output predicted at {predicted:.6f} V"
    return TrimResult(code, predicted, ideal, clamped, message)
