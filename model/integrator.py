import math
from dataclasses import dataclass


@dataclass
class Integrator:
    """One lossy integrator: rppd summing node x, degenerated pair, level shift to y'.

    Node equation, every current scaled by the main input resistor Rin:

        tau dx/dt = sum(w_i v_i) + (beta / (A r)) y' - x / r

    with r = Rp/Rin (node_ratio) and tau = Rin C. The pair and level shift give

        tau_p dy'/dt = f(x) - y',    f(x) = S tanh(A (x - x_os) / S)

    so the small-signal DC gain is G = A r / (1 - beta) and f_u is near A / (2 pi tau).
    """

    gain: float                 # A, x to y'
    swing: float                # S, differential limit of y'
    offset: float               # x_os
    node_ratio: float           # r = Rp/Rin
    beta: float                 # A Rp / Rpos
    tau: float                  # Rin C, s
    pole_tau: float             # tau_p, 0 for no pole
    input_weight: float
    dac_weight: float
    feedback_weight: float
    leak: bool = True
    linear: bool = False

    @classmethod
    def from_parameters(cls, block, ugf_hz=None, source_factor=1.0, pole=True, offset=True,
                        tanh=True, leak=True):
        """Integrator of one parameter block; tau comes from f_u with leak, pole and source.

        The fixture's f_u is where |k A / ((j w tau + g)(1 + j w / w_p))| = 1, with
        g = (1 - beta)/r and k the source divider, so tau is solved from that rather
        than taken as A / w_u.
        """
        ugf_hz = block["ugf_hz"] if ugf_hz is None else ugf_hz
        omega = 2 * math.pi * ugf_hz
        conductance = (1 - block["beta"]) / block["node_ratio"]
        rolloff = 1 + (ugf_hz / block["pole_hz"]) ** 2
        square = (source_factor * block["gain_a"]) ** 2 / rolloff - conductance**2
        if square <= 0:
            raise ValueError("f_u of %.4g Hz is not reachable with this gain and leak" % ugf_hz)
        weights = block["weights"]
        return cls(gain=block["gain_a"], swing=block["swing_v"],
                   offset=block["offset_v"] if offset else 0.0,
                   node_ratio=block["node_ratio"], beta=block["beta"],
                   tau=math.sqrt(square) / omega,
                   pole_tau=1 / (2 * math.pi * block["pole_hz"]) if pole else 0.0,
                   input_weight=weights["input"], dac_weight=weights["dac"],
                   feedback_weight=weights["feedback"], leak=leak, linear=not tanh)

    @property
    def node_conductance(self):
        """1/r, zero with the leak switched off."""
        return 1 / self.node_ratio if self.leak else 0.0

    @property
    def positive_feedback(self):
        """Rin/Rpos = beta / (A r), zero with the leak switched off."""
        return self.beta / (self.gain * self.node_ratio) if self.leak else 0.0

    @property
    def dc_gain(self):
        return self.gain * self.node_ratio / (1 - self.beta)

    @property
    def leak_pole_hz(self):
        return (1 - self.beta) / self.node_ratio / (2 * math.pi * self.tau) if self.leak else 0.0

    def transfer(self, x):
        """Large-signal y' of the pair and level shift for a node voltage x."""
        drive = self.gain * (x - self.offset)
        return drive if self.linear else self.swing * math.tanh(drive / self.swing)

    def compression(self, x):
        """A (x - x_os) - f(x), the part of y' that the linear state equations leave out."""
        if self.linear:
            return 0.0
        drive = self.gain * (x - self.offset)
        return drive - self.swing * math.tanh(drive / self.swing)

    def node_for_output(self, y):
        """x that gives y' at rest, clipped inside the swing."""
        if self.linear:
            return self.offset + y / self.gain
        ratio = max(-0.999999, min(0.999999, y / self.swing))
        return self.offset + self.swing * math.atanh(ratio) / self.gain
