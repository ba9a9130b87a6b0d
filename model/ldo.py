# Output error and noise of sieldo

import math
from dataclasses import dataclass

from model.tables import TableError, bracket, check_increasing, check_not_rising, interpolate


@dataclass
class Amplifier:
    """Offset of the error amplifier against the pass-gate level, one curve for each VIN."""
    vin: list          # VIN of each curve, rising
    vsg: list          # gate levels under VIN (VIN - Vg) of each curve, rising
    vos: list          # fb - REF that holds the gate at each level, falling
    vout_draw: list    # current the amplifier draws from VOUT at each level
    ref: float         # REF at the pin


@dataclass
class Divider:
    """Feedback ratio of every code with VOUT forced."""
    beta: list         # fb / VOUT for codes 0 to 31
    draw: list         # current drawn from VOUT at each code
    vout: float        # the forced VOUT


@dataclass
class PassDevice:
    """Drain current of the pass device over Vsg, one curve for each Vsd."""
    vsd: list          # Vsd of each curve, rising
    vsg: list          # Vsg points of each curve, rising
    current: list      # drain current at each point


# amplifier

def ref(amp):
    return amp.ref


def check_amplifier(amp):
    """The offset must never rise as the gate is pulled lower, or the loop has no single level."""
    check_increasing(amp.vin, "amplifier VIN")
    if not len(amp.vin) == len(amp.vsg) == len(amp.vos) == len(amp.vout_draw):
        raise TableError("amplifier: the curves do not match the VIN list")
    for vin, vsg, offset, draw in zip(amp.vin, amp.vsg, amp.vos, amp.vout_draw):
        check_increasing(vsg, f"amplifier gate levels at VIN {vin:g} V")
        if not len(vsg) == len(offset) == len(draw):
            raise TableError(f"amplifier at VIN {vin:g} V: columns of unequal length")
        check_not_rising(offset, f"amplifier offset at VIN {vin:g} V")
    return amp


def _along_vin(vg, vin, amp, values, what):
    low, high, share = bracket(vin, amp.vin, "amplifier VIN")
    at_low = interpolate(vin - vg, amp.vsg[low], values[low], f"{what} at VIN {amp.vin[low]:g} V")
    at_high = interpolate(vin - vg, amp.vsg[high], values[high], f"{what} at VIN {amp.vin[high]:g} V")
    return at_low + share * (at_high - at_low)


def vos(vg, vin, amp):
    """Input offset Vos = fb - REF that holds the pass gate at vg, at this VIN."""
    return _along_vin(vg, vin, amp, amp.vos, "amplifier offset")


def gain(vg, vin, amp, step=5e-3):
    """Open-loop gain A = dVg / dVos at the gate level vg."""
    return 2 * step / (vos(vg + step, vin, amp) - vos(vg - step, vin, amp))


def amplifier_draw(vg, vin, amp):
    return _along_vin(vg, vin, amp, amp.vout_draw, "amplifier VOUT current")


# divider

def check_divider(divider):
    if len(divider.beta) != 32 or len(divider.draw) != 32:
        raise TableError(f"divider: {len(divider.beta)} ratios and {len(divider.draw)} currents, expected 32 each")
    for code, value in enumerate(divider.beta):
        if not 0 < value < 1:
            raise TableError(f"divider: ratio {value!r} at code {code} is outside 0 to 1")
    return divider


def beta(code, divider):
    if not 0 <= code < len(divider.beta):
        raise TableError(f"divider: code {code} is outside 0 to {len(divider.beta) - 1}")
    return divider.beta[code]


def divider_draw(code, vout, divider):
    """Current through the divider, which scales with VOUT."""
    return divider.draw[code] * vout / divider.vout


# pass device

def check_pass(device):
    """Drain current must be positive and rise with Vsg on every curve."""
    check_increasing(device.vsd, "pass device Vsd")
    if not len(device.vsd) == len(device.vsg) == len(device.current):
        raise TableError("pass device: the curves do not match the Vsd list")
    for vsd, vsg, current in zip(device.vsd, device.vsg, device.current):
        check_increasing(vsg, f"pass device Vsg at Vsd {vsd:g} V")
        if len(vsg) != len(current):
            raise TableError(f"pass device at Vsd {vsd:g} V: columns of unequal length")
        if min(current) <= 0:
            raise TableError(f"pass device at Vsd {vsd:g} V: a current is not positive")
        check_increasing(current, f"pass device current at Vsd {vsd:g} V")
    return device


