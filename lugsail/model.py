"""Channel model: the shaper's biquad, the replica's crossing and the search, from block runs at one corner.

Shaper, per side of each node pair, differential voltages v1 (node 1) and v2 (node 2), and for each unit
group its Gu and Cf, the capacitance that couples a unit's inputs to its outputs alongside Gu, read where
the shaper holds that group's inputs and outputs (Cf1 for G21, whose inputs are on node 1; Cf2 for G12):

    C1 dv1/dt + n12 Cf2 dv2/dt = i_in - G12 f(v2) - g1 v1,       G12 = n12 Gu12
    C2 dv2/dt - n21 Cf1 dv1/dt = G21 f(v1) - G22 f(v2) - g2 v2,  G21 = n21 Gu21, G22 = n22 Gu22

with n12, n21, n22 = 1, 6, 4, f(v) = v - a3 v^3 the unit's large-signal transfer, g1 and g2 the nodes'
loss (G22's own Cf is part of C2). For small signals the poles are the roots of

    (C1 C2 + n12 n21 Cf1 Cf2) s^2 + (C1 (G22 + g2) + C2 g1 + n12 Cf2 G21 + n21 Cf1 G12) s
        + G12 G21 + g1 (G22 + g2),

which give w0 and Q. C1 and C2 are the mean of a node's two sides, as a differential drive sees them; C1
holds Cz, which is on node 1's + side only (the - side has as much MIM). The CSA's step v_s through its
output resistance R puts i_in = Cz dv_f/dt on that side, R Cz dv_f/dt = v_s - v_f, and node 1's
common-mode half of it, which the cmfb takes off both sides alike, leaves the difference.

Replica: N units of Gm Gu(code) integrate dVref onto Cr for T, from a precharge of -Vth,

    v(T) = -Vth + N Gu dVref tau (1 - exp(-T / tau)) / Cr,   tau = Cr / G_leak,

and the comparator says 'crossed' (the trial Gm is too high) when v(T) + noise > its offset. The search
sets each bit from the top, keeping it unless the replica crossed at that trial code.
"""

from dataclasses import dataclass, field

import numpy as np
from scipy import integrate, signal

CODES = 64
BITS = 6
BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    """Raised for parameters that the model cannot use."""


