import math

import numpy as np
from scipy import signal

from model.dac import Dac
from model.integrator import Integrator
from model.loop import FS_HZ, INT1_UGF_HZ, T_S, VTH_V, design_loop, zoh
from model.noise import shaped_noise
from model.quantizer import Quantizer

# ERRORS THAT CAN BE SWITCHED TO THEIR IDEAL VALUE
ERRORS = {
    "leak": "no node conductance and no Rpos in either integrator (infinite DC gain)",
    "pole": "no output pole of pair, cascode, load and level shift",
    "tanh": "linear pair, y' = A (x - x_os)",
    "offset": "no systematic offset of either pair",
    "threshold": "trips at +-0.04 v_ref, the design ratio",
    "hysteresis": "no comparator hysteresis",
    "delay": "DAC switches change at the clock edge",
    "preamp": "no preamp lag, comparators see y2' itself",
    "vref": "v_ref equal to full scale",
    "dac_ron": "no switch resistance in series with Rd1",
    "dac_isi": "equal rise and fall, each their mean",
    "dac_edges": "DAC far end steps at the switch instant",
    "trim": "f_u of both integrators at their design values",
    "noise": "no input-referred noise",
    "source": "no source resistance at INP/INN",
}

VTH_RATIO = VTH_V / 1.0     # trips are taps at +-2 % of VREFP - VREFN

# STATE AND INPUT VECTORS
INPUTS = ("u", "noise", "one", "compression1", "compression2", "target")
U, NOISE, ONE, COMPRESSION1, COMPRESSION2, TARGET = range(len(INPUTS))


