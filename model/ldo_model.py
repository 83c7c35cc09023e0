# ==============================================================================
# ldo_model.py  output error and noise model of the regulator
# ==============================================================================
"""VOUT(code, T, VDD, I) = (1 + R1/R2) (VREF(code, T) + VOS(T)) - (I - I0) Rout + (VDD - VDD0) / PSRR_dc

VREF(code, T) = VGS3 + VGS2(VSB)
VGS2(VSB)     = VGS2(0) + gamma (sqrt(2phiF + VSB) - sqrt(2phiF))
VSB           = VMID (1 - k/16),  k = 15 - code,  VMID = VGS3

VOS, Rout and PSRR_dc are taken at the trim conditions I0 = 1 mA, VDD0 = 1.8 V, so the load
and line terms vanish there. PSRR_dc = dVDD/dVOUT keeps its sign: the loop's own line and the
reference's line through the divider gain add as sensitivities, either of which may be negative. Between the characterised temperatures every term is the
quadratic through its three values.

Each rail has its own parameter set at each corner, fitted from its own block runs.

Output noise: S_out(f) = |H(f)|^2 S_ref(f) + S_loop(f), with S_ref the reference's noise at
VREF after Cref, H the loop's gain from VREF to VOUT, and S_loop the amplifier, bias, pass
device and divider together, from the loop with a quiet VREF.
"""
import json
import math
from dataclasses import dataclass, fields
from numbers import Real
from pathlib import Path

import numpy as np

from model.trim import TrimInputError, checked_outputs

CODES = range(16)
RAILS = ("rf", "syn")
LADDER_TAPS = 16
TRIM_LOAD = 1e-3
TRIM_VDD = 1.8
TRIM_TEMP = 27.0


class ModelError(ValueError):
    """A parameter set that the model can't be evaluated from."""


# ==============================================================================
# Reference
# ==============================================================================
def source_body_volts(code, vmid):
    """M2's source-to-body voltage: the tree selects tap k = 15 - code of the ladder."""
    tap = 15 - code
    return vmid * (1 - tap / LADDER_TAPS)


@dataclass(frozen=True)
class Reference:
    """The stack at one temperature."""
    vmid: float       # VGS3, also the ladder's span
    vgs2_zero: float  # M2's VGS with its body on its source
    gamma: float      # body-effect coefficient, V^0.5
    two_phi: float    # 2 phi_F

    def vref(self, code):
        vsb = source_body_volts(code, self.vmid)
        return self.vmid + self.vgs2_zero + self.gamma * (math.sqrt(self.two_phi + vsb) - math.sqrt(self.two_phi))


def fit_reference(vref_by_code, vmid, two_phi_grid=np.linspace(0.2, 3.0, 281)):
    """Least-squares VGS2(0), gamma and 2phiF to VREF at the sixteen codes, VMID measured.

    2phiF is searched on a grid; for each value the other two enter linearly.
    Returns the Reference and the largest |fit - measured| in volts.
    """
    measured = np.array([vref_by_code[code] for code in CODES]) - vmid
    vsb = np.array([source_body_volts(code, vmid) for code in CODES])
    best = None
    for two_phi in two_phi_grid:
        body = np.sqrt(two_phi + vsb) - math.sqrt(two_phi)
        design = np.column_stack([np.ones_like(body), body])
        coefficients, *_ = np.linalg.lstsq(design, measured, rcond=None)
        worst = float(np.max(np.abs(design @ coefficients - measured)))
        if best is None or worst < best[0]:
            best = worst, Reference(float(vmid), float(coefficients[0]), float(coefficients[1]), float(two_phi))
    return best[1], best[0]


