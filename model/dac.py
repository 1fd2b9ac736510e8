import math

TEN_TO_NINETY = math.log(9.0)


class Dac:
    """Three-level resistor DAC seen from the summing node of int1.

    The differential far-end voltage d is the sum of a part that turns on and a
    part that turns off, each a first-order edge:

        tau_r dd_on/dt = c v_ref - d_on,     tau_f dd_off/dt = -d_off

    At a code change the whole of d moves into d_off and d_on restarts from zero,
    so a clock after a change carries less (or more) charge than one after the
    same code. That is the inter-symbol interference of unequal rise and fall.
    The switch resistance Ron sits in series with Rd1, which scales int1's DAC
    weight by Rd1 / (Rd1 + Ron).
    """

    def __init__(self, vref, rise_s=0.0, fall_s=0.0, ron=0.0, r_d1=1.0):
        self.vref = vref
        self.rise_tau = rise_s / TEN_TO_NINETY
        self.fall_tau = fall_s / TEN_TO_NINETY
        self.int1_scale = r_d1 / (r_d1 + ron)

    def level(self, code):
        return code * self.vref

    def switch(self, on, off, code):
        """New (d_on, d_off) at the instant the switches take a new code."""
        total = on + off
        on = self.level(code) if self.rise_tau == 0 else 0.0
        off = total if self.fall_tau > 0 else 0.0
        return on, off