class Modulator:
    """Second-order CRFB loop of two lossy integrators, three-level quantizer and DAC.

    With every voltage differential and every current scaled by its node's main
    input resistor (the DAC drive d is the far-end voltage of the DAC):

        tau1 dx1/dt = k_s u + e_n - w_d1 d - w_r y2' + (beta1 / (A1 r1)) y1' - x1 / r1
        tau2 dx2/dt = y1' + w_b2 u - w_d2 d + (beta2 / (A2 r2)) y2' - x2 / r2
        tau_p dy'/dt = S tanh(A (x - x_os) / S) - y'           for y1' and y2'
        tau_L dq/dt = y2' - q                                   preamp, tau_L = t_half / ln 2
        code[n] = +1 if q > vth_pos, -1 if q < vth_neg, else 0 (with hysteresis)

    k_s = Rin1 / (Rin1 + R_source) and e_n is the input-referred noise. The code of
    clock n is decided at its rising edge and reaches the DAC switches t_d later.
    Between edges the linear part is solved exactly (matrix exponential over each
    substep) and the tanh compression enters as an input held over the substep at
    the mean of its values at both ends.
    """

    def __init__(self, params, seed=1, ideal=(), substeps=16):
        ideal = frozenset([ideal] if isinstance(ideal, str) else ideal)
        unknown = ideal - set(ERRORS)
        if unknown:
            raise ValueError("unknown error names: %s" % ", ".join(sorted(unknown)))
        if substeps < 1:
            raise ValueError("substeps must be at least 1")
        self.params = params
        self.ideal = ideal
        self.substeps = int(substeps)
        self.rng = np.random.default_rng(seed)

        # INPUT AND DAC
        source = params["input"]
        dac = params["dac"]
        self.full_scale = source["full_scale_v"]
        vref = self.full_scale if "vref" in ideal else dac["vref_v"]
        rise, fall = dac["rise_s"], dac["fall_s"]
        if "dac_isi" in ideal:
            rise = fall = (rise + fall) / 2
        if "dac_edges" in ideal:
            rise = fall = 0.0
        ron = 0.0 if "dac_ron" in ideal else dac["ron_ohm"]
        self.dac = Dac(vref, rise, fall, ron, dac["r_d1_ohm"])
        r_in1 = params["int1"]["weights"]["dac"] * dac["r_d1_ohm"]
        r_source = 0.0 if "source" in ideal else source["source_ohm"]
        self.source_factor = r_in1 / (r_in1 + r_source) if r_in1 > 0 else 1.0

        # INTEGRATORS
        loop = design_loop()
        design_ugf = {"int1": INT1_UGF_HZ, "int2": loop.wu2 / (2 * math.pi)}
        options = {"pole": "pole" not in ideal, "offset": "offset" not in ideal,
                   "tanh": "tanh" not in ideal, "leak": "leak" not in ideal}
        self.int1 = Integrator.from_parameters(
            params["int1"], ugf_hz=design_ugf["int1"] if "trim" in ideal else None,
            source_factor=1.0 if r_in1 == 0 else r_in1 / (r_in1 + source["source_ohm"]), **options)
        self.int2 = Integrator.from_parameters(
            params["int2"], ugf_hz=design_ugf["int2"] if "trim" in ideal else None, **options)

        # QUANTIZER
        quantizer = params["quantizer"]
        if "threshold" in ideal:
            upper, lower = VTH_RATIO * vref, -VTH_RATIO * vref
        else:
            upper, lower = quantizer["vth_pos_v"], quantizer["vth_neg_v"]
        hysteresis = 0.0 if "hysteresis" in ideal else quantizer["hysteresis_v"]
        self.quantizer = Quantizer(upper, lower, hysteresis)
        self.delay = 0.0 if "delay" in ideal else quantizer["delay_s"]
        if not 0 <= self.delay < T_S:
            raise ValueError("decision delay %.3g s is not within one clock" % self.delay)
        self.lag_tau = 0.0 if "preamp" in ideal else quantizer["preamp_lag_s"] / math.log(2)

        # NOISE
        noise = params["noise"]
        self.noise_table = (noise["freq_hz"], noise["input_v_rthz"])
        self.noisy = "noise" not in ideal and max(noise["input_v_rthz"]) > 0

        self._build()

    # STATE EQUATIONS
    def _layout(self, rise_tau, fall_tau):
        names = ["x1", "x2"]
        if self.int1.pole_tau > 0:
            names += ["y1", "y2"]
        if self.lag_tau > 0:
            names.append("lag")
        if rise_tau > 0:
            names.append("dac_on")
        if fall_tau > 0:
            names.append("dac_off")
        return {name: index for index, name in enumerate(names)}

    def _matrices(self, index, rise_tau, fall_tau):
        """(M, G) of ds/dt = M s + G w, and the expressions of y1', y2', d and q."""
        size = len(index)
        matrix = np.zeros((size, size))
        inputs = np.zeros((size, len(INPUTS)))

        def expression(states=(), terms=()):
            row, column = np.zeros(size), np.zeros(len(INPUTS))
            for name, value in states:
                row[index[name]] += value
            for position, value in terms:
                column[position] += value
            return row, column

        def add(name, source, factor):
            matrix[index[name]] += factor * source[0]
            inputs[index[name]] += factor * source[1]

        def output(block, node, state, compression):
            if state in index:
                return expression([(state, 1.0)])
            return expression([(node, block.gain)], [(ONE, -block.gain * block.offset), (compression, -1.0)])

        int1, int2 = self.int1, self.int2
        y1 = output(int1, "x1", "y1", COMPRESSION1)
        y2 = output(int2, "x2", "y2", COMPRESSION2)
        dac_states = [(name, 1.0) for name in ("dac_on", "dac_off") if name in index]
        dac = expression(dac_states, [] if "dac_on" in index else [(TARGET, 1.0)])
        comparator = expression([("lag", 1.0)]) if "lag" in index else y2

        # int1 node
        add("x1", expression(terms=[(U, self.source_factor * int1.input_weight), (NOISE, 1.0)]), 1 / int1.tau)
        add("x1", dac, -int1.dac_weight * self.dac.int1_scale / int1.tau)
        add("x1", y2, -int1.feedback_weight / int1.tau)
        add("x1", y1, int1.positive_feedback / int1.tau)
        add("x1", expression([("x1", 1.0)]), -int1.node_conductance / int1.tau)

        # int2 node
        add("x2", y1, 1 / int2.tau)
        add("x2", expression(terms=[(U, int2.input_weight)]), 1 / int2.tau)
        add("x2", dac, -int2.dac_weight / int2.tau)
        add("x2", y2, int2.positive_feedback / int2.tau)
        add("x2", expression([("x2", 1.0)]), -int2.node_conductance / int2.tau)

        # output poles
        for block, node, state, compression in ((int1, "x1", "y1", COMPRESSION1), (int2, "x2", "y2", COMPRESSION2)):
            if state in index:
                rest = expression([(node, block.gain)], [(ONE, -block.gain * block.offset), (compression, -1.0)])
                add(state, rest, 1 / block.pole_tau)
                add(state, expression([(state, 1.0)]), -1 / block.pole_tau)

        # preamp lag and DAC edges
        if "lag" in index:
            add("lag", y2, 1 / self.lag_tau)
            add("lag", expression([("lag", 1.0)]), -1 / self.lag_tau)
        if "dac_on" in index:
            add("dac_on", expression([("dac_on", -1.0)], [(TARGET, 1.0)]), 1 / rise_tau)
        if "dac_off" in index:
            add("dac_off", expression([("dac_off", -1.0)]), 1 / fall_tau)
        return matrix, inputs, {"y1": y1, "y2": y2, "dac": dac, "comparator": comparator}

    def _segments(self):
        """Substep lengths before and after the DAC switches change."""
        step = T_S / self.substeps
        before = int(math.ceil(self.delay / step - 1e-9)) if self.delay > 0 else 0
        after = max(1, int(math.ceil((T_S - self.delay) / step - 1e-9)))
        return ([self.delay / before] * before if before else []), [(T_S - self.delay) / after] * after

    def _build(self):
        self.index = self._layout(self.dac.rise_tau, self.dac.fall_tau)
        self.matrix, self.inputs, self.expressions = self._matrices(self.index, self.dac.rise_tau, self.dac.fall_tau)
        before, after = self._segments()
        self.steps_before, self.steps_after = before, after
        cache = {}
        for length in set(before + after):
            cache[length] = zoh(self.matrix, self.inputs, length)
        self.discrete = cache

    # SIMULATION
    def _input_samples(self, u, clocks):
        offsets = []
        time = 0.0
        for length in self.steps_before + self.steps_after:
            offsets.append(time + length / 2)
            time += length
        times = np.arange(clocks)[:, None] * T_S + np.array(offsets)[None, :]
        if callable(u):
            try:
                values = np.asarray(u(times), dtype=float)
            except (TypeError, ValueError):
                values = None
            if values is None or values.shape != times.shape:
                values = np.vectorize(lambda t: float(u(t)))(times)
        else:
            values = np.full(times.shape, float(u))
        if not np.all(np.isfinite(values)):
            raise ValueError("input is not finite")
        return values

    def run(self, u, clocks, start=(0.0, 0.0)):
        """Codes (one per clock from the first edge) and (y1', y2') at each edge.

        u is a DC level in volts or a callable of time (s, zero at the first
        edge). start holds y1' and y2' at the first edge, and may carry the code
        in force before it as a third item (ZERO if absent).
        """
        clocks = int(clocks)
        if clocks < 1:
            raise ValueError("clocks must be at least 1")
        if len(start) not in (2, 3):
            raise ValueError("start is (y1', y2') or (y1', y2', code)")
        previous = int(start[2]) if len(start) == 3 else 0
        if previous not in (-1, 0, 1):
            raise ValueError("start code must be -1, 0 or +1")

        inputs = self._input_samples(u, clocks)
        noise = np.zeros(clocks)
        if self.noisy:
            noise = shaped_noise(self.rng, clocks, FS_HZ, *self.noise_table)

        # initial state at rest on y1', y2'
        index = self.index
        state = np.zeros(len(index))
        y1_start, y2_start = float(start[0]), float(start[1])
        state[index["x1"]] = self.int1.node_for_output(y1_start)
        state[index["x2"]] = self.int2.node_for_output(y2_start)
        for name, value in (("y1", y1_start), ("y2", y2_start), ("lag", y2_start)):
            if name in index:
                state[index[name]] = value
        if "dac_on" in index:
            state[index["dac_on"]] = self.dac.level(previous)
        self.quantizer.reset(previous)

        x1, x2 = index["x1"], index["x2"]
        linear = self.int1.linear and self.int2.linear
        on = index.get("dac_on")
        off = index.get("dac_off")
        y1_row, y1_column = self.expressions["y1"]
        y2_row, y2_column = self.expressions["y2"]
        comparator_row, comparator_column = self.expressions["comparator"]
        discrete_before = [self.discrete[length] for length in self.steps_before]
        discrete_after = [self.discrete[length] for length in self.steps_after]
        split = len(discrete_before)
        compress1, compress2 = self.int1.compression, self.int2.compression
        drive = np.zeros(len(INPUTS))
        drive[ONE] = 1.0

        def step(phi, gamma, state, drive):
            # The compression is taken as the mean of its values at both ends of the
            # substep (predictor and corrector), which keeps the error second order.
            drive[COMPRESSION1] = compress1(state[x1])
            drive[COMPRESSION2] = compress2(state[x2])
            predicted = phi @ state + gamma @ drive
            if linear:
                return predicted
            drive[COMPRESSION1] = (drive[COMPRESSION1] + compress1(predicted[x1])) / 2
            drive[COMPRESSION2] = (drive[COMPRESSION2] + compress2(predicted[x2])) / 2
            return phi @ state + gamma @ drive

        codes = np.zeros(clocks, dtype=int)
        states = np.zeros((clocks, 2))
        for n in range(clocks):

            # decision at the edge
            drive[COMPRESSION1] = compress1(state[x1])
            drive[COMPRESSION2] = compress2(state[x2])
            drive[TARGET] = self.dac.level(previous)
            states[n, 0] = y1_row @ state + y1_column @ drive
            states[n, 1] = y2_row @ state + y2_column @ drive
            code = self.quantizer.decide(comparator_row @ state + comparator_column @ drive)
            codes[n] = code
            drive[NOISE] = noise[n]

            # old code until the switches change
            row = inputs[n]
            for k, (phi, gamma) in enumerate(discrete_before):
                drive[U] = row[k]
                state = step(phi, gamma, state, drive)

            if code != previous:
                dac_on = state[on] if on is not None else self.dac.level(previous)
                dac_off = state[off] if off is not None else 0.0
                dac_on, dac_off = self.dac.switch(dac_on, dac_off, code)
                if on is not None:
                    state[on] = dac_on
                if off is not None:
                    state[off] = dac_off
            drive[TARGET] = self.dac.level(code)

            for k, (phi, gamma) in enumerate(discrete_after):
                drive[U] = row[split + k]
                state = step(phi, gamma, state, drive)
            previous = code
        self.final_state = state
        return codes, states

    # LINEARISED LOOP
    def ntf(self):
        """Zeros and poles of the sampled NTF of the linearised loop.

        The tanh is taken at its slope at zero, the DAC edges as one first-order
        edge of the mean time constant, and the quantizer as its gain 1/(vth_pos - vth_neg).
        """
        tau = (self.dac.rise_tau + self.dac.fall_tau) / 2
        index = self._layout(tau, 0.0)
        matrix, inputs, expressions = self._matrices(index, tau, 0.0)
        target = inputs[:, [TARGET]]
        before, after = self._segments()
        size = len(index)

        # one clock: old code over the delay, new code after it
        phi_before, gamma_before = np.eye(size), np.zeros((size, 1))
        for length in before:
            phi, gamma = zoh(matrix, target, length)
            phi_before, gamma_before = phi @ phi_before, phi @ gamma_before + gamma
        phi_after, gamma_after = np.eye(size), np.zeros((size, 1))
        for length in after:
            phi, gamma = zoh(matrix, target, length)
            phi_after, gamma_after = phi @ phi_after, phi @ gamma_after + gamma

        level = self.dac.vref
        a_matrix = np.zeros((size + 1, size + 1))
        a_matrix[:size, :size] = phi_after @ phi_before
        a_matrix[:size, size:] = phi_after @ gamma_before * level
        b_matrix = np.zeros((size + 1, 1))
        b_matrix[:size] = gamma_after * level
        b_matrix[size] = 1.0
        row, column = expressions["comparator"]
        c_matrix = np.append(row, 0.0)[None, :]
        d_matrix = np.array([[column[TARGET] * level]])

        # NTF = 1 / (1 - k L(z)), L from code to comparator input
        numerator, denominator = signal.ss2tf(a_matrix, b_matrix, c_matrix, d_matrix)
        numerator = np.atleast_1d(np.squeeze(numerator))
        closed = denominator - self.quantizer.gain * numerator
        return _roots(denominator), _roots(closed)


def _roots(polynomial):
    """Roots away from the origin; fast poles and the delayed code's state sit within 1e-3 of it."""
    polynomial = np.trim_zeros(np.asarray(polynomial, dtype=float), "f")
    roots = np.roots(polynomial)
    return np.sort_complex(roots[np.abs(roots) > 1e-3])
