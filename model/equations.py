"""Equations of the ain_pad model."""

from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15


def thermal_voltage(temp_c):
    """kT/q in volts."""
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def clamp_current(voltage, width_um, gain, threshold, alpha, knee):
    """Alpha-power law of the clamp with its gate on its drain, with a smooth threshold.

    I = K W V_ov^alpha, with V_ov = s ln(1 + exp((V - V_T) / s)), after Sakurai
    and Newton. gain K in A/um/V^alpha, threshold V_T in V, alpha between 1
    (velocity saturated) and 2 (square law). The knee s rounds the overdrive
    near V_T, where the plain law falls to zero and the unit does not.
    """
    overdrive = knee * np.logaddexp(0.0, (np.asarray(voltage, dtype=float) - threshold) / knee)
    return gain * width_um * overdrive ** alpha


def clamp_voltage(current, width_um, gain, threshold, alpha, knee):
    """The same law solved for V: V = V_T + V_ov + s ln(1 - exp(-V_ov / s))."""
    current = np.asarray(current, dtype=float)
    if np.any(current <= 0):
        raise ValueError("clamp current must be positive")
    overdrive = (current / (gain * width_um)) ** (1.0 / alpha)
    return threshold + overdrive + knee * np.log(-np.expm1(-overdrive / knee))


def diode_voltage(current, saturation, ideality, series, temp_c):
    """Shockley diode with a series resistance.

    V = n V_t ln(1 + I / I_S) + I R_S, with I_S in A, n, and R_S in ohm.
    """
    current = np.asarray(current, dtype=float)
    return ideality * thermal_voltage(temp_c) * np.log1p(current / saturation) + current * series


def breakdown_voltage(current, knee_v, slope_v, series):
    """Reverse breakdown of a junction, as an exponential knee with a series resistance.

    V_R = V_B + V_s ln(I / 1 mA) + I R_S, with V_B the reverse bias at 1 mA,
    V_s the slope of the knee and R_S in ohm.
    """
    current = np.asarray(current, dtype=float)
    return knee_v + slope_v * np.log(current / 1e-3) + current * series


def leakage(temp_c, at_reference, activation_ev, exponent, reference_c=27.0):
    """Reverse current of a junction, by the saturation current's law in SPICE.

    I(T) = I_ref (T / T_ref)^p exp(E_a / k (1 / T_ref - 1 / T)), with I_ref at
    T_ref, E_a in eV and p the exponent XTI/N.
    """
    kelvin = np.asarray(temp_c, dtype=float) + KELVIN
    reference = reference_c + KELVIN
    return at_reference * (kelvin / reference) ** exponent * np.exp(
        activation_ev * CHARGE / BOLTZMANN * (1.0 / reference - 1.0 / kelvin))


def junction_cap(reverse_v, wire, zero_bias, potential, grading):
    """Depletion capacitance beside a fixed wire load.

    C = C_w + C_j0 / (1 + V_R / phi)^m, with V_R the reverse bias, phi the
    built-in potential and m the grading coefficient.
    """
    reverse_v = np.asarray(reverse_v, dtype=float)
    return wire + zero_bias / (1.0 + reverse_v / potential) ** grading


def noise_density(freq_hz, resistance, capacitance, temp_c):
    """Thermal noise 4kTR of the series resistor through the pole R C of the input node.

    v_n = sqrt(4 k T R) / sqrt(1 + (2 pi f R C)^2), in V/rtHz.
    """
    freq_hz = np.asarray(freq_hz, dtype=float)
    white = np.sqrt(4.0 * BOLTZMANN * (temp_c + KELVIN) * resistance)
    return white / np.sqrt(1.0 + (2.0 * np.pi * freq_hz * resistance * capacitance) ** 2)


def hbm_current(level_v, resistance, inductance, capacitance, load_v, span_s, step_s):
    """The HBM network discharging into a load, as times and currents.

    C dV_C/dt = -I and L dI/dt = V_C - R I - V_load(I), from V_C at the level
    and no current, with V_load the load's voltage at a current.
    """
    if level_v <= 0 or min(resistance, inductance, capacitance, span_s, step_s) <= 0:
        raise ValueError("the HBM network needs a positive level and positive elements")

    def slopes(_, state):
        charge_v, current = state
        return [-current / capacitance, (charge_v - resistance * current - load_v(current)) / inductance]

    times = np.arange(0.0, span_s + step_s / 2, step_s)
    solved = solve_ivp(slopes, (0.0, times[-1]), [level_v, 0.0], t_eval=times, max_step=step_s,
                       rtol=1e-8, atol=[1e-6, 1e-9])
    if not solved.success:
        raise ValueError(f"the HBM discharge did not solve: {solved.message}")
    return solved.t, solved.y[1]


def rising_root(function, target, low, high):
    """x in [low, high] where an increasing function reaches target, widening high as needed."""
    while function(high) < target:
        high *= 2.0
        if high > 1e6:
            raise ValueError("no root below 1e6")
    if function(low) >= target:
        return low
    return brentq(lambda x: function(x) - target, low, high)


