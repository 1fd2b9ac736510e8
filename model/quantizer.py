class Quantizer:
    """Two clocked comparators on y2' (upper and lower trip) and the UP/DN/ZERO decode.

    Each comparator keeps its last decision, and its trip moves by half the
    hysteresis away from it: once asserted, UP releases below vth_pos - h/2 and
    DN releases above vth_neg + h/2.
    """

    def __init__(self, upper, lower, hysteresis=0.0):
        if not lower < 0 < upper:
            raise ValueError("trips must lie either side of zero")
        if hysteresis >= upper - lower:
            raise ValueError("hysteresis must stay below the span of the trips")
        self.upper, self.lower, self.hysteresis = upper, lower, hysteresis
        self.reset()

    def reset(self, code=0):
        self.up = code > 0
        self.down = code < 0

    @property
    def gain(self):
        """Codes per volt of the linearised quantizer (levels 1 apart, trips 2 vth apart)."""
        return 1.0 / (self.upper - self.lower)

    def decide(self, level):
        half = self.hysteresis / 2
        self.up = level > (self.upper - half if self.up else self.upper + half)
        self.down = level < (self.lower + half if self.down else self.lower - half)
        return int(self.up) - int(self.down)
