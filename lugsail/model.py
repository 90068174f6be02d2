"""Channel model: the shaper's biquad, the replica's crossing and the search, from block runs at one corner.

The replica: N units of Gm Gu(code) integrate dVref onto Cr for T, from a precharge of -Vth,

    v(T) = -Vth + N Gu dVref tau (1 - exp(-T / tau)) / Cr,   tau = Cr / G_leak,

and the comparator says 'crossed' (the trial Gm is too high) when v(T) + noise > its offset. The search
sets each bit from the top, keeping it unless the replica crossed at that trial code.
"""

from dataclasses import dataclass

import numpy as np

CODES = 64
BITS = 6


@dataclass
class Replica:
    """The replica and comparator at one corner (and one mismatch sample)."""

    gm: np.ndarray          # unit Gm at each DAC code, S
    cr: float               # Cr of one side with its loads, F
    dvref: float            # differential reference across the units' inputs, V
    vth: float              # differential precharge, V
    t_int: float            # integration time, s
    units: int = 2          # integrating units
    tau: float = np.inf     # Cr's leak time constant from the units' output conductance, s
    offset: float = 0.0     # comparator offset, input-referred, V

    def __post_init__(self):
        self.gm = np.asarray(self.gm, dtype=float)
        if self.gm.shape != (CODES,) or not np.all(np.isfinite(self.gm)) or np.any(self.gm <= 0):
            raise ValueError(f"Gm against code needs {CODES} positive values")
        if not all(value > 0 for value in (self.cr, self.dvref, self.vth, self.t_int, self.tau)):
            raise ValueError("Cr, dVref, Vth, T and tau must be positive")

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
