"""Model of the filter threshold, its mismatch and noise, and the WTA lead, from block runs at one corner."""

import math
import re

import numpy as np
from scipy.optimize import brentq

from bronze_spot.measure import MeasureError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
PIXELS = 8
CODES = 32
GUARD_CODES = 2
# The code in use on a channel without mismatch, whose code 0 holds the dark frame
MATCHED_CODE = GUARD_CODES

# Device groups of the threshold error
GROUPS = ("input and resistor", "PMOS copies", "bank and unit NMOS", "DAC")


# V-TO-I AND MIRRORS

class Filter:
    """Filter threshold of one pixel against seven at the background, from the block runs.

    vtoi run, against the input voltage V:
        I_cmp(V)   copy into the comparator node        (I_k = (V - V_GS) / R, mirrored by XMp2)
        I_bank(V)  copy into the sum bank                (XMp1)
        I_rep(V)   half-size copy into the replica       (XMp3)
    average and eps_dac run, against the bank copies' sum S, for each code c:
        I_unit(S, c) = kappa(S) (S + I_eps(S, c)) / 8    (XMu_k against the eight XMb)
    A pixel passes where its copy exceeds its unit:
        I_cmp(V_0) > I_unit(I_bank(V_0) + 7 I_bank(V_b), c)
    and epsilon is the switching point V_0 less the background V_b.
    """

    def __init__(self, vtoi, average):
        self.volts = _increasing(vtoi["vin"], "vtoi input")
        self.copy = vtoi["cmp"]
        self.bank = vtoi["bank"]
        self.replica = vtoi["rep"]
        self.sums = _increasing(average["sum"], "bank sum")
        self.unit = np.asarray(average["unit"])      # [code, sum]
        self.epsilon_current = np.asarray(average["dac"])
        if self.unit.shape != (CODES, self.sums.size) or self.epsilon_current.shape != self.unit.shape:
            raise MeasureError(f"the average run holds {self.unit.shape}, not {CODES} codes by {self.sums.size} sums")
        for name, wave in (("copy", self.copy), ("bank copy", self.bank), ("replica copy", self.replica)):
            if np.any(np.diff(wave) <= 0):
                raise MeasureError(f"the vtoi {name} current does not rise with the input")

    def current(self, wave, volts):
        if np.any(volts < self.volts[0]) or np.any(volts > self.volts[-1]):
            raise MeasureError(f"input {np.min(volts):.3f} to {np.max(volts):.3f} V lies outside the vtoi run")
        return np.interp(volts, self.volts, wave)

    def unit_current(self, total, code):
        if np.any(total < self.sums[0]) or np.any(total > self.sums[-1]):
            raise MeasureError(f"bank sum {np.max(total) * 1e6:.2f} uA lies outside the average run")
        return np.interp(total, self.sums, self.unit[code])

    def kappa(self, total):
        """Unit output over an eighth of the bank's input, at code 0."""
        return self.unit_current(total, 0) * PIXELS / total

    def surplus(self, pixel, background, code):
        """Copy less unit on pixel 0's node, seven pixels at the background."""
        total = self.current(self.bank, pixel) + (PIXELS - 1) * self.current(self.bank, background)
        return self.current(self.copy, pixel) - self.unit_current(total, code)

    def switching_point(self, background, code):
        low = background - 0.05
        high = min(background + 0.6, self.volts[-1])
        if self.surplus(low, background, code) >= 0 or self.surplus(high, background, code) <= 0:
            raise MeasureError(f"no switching point between {low:.2f} and {high:.2f} V at code {code}")
        return brentq(lambda volts: self.surplus(volts, background, code), low, high, xtol=1e-6)

    def epsilon(self, background, code):
        return self.switching_point(background, code) - background

    def slope(self, background, code):
        """d(surplus)/dV_0 at the switching point, the filter's transconductance."""
        point = self.switching_point(background, code)
        step = 2e-3
        return (self.surplus(point + step, background, code) - self.surplus(point - step, background, code)) / (2 * step)