# ==============================================================================
# Parameters
# ==============================================================================
@dataclass(frozen=True)
class Parameters:
    """Figures of the blocks at one corner; each tuple holds one value per temperature."""
    temps: tuple            # C, three, rising
    reference: tuple        # Reference at each temperature
    divider_ratio: tuple    # R1/R2
    offset: tuple           # VOS = FB - VREF in the loop at I0, VDD0, volts
    rout: float             # ohms, from 1 to 5 mA at 27 C
    loop_line: float        # dVOUT/dVDD of the loop with VREF held, V/V
    reference_line: float   # dVREF/dVDD of the reference at code 8, V/V

    def gain(self, temp):
        return 1 + quadratic(self.temps, self.divider_ratio, temp)

    def vref(self, code, temp):
        return quadratic(self.temps, [stack.vref(code) for stack in self.reference], temp)

    def line(self):
        """dVOUT/dVDD = 1/PSRR_dc: the loop's own line plus the reference's through the divider gain."""
        return self.loop_line + (1 + self.divider_ratio[self.temps.index(TRIM_TEMP)]) * self.reference_line

    def vout(self, code, temp=TRIM_TEMP, vdd=TRIM_VDD, load=TRIM_LOAD):
        if code not in CODES:
            raise ModelError(f"code {code!r} is not a whole number from 0 to 15")
        offset = quadratic(self.temps, self.offset, temp)
        return (self.gain(temp) * (self.vref(code, temp) + offset)
                - (load - TRIM_LOAD) * self.rout + (vdd - TRIM_VDD) * self.line())

    def as_dict(self):
        values = {field.name: getattr(self, field.name) for field in fields(self)}
        values["reference"] = [vars(stack) for stack in self.reference]
        values["temps"] = list(self.temps)
        values["divider_ratio"] = list(self.divider_ratio)
        values["offset"] = list(self.offset)
        return values

    @classmethod
    def from_dict(cls, values):
        """Parameters from a mapping such as as_dict gives; a missing or garbled entry raises ModelError."""
        if not isinstance(values, dict):
            raise ModelError(f"parameters must be a mapping, got {type(values).__name__}")
        names = {field.name for field in fields(cls)}
        missing = sorted(names - values.keys())
        unknown = sorted(values.keys() - names)
        if missing or unknown:
            raise ModelError(f"parameters missing {missing or 'none'}, unknown {unknown or 'none'}")

        temps = number_list(values["temps"], "temps")
        if temps != sorted(temps) or len(set(temps)) != len(temps) or TRIM_TEMP not in temps:
            raise ModelError(f"temps {temps} must rise and hold {TRIM_TEMP} C")
        stacks = values["reference"]
        if not isinstance(stacks, list) or len(stacks) != len(temps):
            raise ModelError(f"reference must hold one stack for each of the {len(temps)} temperatures")
        reference = []
        for index, stack in enumerate(stacks):
            wanted = {field.name for field in fields(Reference)}
            if not isinstance(stack, dict) or stack.keys() != wanted:
                raise ModelError(f"reference[{index}] must hold exactly {sorted(wanted)}")
            stack = {name: number(stack[name], f"reference[{index}].{name}") for name in wanted}
            if stack["vmid"] <= 0 or stack["two_phi"] <= 0:
                raise ModelError(f"reference[{index}]: vmid and two_phi must be positive")
            reference.append(Reference(**stack))

        ratio = number_list(values["divider_ratio"], "divider_ratio", len(temps))
        if min(ratio) <= 0:
            raise ModelError("divider_ratio must be positive")
        return cls(tuple(temps), tuple(reference), tuple(ratio),
                   tuple(number_list(values["offset"], "offset", len(temps))),
                   number(values["rout"], "rout"), number(values["loop_line"], "loop_line"),
                   number(values["reference_line"], "reference_line"))


def number(value, name):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise ModelError(f"{name} = {value!r} is not a finite number")
    return float(value)


def number_list(values, name, length=None):
    if not isinstance(values, (list, tuple)) or (length is not None and len(values) != length):
        raise ModelError(f"{name} must be a list of {length or 'some'} numbers")
    return [number(value, f"{name}[{index}]") for index, value in enumerate(values)]


def quadratic(xs, ys, x):
    """The polynomial through the points (xs, ys) at x: three points give the quadratic."""
    total = 0.0
    for i, (xi, yi) in enumerate(zip(xs, ys)):
        weight = 1.0
        for j, xj in enumerate(xs):
            if j != i:
                weight *= (x - xj) / (xi - xj)
        total += weight * yi
    return total