@dataclass
class Pad:
    """The pad-to-ground TLP path: up diode, supply rail, clamp and ground rail, with the
    down diode's breakdown from PAD straight to ground beside it."""

    width_um: float         # clamp width gated by the inverter
    gain: float             # alpha-power law, per um of width
    threshold: float
    alpha: float
    knee: float
    saturation: float       # up diode, Shockley with series resistance
    ideality: float
    series: float
    well_ohm: float         # spreading lump of the up diode's well
    rail_ohm: float         # supply rail to the clamp and its ground rail back
    breakdown_v: float      # down diode's reverse knee at 1 mA
    breakdown_slope: float
    down_ohm: float         # its series resistance and well lump
    temp_c: float

    def supply(self, current):
        """V_supply = V_clamp(I) + I R_rail, for the current I that reaches the supply."""
        clamp = clamp_voltage(current, self.width_um, self.gain, self.threshold, self.alpha, self.knee)
        return clamp + current * self.rail_ohm

    def pad(self, current):
        """V_pad = V_supply + V_D(I) + I R_well."""
        diode = diode_voltage(current, self.saturation, self.ideality, self.series, self.temp_c)
        return self.supply(current) + diode + current * self.well_ohm

    def supply_current(self, pad_v):
        """The current through the up diode at a pad voltage, pad(I) solved for I."""
        return rising_root(lambda i: float(self.pad(i)), pad_v, 1e-12, 1.0)

    def breakdown_current(self, pad_v):
        """The down diode's reverse current at a pad voltage, V_R(I) solved for I."""
        if pad_v < self.breakdown_v - 40.0 * self.breakdown_slope:
            return 0.0
        return rising_root(lambda i: float(breakdown_voltage(i, self.breakdown_v, self.breakdown_slope,
                                                             self.down_ohm)), pad_v, 1e-30, 1.0)

    def point(self, current):
        """TLP current, supply and pad voltage when a current reaches the supply."""
        pad_v = float(self.pad(current))
        return current + self.breakdown_current(pad_v), float(self.supply(current)), pad_v

    def tlp(self, source_v, source_ohm):
        """Current and voltages on the TLP's flat top: I = (V_source - V_pad) / R_source."""
        if source_v <= 0 or source_ohm <= 0:
            raise ValueError("the TLP source needs a positive voltage and resistance")
        current = brentq(lambda i: (source_v - self.point(i)[2]) / source_ohm - self.point(i)[0],
                         1e-9, source_v / source_ohm)
        return self.point(current)

    def pad_at(self, total):
        """The pad voltage at which the pad takes a total current, point(I) solved for it."""
        if total <= 0:
            return 0.0
        return self.point(rising_root(lambda i: self.point(i)[0], total, 1e-12, 1.0))[2]

    def hbm(self, level_v, resistance, inductance, capacitance, span_s=60e-9, step_s=0.1e-9):
        """Peak current of an HBM zap into the pad, with the supply and pad at that current.

        The pad's voltage is tabulated against its current once, from the same laws
        as the TLP, and the network is then solved in time.
        """
        currents = np.linspace(0.0, 1.5 * level_v / resistance, 301)
        voltages = np.array([self.pad_at(current) for current in currents])
        _, flowing = hbm_current(level_v, resistance, inductance, capacitance,
                                 lambda current: np.interp(current, currents, voltages), span_s, step_s)
        peak = float(np.max(flowing))
        reaching = rising_root(lambda i: self.point(i)[0], peak, 1e-12, 1.0)
        _, supply, pad_v = self.point(reaching)
        return peak, supply, pad_v

    def clamp_current_at(self, supply_v):
        """The current through the clamp when the supply sits at a voltage."""
        if supply_v <= self.threshold:
            raise ValueError("the supply lies below the clamp's threshold")
        return rising_root(lambda i: float(self.supply(i)), supply_v, 1e-9, 1.0)

    def largest_current(self, supply_limit_v):
        """The TLP current at which the supply reaches its limit."""
        return self.point(self.clamp_current_at(supply_limit_v))[0]


@dataclass
class PinToPin:
    """A TLP from the pad of one cell to the grounded pad of another on shared rails: the first
    cell's up diode and supply rail, both rail clamps side by side, and the second cell's down
    diode forward with its well and ground rail."""

    pad: Pad                # the cell, as fitted for the pad-to-ground TLP
    saturation: float       # down diode forward, Shockley with series resistance
    ideality: float
    series: float           # its series resistance with its well and ground-rail lump

    def supply(self, current):
        """Rail to rail: the two clamps share the current, each behind its own straps."""
        return self.pad.supply(np.asarray(current, dtype=float) / 2.0)

    def pad_v(self, current):
        """V_pad = V_D,up(I) + I R_well + V_supply(I) + V_D,down(I), against the grounded pad."""
        pad = self.pad
        up = diode_voltage(current, pad.saturation, pad.ideality, pad.series, pad.temp_c) + current * pad.well_ohm
        down = diode_voltage(current, self.saturation, self.ideality, self.series, pad.temp_c)
        return up + self.supply(current) + down

    def tlp(self, source_v, source_ohm):
        """Current, rail-to-rail supply and pad voltage on the TLP's flat top."""
        if source_v <= 0 or source_ohm <= 0:
            raise ValueError("the TLP source needs a positive voltage and resistance")
        current = brentq(lambda i: (source_v - float(self.pad_v(i))) / source_ohm - i, 1e-9, source_v / source_ohm)
        return current, float(self.supply(current)), float(self.pad_v(current))
