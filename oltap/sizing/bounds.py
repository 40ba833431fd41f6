import math
from dataclasses import dataclass

from . import SizingError


@dataclass(frozen=True)
class Fit:
    """The figures of one corner that the bounds read: supply, thresholds (VTP as a magnitude), the
    mobility ratio and the sense inverter's input limits."""
    corner: str
    vdd: float
    vtn: float
    vtp: float
    un_up: float
    vil: float
    vih: float


@dataclass(frozen=True)
class Limits:
    """The narrowest device (rule Act.a) and the widest that each device band of the row template holds."""
    narrowest: float
    widest_n: float
    widest_p: float

    @property
    def r_low(self):
        return self.narrowest / self.widest_n

    @property
    def r_high(self):
        return self.widest_p / self.narrowest


@dataclass(frozen=True)
class Bounds:
    r_min: float
    r_max: float
    r_low: float
    r_high: float

    @property
    def low(self):
        """The lower end searched: the paper's r_min, or the drawable limit where that is open or not drawable."""
        return max(self.r_min, self.r_low)

    @property
    def high(self):
        return min(self.r_max, self.r_high)


def ratio_at(on, n, fit, wired):
    """Wp/Wn at which `on` conducting NMOS and n - on conducting PMOS, with the full supply on their
    gates, hold the wired node at `wired`, both taken with the linear-region current:

    on x kn' Wn [(VDD - VTN) V - V^2 / 2] = (n - on) x kp' Wp [(VDD - VTP)(VDD - V) - (VDD - V)^2 / 2].

    The expression is used as the paper uses it also where a device has left the linear region
    (see outside_linear); it stops only where a side's current would not be positive."""
    if not 0 < on < n:
        raise SizingError(f"{on} of {n} inputs high leaves no NMOS or no PMOS on, so no ratio holds the node")
    vdd, vtn, vtp = fit.vdd, fit.vtn, fit.vtp
    pulling_down = wired * (2 * (vdd - vtn) - wired)
    pulling_up = (vdd - wired) * (vdd + wired - 2 * vtp)
    if not (pulling_down > 0 and pulling_up > 0):
        raise SizingError(f"{fit.corner}: with the wired node at {wired:.4f} V the linear-region expression gives no "
                          f"positive current (VDD = {vdd:g} V, VTN = {vtn:.4f} V, VTP = {vtp:.4f} V)")
    return on / (n - on) * fit.un_up * pulling_down / pulling_up


def outside_linear(fit, wired):
    """The devices that the node voltage puts past the edge of the linear region, by name."""
    found = []
    if wired > fit.vdd - fit.vtn:
        found.append(f"the NMOS (VDS = {wired:.3f} V above VGS - VTN = {fit.vdd - fit.vtn:.3f} V)")
    if fit.vdd - wired > fit.vdd - fit.vtp:
        found.append(f"the PMOS (VSD = {fit.vdd - wired:.3f} V above VSG - VTP = {fit.vdd - fit.vtp:.3f} V)")
    return found


def printed_r_max(threshold, n, fit):
    """r_max as section II.B of the paper prints it, with its two damaged symbols read as T/(n-T) and V_IL."""
    vdpp = fit.vdd - 2 * fit.vtp
    vdnp = fit.vdd - fit.vtn - fit.vtp
    vdn = fit.vdd - fit.vtn
    vil = fit.vil
    return threshold / (n - threshold) * fit.un_up / (1 - (fit.vdd * vdpp - 2 * vil * vdnp) / (vil * (vil - 2 * vdn)))


def printed_r_min(threshold, n, fit):
    """r_min exactly as the shared copy of the paper prints it: V_TH where the derivation has VIH, and
    V_TH (V_TH - 2 V_dnp) in the denominator where it has VIH (VIH - 2 V_dn). Read here with V_TH = VIH;
    the project uses ratio_at, the derived form, and the report prints both."""
    vdpp = fit.vdd - 2 * fit.vtp
    vdnp = fit.vdd - fit.vtn - fit.vtp
    vih = fit.vih
    return (threshold - 1) / (n - threshold + 1) * fit.un_up / (1 - (fit.vdd * vdpp - 2 * vih * vdnp) / (vih * (vih - 2 * vdnp)))


def bounds(threshold, n, fit, limits):
    """r_min (T-1 inputs high, the node at VIH) and r_max (T inputs high, the node at VIL), with the open
    ends at T = 1 and T = n given as 0 and infinity, beside the drawable limits."""
    if not isinstance(threshold, int) or not 1 <= threshold <= n:
        raise SizingError(f"threshold T = {threshold!r} is not a whole number from 1 to n = {n}")
    if not fit.vil < fit.vih:
        raise SizingError(f"{fit.corner}: VIL = {fit.vil:.4f} V is not below VIH = {fit.vih:.4f} V")
    r_min = 0.0 if threshold == 1 else ratio_at(threshold - 1, n, fit, fit.vih)
    r_max = math.inf if threshold == n else ratio_at(threshold, n, fit, fit.vil)
    return Bounds(r_min, r_max, limits.r_low, limits.r_high)


def both_corners(threshold, n, fits, limits):
    """The range that holds at every corner: the largest r_min and the least r_max."""
    found = {fit.corner: bounds(threshold, n, fit, limits) for fit in fits}
    r_min = max(b.r_min for b in found.values())
    r_max = min(b.r_max for b in found.values())
    return found, Bounds(r_min, r_max, limits.r_low, limits.r_high)