def worst_error(parameters, measured):
    """(code, model - measured) at the code where the model is furthest off, at the trim conditions.

    measured holds VOUT of the transistors at every code; a tie goes to the lower code.
    """
    try:
        outputs = checked_outputs(measured)
    except TrimInputError as error:
        raise ModelError(f"measured outputs: {error}") from None
    errors = {code: parameters.vout(code) - outputs[code] for code in CODES}
    code = min(CODES, key=lambda code: (-abs(errors[code]), code))
    return code, errors[code]


# ==============================================================================
# Noise
# ==============================================================================
@dataclass(frozen=True)
class Noise:
    """Spectra on one frequency grid, V^2/Hz, and the loop's gain from VREF to VOUT."""
    frequency: tuple
    reference: tuple   # at VREF, after Cref
    loop: tuple        # at VOUT, VREF quiet
    divider: tuple     # at FB, VOUT held: the divider's own share, referred through |H|
    gain: tuple        # |VOUT / VREF|

    def __post_init__(self):
        length = len(self.frequency)
        if length < 2 or any(len(values) != length for values in (self.reference, self.loop, self.divider, self.gain)):
            raise ModelError("noise spectra must share one frequency grid of two or more points")
        if any(later <= earlier for earlier, later in zip(self.frequency, self.frequency[1:])):
            raise ModelError("noise frequencies must rise")
        for name in ("frequency", "reference", "loop", "divider", "gain"):
            values = getattr(self, name)
            if not all(math.isfinite(value) for value in values):
                raise ModelError(f"noise {name} holds a value that is not finite")
            if min(values) < 0:
                raise ModelError(f"noise {name} holds a negative value")

    def output(self):
        """S_out(f) at VOUT, with the parts it is made of."""
        gain = np.array(self.gain) ** 2
        reference = gain * np.array(self.reference)
        loop = np.array(self.loop)
        divider = gain * np.array(self.divider)
        return {"total": reference + loop, "reference": reference, "loop": loop, "divider": divider}

    def integral(self, low, high, part="total"):
        """RMS volts of a part of S_out between low and high (trapezoids on the grid)."""
        frequency = np.array(self.frequency)
        if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or low >= high:
            raise ModelError(f"{low}-{high} Hz is not inside the spectrum's {frequency[0]}-{frequency[-1]} Hz")
        inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
        density = self.output()[part][inside]
        grid = frequency[inside]
        return math.sqrt(float(np.sum((density[1:] + density[:-1]) / 2 * np.diff(grid))))


# ==============================================================================
# Parameter files
# ==============================================================================
def read_parameter_file(path, rail, corner):
    """Parameters and Noise of one rail at one corner, from the model bench's model_parameters.json.

    The file must name exactly that rail and corner, so one rail's set never stands in for the other's.
    """
    if rail not in RAILS:
        raise ModelError(f"rail {rail!r} is not one of {list(RAILS)}")
    try:
        saved = json.loads(Path(path).read_text())
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror or error}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not JSON: {error}") from None

    wanted = {"rail", "corner", "parameters", "noise"}
    if not isinstance(saved, dict) or saved.keys() != wanted:
        raise ModelError(f"{path} must hold exactly {sorted(wanted)}")
    if saved["rail"] != rail:
        raise ModelError(f"{path} holds the parameters of rail {saved['rail']!r}, not {rail!r}")
    if saved["corner"] != corner:
        raise ModelError(f"{path} holds the parameters of corner {saved['corner']!r}, not {corner!r}")

    spectra = saved["noise"]
    names = [field.name for field in fields(Noise)]
    if not isinstance(spectra, dict) or spectra.keys() != set(names):
        raise ModelError(f"{path}: noise must hold exactly {sorted(names)}")
    noise = Noise(*(tuple(number_list(spectra[name], f"noise.{name}")) for name in names))
    return Parameters.from_dict(saved["parameters"]), noise