def _per_code(name, values):
    values = np.asarray(values, dtype=float)
    if values.shape != (CODES,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ModelError(f"{name}: needs {CODES} positive values, one per DAC code")
    return values


def _positive(**values):
    for name, value in values.items():
        if not (np.isfinite(value) and value > 0):
            raise ModelError(f"{name} must be positive and finite, not {value!r}")


@dataclass
class Source:
    """The CSA's output as the shaper sees it: a step of height `step` V with a linear edge, through R."""

    step: float
    edge: float = 10e-9        # s
    resistance: float = 1e3    # Ohm
    start: float = 0.0         # s, the edge's start

    def __post_init__(self):
        _positive(edge=self.edge, resistance=self.resistance)

    def voltage(self, t):
        return self.step * np.clip((np.asarray(t) - self.start) / self.edge, 0.0, 1.0)

    def centroid(self):
        """Mid-edge: the centroid of the charge that the edge drives through Cz."""
        return self.start + self.edge / 2


@dataclass
class Shaper:
    """The shaper at one corner: unit Gm against code at each node's input level, and the nodes."""

    gm1: np.ndarray            # unit Gm with inputs at node 1's level (G21), each code, S
    gm2: np.ndarray            # unit Gm with inputs at node 2's level (G12), each code, S
    c1: float                  # node 1, the mean of its sides with Cz, F
    c2: float                  # node 2 a side with its load, F
    cz: float                  # the CSA's Cz into node 1's + side, F
    g1: float = 0.0            # node 1's loss conductance a side, S
    g2: float = 0.0            # node 2's loss conductance a side, S
    a3: float = 0.0            # the unit's cubic coefficient, 1/V^2 (positive: compressive)
    units: tuple = (1, 6, 4)   # unit counts of G12, G21, G22
    cf1: np.ndarray = None     # a unit's input-to-output capacitance at node 1's level, each code, F
    cf2: np.ndarray = None     # the same at node 2's level, F
    gm22: np.ndarray = None    # G22's unit Gm where it differs from gm2 (its outputs at node 2), S

    def __post_init__(self):
        self.gm1 = _per_code("gm1", self.gm1)
        self.gm2 = _per_code("gm2", self.gm2)
        self.gm22 = self.gm2 if self.gm22 is None else _per_code("gm22", self.gm22)
        self.cf1 = np.zeros(CODES) if self.cf1 is None else np.asarray(self.cf1, dtype=float)
        self.cf2 = np.zeros(CODES) if self.cf2 is None else np.asarray(self.cf2, dtype=float)
        for name, values in (("cf1", self.cf1), ("cf2", self.cf2)):
            if values.shape != (CODES,) or not np.all(np.isfinite(values)):
                raise ModelError(f"{name}: needs {CODES} finite values, one per DAC code")
        _positive(c1=self.c1, c2=self.c2, cz=self.cz)
        if self.g1 < 0 or self.g2 < 0:
            raise ModelError("node losses cannot be negative")

    def conductances(self, code):
        """(G12, G21, G22) at this code."""
        n12, n21, n22 = self.units
        return n12 * self.gm2[code], n21 * self.gm1[code], n22 * self.gm22[code]

    def masses(self, code):
        """The capacitance matrix M of M dv/dt = ..., v = (v1, v2)."""
        n12, n21, _ = self.units
        return np.array([[self.c1, n12 * self.cf2[code]], [-n21 * self.cf1[code], self.c2]])

    def conductance_matrix(self, code):
        """A of M dv/dt = A v + (i_in, 0)."""
        g12, g21, g22 = self.conductances(code)
        return np.array([[-self.g1, -g12], [g21, -(g22 + self.g2)]])

    def characteristic(self, code):
        """(a2, a1, a0) of det(M s - A) = a2 s^2 + a1 s + a0."""
        m, a = self.masses(code), self.conductance_matrix(code)
        a2 = np.linalg.det(m)
        a0 = np.linalg.det(-a)
        a1 = m[0, 0] * -a[1, 1] + -a[0, 0] * m[1, 1] - m[0, 1] * -a[1, 0] - -a[0, 1] * m[1, 0]
        return a2, a1, a0

    def w0(self, code):
        a2, _, a0 = self.characteristic(code)
        return float(np.sqrt(a0 / a2))

    def q(self, code):
        a2, a1, a0 = self.characteristic(code)
        return float(np.sqrt(a0 * a2) / a1)

    def state_space(self, code, resistance):
        """States (v_f, v1, v2), input v_s, output v2."""
        r, cz = resistance, self.cz
        inverse = np.linalg.inv(self.masses(code))
        a = np.zeros((3, 3))
        b = np.zeros((3, 1))
        a[0, 0] = -1 / (r * cz)
        b[0, 0] = 1 / (r * cz)
        drive = inverse[:, 0] / r                  # i_in = (v_s - v_f) / R into node 1
        a[1:, 0] = -drive
        b[1:, 0] = drive
        a[1:, 1:] = inverse @ self.conductance_matrix(code)
        return signal.StateSpace(a, b, np.array([[0.0, 0.0, 1.0]]), np.zeros((1, 1)))

    def pulse(self, code, source, stop=5e-6, step=1e-9):
        """(time, v2) of the small-signal response to the source."""
        system = self.state_space(code, source.resistance)
        if np.any(np.linalg.eigvals(system.A).real >= 0):
            raise ModelError(f"code {code}: the shaper's equations are not stable with these parameters")
        t = np.arange(0.0, stop, step)
        _, v2, _ = signal.lsim(system, source.voltage(t), t)
        return t, v2

    def pulse_large(self, code, source, stop=5e-6, step=2e-9):
        """(time, v2) with the units' cubic term."""
        g12, g21, g22 = self.conductances(code)
        r, cz, a3 = source.resistance, self.cz, self.a3
        inverse = np.linalg.inv(self.masses(code))

        def f(v):
            return v - a3 * v ** 3

        def slope(t, x):
            vf, v1, v2 = x
            current = (source.voltage(t) - vf) / r
            rates = inverse @ np.array([current - g12 * f(v2) - self.g1 * v1,
                                        g21 * f(v1) - g22 * f(v2) - self.g2 * v2])
            return [current / cz, rates[0], rates[1]]

        t = np.arange(0.0, stop, step)
        done = integrate.solve_ivp(slope, (0.0, stop), [0.0, 0.0, 0.0], method="Radau", t_eval=t,
                                   max_step=source.edge, rtol=1e-8, atol=1e-12)
        if not done.success:
            raise ModelError(f"the shaper's large-signal response did not solve: {done.message}")
        return done.t, done.y[2]

    def peak(self, code, source, large=False):
        """(peaking time from the source's centroid, s; peak height, V)."""
        t, v2 = (self.pulse_large if large else self.pulse)(code, source)
        if source.step < 0:
            v2 = -v2
        k = int(np.argmax(v2))
        if k == 0 or k == len(t) - 1:
            raise ModelError("the model's pulse has no peak inside its record")
        a, b, c = np.polyfit(t[k - 1:k + 2] - t[k], v2[k - 1:k + 2], 2)
        offset = -b / (2 * a) if a < 0 else 0.0
        return t[k] + offset - source.centroid(), abs(c - b * b / (4 * a) if a < 0 else v2[k])


@dataclass
class Replica:
    """The replica and comparator at one corner (and one mismatch sample)."""

    gm: np.ndarray          # unit Gm at each DAC code, S
    cr: float               # Cr of one side with its loads, as the integration sees it, F
    dvref: float            # differential reference across the units' inputs, V
    vth: float              # differential precharge, as the comparator sees it, V
    t_int: float            # integration time, s
    units: int = 2          # integrating units
    tau: float = np.inf     # Cr's leak time constant, s
    offset: float = 0.0     # comparator offset, input-referred, V

    def __post_init__(self):
        self.gm = _per_code("gm", self.gm)
        _positive(cr=self.cr, dvref=self.dvref, vth=self.vth, t_int=self.t_int)
        if not self.tau > 0:
            raise ModelError("tau must be positive")

    def integral_time(self):
        """tau (1 - exp(-T / tau)): the integration time that Cr's leak leaves."""
        if np.isinf(self.tau):
            return self.t_int
        return self.tau * -np.expm1(-self.t_int / self.tau)

    def held(self, code):
        """Differential voltage on Cr at the end of integration at this code, V."""
        return -self.vth + self.units * self.gm[code] * self.dvref * self.integral_time() / self.cr

    def crossed(self, code, noise=0.0):
        """The comparator's answer at this trial code: True where the trial Gm is too high."""
        return bool(self.held(code) + noise > self.offset)

    def target_gm(self):
        """The unit Gm at which the replica crosses exactly."""
        return (self.vth + self.offset) * self.cr / (self.units * self.dvref * self.integral_time())


def search(crossed, bits=BITS):
    """Successive approximation as the logic runs it: returns (code, trial codes in order).

    crossed(code) is the comparator's answer at a trial code."""
    code = 0
    trials = []
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        trials.append(trial)
        if not crossed(trial):
            code = trial
    return code, trials


def decision_noise(cr, temp_c, unit_current_density, t_int, comparator_rms):
    """rms noise of one decision, V differential: Cr's reset (kT/C a side), the integrating units'
    white current noise over T (one-sided density A^2/Hz, differential), the comparator's own."""
    kt = BOLTZMANN * (temp_c + 273.15)
    reset = 2 * kt / cr
    integrated = unit_current_density * t_int / 2 / cr ** 2
    return float(np.sqrt(reset + integrated + comparator_rms ** 2))


@dataclass
class Channel:
    """Shaper and replica together: calibration, then pulses."""

    shaper: Shaper
    replica: Replica
    cf: float                      # the CSA's feedback capacitance, F
    noise_rms: float = 0.0         # one decision's noise, V
    edge: float = 10e-9            # the CSA step's edge in the model, s
    resistance: float = 1e3        # the CSA's output resistance in the model, Ohm
    rng: np.random.Generator = field(default_factory=lambda: np.random.default_rng(1))

    def source(self, charge):
        return Source(step=charge / self.cf, edge=self.edge, resistance=self.resistance)

    def calibrate(self):
        """One search with a fresh noise draw at each decision: the code."""
        def crossed(code):
            return self.replica.crossed(code, self.rng.normal(0.0, self.noise_rms) if self.noise_rms else 0.0)
        return search(crossed)[0]

    def peaking_time(self, code, charge=10e-15):
        return self.shaper.peak(code, self.source(charge))[0]

    def linearity(self, code, charges):
        """Peak heights (large signal) at each charge, V."""
        return np.array([self.shaper.peak(code, self.source(q), large=True)[1] if q > 0 else 0.0
                         for q in charges])