def pass_current(vsg, vsd, device):
    """Drain current I(Vsg, Vsd), interpolated in log I along Vsg and linearly along Vsd."""
    low, high, share = bracket(vsd, device.vsd, "pass device Vsd")
    logs = []
    for index in (low, high):
        currents = device.current[index]
        logs.append(interpolate(vsg, device.vsg[index], [math.log(value) for value in currents],
                                f"pass device Vsg at Vsd {device.vsd[index]:g} V"))
    return math.exp(logs[0] + share * (logs[1] - logs[0]))


def pass_vsg(current, vsd, device):
    """Vsg that carries this drain current, by bisection on the rising I(Vsg)."""
    low, high, _ = bracket(vsd, device.vsd, "pass device Vsd")
    bottom = max(device.vsg[low][0], device.vsg[high][0])
    top = min(device.vsg[low][-1], device.vsg[high][-1])
    if not pass_current(bottom, vsd, device) <= current <= pass_current(top, vsd, device):
        raise TableError(f"pass device: {current * 1e3:.4g} mA lies outside the table at Vsd {vsd:.3g} V")
    for _ in range(60):
        middle = 0.5 * (bottom + top)
        if pass_current(middle, vsd, device) < current:
            bottom = middle
        else:
            top = middle
    return 0.5 * (bottom + top)


def pass_gm_gds(vsg, vsd, device, step=5e-3):
    gm = (pass_current(vsg + step, vsd, device) - pass_current(vsg - step, vsd, device)) / (2 * step)
    gds = (pass_current(vsg, vsd + step, device) - pass_current(vsg, vsd - step, device)) / (2 * step)
    return gm, gds


# output level

@dataclass
class OperatingPoint:
    vout: float
    vg: float
    vsg: float
    pass_current: float
    vos: float


def operating_point(code, vin, load, amp, divider, device, tolerance=1e-9):
    """Solve VOUT = (REF + Vos(Vg, VIN)) / beta(k), where Vg carries the load and the blocks' own draw."""
    vout = ref(amp) / beta(code, divider)
    draw = 0.0
    for iteration in range(100):
        current = load + divider_draw(code, vout, divider) + draw
        vsg = pass_vsg(current, vin - vout, device)
        vg = vin - vsg
        draw = amplifier_draw(vg, vin, amp)
        offset = vos(vg, vin, amp)
        settled = (ref(amp) + offset) / beta(code, divider)
        if iteration > 0 and abs(settled - vout) < tolerance:
            return OperatingPoint(settled, vg, vsg, current, offset)
        vout = settled
    raise TableError(f"operating point at code {code}, VIN {vin:g} V did not converge")


def vout_dc(code, vin, load, amp, divider, device):
    return operating_point(code, vin, load, amp, divider, device).vout


# noise

def loop_gain(frequency, a0, beta_value, gm_pass, r_out, gm1, cc):
    """One-pole loop gain T(f): DC gain A beta gm Rout, unity gain at beta gm1 / (2 pi Cc)."""
    t0 = a0 * beta_value * gm_pass * r_out
    unity = beta_value * gm1 / (2 * math.pi * cc)
    return t0 / (1 + 1j * frequency * t0 / unity)


def output_noise_density(frequency, amp_density, divider_density, pass_density, beta_value, loop, r_out):
    """VOUT noise of the amplifier and the divider at fb, and the pass device's drain current, in V/sqrt(Hz)."""
    at_fb = (amp_density ** 2 + divider_density ** 2) / beta_value ** 2 * abs(loop / (1 + loop)) ** 2
    at_drain = pass_density ** 2 * abs(r_out / (1 + loop)) ** 2
    return math.sqrt(at_fb + at_drain)


def integrated_rms(frequencies, densities):
    """RMS of a density over its band, by the trapezoid rule on the power."""
    check_increasing(frequencies, "noise frequencies")
    if len(frequencies) != len(densities):
        raise TableError(f"noise: {len(frequencies)} frequencies and {len(densities)} densities")
    power = 0.0
    for index in range(1, len(frequencies)):
        width = frequencies[index] - frequencies[index - 1]
        power += 0.5 * (densities[index] ** 2 + densities[index - 1] ** 2) * width
    return math.sqrt(power)