def _increasing(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 3 or np.any(np.diff(values) <= 0):
        raise MeasureError(f"the {name} sweep does not increase")
    return values


# MISMATCH

def device_sigma(delvto_mm, factuo_mm, width_um, length_um):
    """Pelgrom sigmas of one device as the kit draws them: delvto and factuo over sqrt(W L)."""
    root = math.sqrt(width_um * length_um)
    return delvto_mm / root, factuo_mm / root


def current_error_sigma(gm_over_id, delvto_sigma, factuo_sigma):
    """Relative drain current error at a fixed gate voltage: dI/I = -(gm/I) dV_T + dbeta/beta."""
    return math.hypot(gm_over_id * delvto_sigma, factuo_sigma)


class Mismatch:
    """Seeded draws of every pixel's threshold error, by device group.

    For pixel k, with e(M) = -(gm/I) dV_T + dbeta/beta the relative current error of device M:
        V-to-I   I_k(V) = I(V - dV_in) (1 - dR/R),  dV_in = dV_T + (I/gm) dbeta/beta
        copies   c_k = 1 + e(XMp2) - e(XMp0),  b_k = 1 + e(XMp1) - e(XMp0)
        unit     u_k = 1 + e(XMu_k) - mean e(XMb)
        DAC      I_eps (1 + d),  d = e(bits) - e(XMd), common to the row
    and pixel k passes where c_k I_k(V_k) > u_k kappa (sum_j b_j I_j(V_j) + I_eps (1 + d)) / 8.
    """

    def __init__(self, sigmas, rows, seed):
        self.sigmas = sigmas
        generator = np.random.default_rng(seed)
        shape = (rows, PIXELS)
        self.draws = {name: generator.standard_normal(shape) for name in
                      ("input", "resistor", "diode", "copy", "bank", "unit", "bank_mean", "dac")}
        self.draws["bank_mean"] = self.draws["bank_mean"][:, :1]
        self.draws["dac"] = self.draws["dac"][:, :1]

    def factors(self, groups=GROUPS):
        """Input offset (V), resistor, copy, bank copy, unit and DAC factors of every pixel, for some groups."""
        sigma = self.sigmas
        draw = self.draws
        zero = np.zeros_like(draw["input"])
        on = {group: group in groups for group in GROUPS}
        offset = draw["input"] * sigma["input_v"] if on["input and resistor"] else zero
        resistor = draw["resistor"] * sigma["resistor"] if on["input and resistor"] else zero
        if on["PMOS copies"]:
            diode = draw["diode"] * sigma["diode"]
            copy = 1 + draw["copy"] * sigma["copy"] - diode
            bank = 1 + draw["bank"] * sigma["copy"] - diode
        else:
            copy = bank = 1 + zero
        if on["bank and unit NMOS"]:
            unit = 1 + draw["unit"] * sigma["unit"] - draw["bank_mean"] * sigma["unit"] / math.sqrt(PIXELS)
        else:
            unit = 1 + zero
        dac = 1 + (draw["dac"] * sigma["dac"] if on["DAC"] else 0 * draw["dac"])
        return offset, resistor, copy, bank, unit, dac


def margins(filter_, factors, volts, code):
    """Copy less unit current of every pixel of a row with inputs volts [rows, 8], at one code."""
    offset, resistor, copy, bank, unit, dac = factors
    current = filter_.current(filter_.copy, volts - offset) * (1 - resistor)
    bank_current = filter_.current(filter_.bank, volts - offset) * (1 - resistor)
    total = np.sum(bank * bank_current, axis=1, keepdims=True)
    nominal_epsilon = np.interp(total, filter_.sums, filter_.epsilon_current[code])
    total_in = total + nominal_epsilon * (dac - 1)
    unit_current = unit * filter_.unit_current(total_in, code)
    return copy * current - unit_current


def threshold_errors(filter_, mismatch, background, code, groups=GROUPS):
    """Each pixel's switching point less the nominal one (V), seven pixels at the background."""
    point = filter_.switching_point(background, code)
    slope = filter_.slope(background, code)
    rows = mismatch.draws["input"].shape[0]
    errors = np.empty((rows, PIXELS))
    factors = mismatch.factors(groups)
    for pixel in range(PIXELS):
        volts = np.full((rows, PIXELS), background)
        volts[:, pixel] = point
        errors[:, pixel] = -margins(filter_, factors, volts, code)[:, pixel] / slope
    return errors


# CALIBRATION AND FALSE OBJECTS

def flags(filter_, factors, volts, code, noise_current, generator):
    """Whether any pixel of each row passes at one code, with a fresh noise draw."""
    margin = margins(filter_, factors, volts, code)
    margin = margin + noise_current * generator.standard_normal(margin.shape)
    return np.any(margin > 0, axis=1)


def trial_code(index):
    """The code that the search tries at register value index: index - 1, and code 31 from 30 on."""
    return np.where(index >= CODES - 2, CODES - 1, index - 1)


def calibrate(filter_, factors, dark, noise_current, generator):
    """The logic's search for the smallest holding code, plus two codes of guard, held at 31.

    The register counts the trial codes that flag: a bit is kept where its trial flags. It ends
    on the smallest holding code, or on 29 when that is 29 to 31, where code 31 is in use either way.
    """
    rows = factors[0].shape[0]
    volts = np.full((rows, PIXELS), dark)
    index = np.zeros(rows, dtype=int)
    for bit in (16, 8, 4, 2, 1):
        trial = index | bit
        code = trial_code(trial)
        flagged = np.zeros(rows, dtype=bool)
        for value in np.unique(code):
            chosen = code == value
            flagged[chosen] = flags(filter_, tuple(part[chosen] for part in factors), volts[chosen], value,
                                    noise_current, generator)
        index = np.where(flagged, trial, index)
    return np.minimum(index + GUARD_CODES, CODES - 1)


def false_object_rate(filter_, mismatch, dark, noise_volts, seed):
    """False objects per row on a dark frame after calibration, each row its own mismatch draw."""
    generator = np.random.default_rng(seed)
    factors = mismatch.factors()
    noise_current = noise_volts * filter_.slope(dark, MATCHED_CODE)
    codes = calibrate(filter_, factors, dark, noise_current, generator)
    volts = np.full_like(factors[0], dark)
    false = np.zeros(codes.size, dtype=bool)
    for value in np.unique(codes):
        chosen = codes == value
        false[chosen] = flags(filter_, tuple(part[chosen] for part in factors), volts[chosen], value,
                              noise_current, generator)
    return float(np.mean(false)), codes


# NOISE

def integrated_noise(frequency, density, corner_hz, low_hz):
    """RMS of an input-referred density (V/sqrt(Hz)) through one pole at corner_hz, from low_hz up."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)):
        raise MeasureError("the noise spectrum is not a rising, finite sweep")
    if np.any(density < 0):
        raise MeasureError("the noise spectrum holds a negative density")
    if low_hz < frequency[0] or frequency[-1] < 10 * corner_hz:
        raise MeasureError(f"the noise sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover the band")
    kept = frequency >= low_hz
    weight = 1 / (1 + (frequency[kept] / corner_hz) ** 2)
    return math.sqrt(np.trapezoid(density[kept] ** 2 * weight, frequency[kept]))


def thermal_density(resistance, kelvin):
    return math.sqrt(4 * BOLTZMANN * kelvin * resistance)


# WTA

def wta_lead(slope_volts, fraction, runner_ups, offset_sigma, sigmas=3.0):
    """Least lead for the right winner among equal runner-ups, with offsets at sigmas.

    The common node splits the summed tail as exp(V_k / (n U_T)), so the winner's share
    1 / (1 + N exp(-lead / (n U_T))) must exceed the sink's fraction f:
        lead = n U_T ln(N f / (1 - f)) + sigmas sqrt(2) sigma_offset
    """
    return slope_volts * math.log(runner_ups * fraction / (1 - fraction)) + sigmas * math.sqrt(2) * offset_sigma


def shot_noise_volts(amps, slope_volts, pole_hz):
    """Input noise of a device in weak inversion through one pole: sqrt(2 q I pi f_p / 2) n U_T / I."""
    return math.sqrt(2 * CHARGE * amps * math.pi * pole_hz / 2) * slope_volts / amps


# NETLIST SIZES

DEVICE = re.compile(r"^(x\S+)\s.*\b(sg13_hv_nmos|sg13_hv_pmos|rppd)\b(.*)$", re.I)
SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.]+)u\b", re.I)


def device_sizes(text, subcircuit):
    """W and L (um) of every MOS and rppd in one subcircuit of a netlist, by lower-case instance name."""
    sizes = {}
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subcircuit
            continue
        if keyword == ".ends":
            inside = False
            continue
        match = DEVICE.match(line.split("$", 1)[0].strip()) if inside else None
        if match:
            found = dict((key.lower(), float(value)) for key, value in SIZE.findall(match.group(3)))
            if set(found) != {"w", "l"}:
                raise MeasureError(f"{match.group(1)} in {subcircuit} gives no W and L")
            sizes[match.group(1).lower()] = (found["w"], found["l"])
    if not sizes:
        raise MeasureError(f"no subcircuit {subcircuit} with devices in the netlist")
    return sizes


def kit_parameter(text, name):
    match = re.search(rf"\b{re.escape(name)}\s*=\s*([0-9.eE+-]+)", text)
    if not match:
        raise MeasureError(f"the kit's mismatch library gives no {name}")
    return float(match.group(1))
