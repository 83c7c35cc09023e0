# ==============================================================================
# trim.py  trim code picker from measured outputs
# ==============================================================================
import math
from numbers import Real

CODES = range(16)
TARGET_VOLTS = 1.2


class TrimInputError(ValueError):
    """The measured outputs can't be trusted to pick a code from."""


def checked_outputs(measured):
    """Return {code: volts} for exactly the codes 0..15, or raise TrimInputError."""
    if isinstance(measured, dict):
        pairs = list(measured.items())
    else:
        try:
            pairs = [tuple(pair) for pair in measured]
        except TypeError as error:
            raise TrimInputError(f"measured outputs must be (code, volts) pairs: {error}") from None

    outputs = {}
    for pair in pairs:
        if len(pair) != 2:
            raise TrimInputError(f"a measurement must be one (code, volts) pair, got {pair!r}")
        code, volts = pair
        if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
            raise TrimInputError(f"code {code!r} is not a whole number from 0 to 15")
        if isinstance(volts, bool) or not isinstance(volts, Real) or not math.isfinite(volts):
            raise TrimInputError(f"output at code {code} is {volts!r}, not a finite number of volts")
        if code in outputs:
            raise TrimInputError(f"code {code} is measured twice")
        outputs[code] = float(volts)

    missing = [code for code in CODES if code not in outputs]
    if missing:
        raise TrimInputError(f"codes {missing} have no measured output (16 are needed)")
    return outputs


def pick_code(measured, target=TARGET_VOLTS):
    """The code whose output is nearest target.

    A tie goes to the lower code, so the answer does not depend on the order in
    which the codes were measured.
    """
    if isinstance(target, bool) or not isinstance(target, Real) or not math.isfinite(target):
        raise TrimInputError(f"target {target!r} is not a finite number of volts")
    outputs = checked_outputs(measured)
    return min(CODES, key=lambda code: (abs(outputs[code] - target), code))


def residual_volts(measured, target=TARGET_VOLTS):
    """Signed error of the picked code's output."""
    outputs = checked_outputs(measured)
    return outputs[pick_code(outputs, target)] - target
