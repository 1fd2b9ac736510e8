import numpy as np
from scipy.linalg import expm

# SAMPLING AND BAND
FS_HZ = 1.28e6
BAND_HZ = 20e3
T_S = 1.0 / FS_HZ
OSR = FS_HZ / (2 * BAND_HZ)

# TARGETS
NTF_ZERO_HZ = BAND_HZ / np.sqrt(3)     # optimal zero pair of a second-order NTF
NTF_OUT_OF_BAND_GAIN = 2.7
VTH_V = 0.040                           # quantizer threshold at y2'
FULL_SCALE_V = 1.0                      # VREFP - VREFN, differential peak

# DESIGN VALUE OF THE FIRST INTEGRATOR, TT AND CODE 7
INT1_UGF_HZ = 60.0e3

# TRIM BANK
TRIM_CODES = np.arange(16)
TRIM_DESIGN_CODE = 7


def bank_ratio(code):
    """C(code) / C_span for the 4-bit bank of 44 fixed half-LSB units and 2 per code."""
    return 44.0 / 60.0 + np.asarray(code) / 30.0


def ugf_at_code(ugf_hz, code, new_code):
    """Unity-gain frequency after moving the bank from one code to another, f_u ~ 1/C(code)."""
    return ugf_hz * bank_ratio(code) / bank_ratio(new_code)


def zoh(a_matrix, b_matrix, period):
    """Exact discretisation of x' = A x + B w with w held over one period."""
    n = len(a_matrix)
    m = b_matrix.shape[1]
    block = np.zeros((n + m, n + m))
    block[:n, :n] = a_matrix
    block[:n, n:] = b_matrix
    phi = expm(block * period)
    return phi[:n, :n], phi[:n, n:]


# NOISE TRANSFER FUNCTION
def ntf(out_of_band_gain=NTF_OUT_OF_BAND_GAIN, zero_hz=NTF_ZERO_HZ):
    """Numerator and denominator of NTF(z), coefficients of z^0, z^-1, z^-2.

    Zeros on the unit circle at the zero frequency; poles of a Butterworth
    high-pass (bilinear) whose corner is set so that max |NTF| is the
    out-of-band gain.
    """
    theta = 2 * np.pi * zero_hz / FS_HZ
    numerator = np.array([1.0, -2 * np.cos(theta), 1.0])

    def denominator(corner):
        warped = 2 / T_S * np.tan(np.pi * corner * T_S)
        s_poles = warped * np.exp(1j * np.array([0.75, -0.75]) * np.pi)
        z_poles = (1 + s_poles * T_S / 2) / (1 - s_poles * T_S / 2)
        return np.real(np.poly(z_poles))

    def peak_gain(corner):
        w = np.exp(-1j * np.linspace(0, np.pi, 4097))
        return np.max(np.abs(np.polyval(numerator[::-1], w) / np.polyval(denominator(corner)[::-1], w)))

    low, high = 1e3, 0.45 * FS_HZ
    for _ in range(80):
        middle = np.sqrt(low * high)
        if peak_gain(middle) > out_of_band_gain:
            high = middle
        else:
            low = middle
    return numerator, denominator(np.sqrt(low * high))


# CONTINUOUS-TIME LOOP FILTER
def resonator_basis():
    """State space of 1/(s^2 + w0^2) in controllable form."""
    w0 = 2 * np.pi * NTF_ZERO_HZ
    a_matrix = np.array([[0.0, 1.0], [-w0**2, 0.0]])
    b_matrix = np.array([[0.0], [1.0]])
    return a_matrix, b_matrix


def fit_loop_filter(numerator, denominator):
    """Coefficients (P', Q') of H(s) = (Q' s + P') / (s^2 + w0^2), NRZ DAC, no delay.

    H is from the DAC output to the normalised quantizer input (levels -1, 0, 1,
    thresholds at +-0.5), and its sampled pulse response must equal that of
    1/NTF - 1 for the first two samples. Both share the resonator's poles, so
    two samples fix it.
    """
    target = np.zeros(4)
    impulse = np.zeros(4)
    impulse[0] = 1.0
    difference = denominator - numerator
    for n in range(4):
        acc = difference[n] if n < 3 else 0.0
        acc -= sum(numerator[k] * target[n - k] for k in range(1, min(n, 2) + 1))
        target[n] = acc
    a_d, b_d = zoh(*resonator_basis(), T_S)
    rows = []
    for n in (1, 2):
        state = np.linalg.matrix_power(a_d, n - 1) @ b_d
        rows.append([state[0, 0], state[1, 0]])
    p_norm, q_norm = np.linalg.solve(np.array(rows), target[1:3])
    return p_norm, q_norm


class Loop:
    """Second-order CRFB loop of two lossy integrators.

    y1' = wu1 / (s + wp1) * (u - v - a_r y2')
    y2' = wu2 / (s + wp2) * (y1' + k2 (u - v))

    with u and v in volts (v = code * FULL_SCALE_V) and a three-level
    quantizer at +-VTH_V on y2'.
    """

    def __init__(self, wu1, wu2, a_r, k2, wp1=0.0, wp2=0.0, delay_s=0.0, vth=VTH_V):
        self.wu1, self.wu2, self.a_r, self.k2 = wu1, wu2, a_r, k2
        self.wp1, self.wp2, self.delay_s, self.vth = wp1, wp2, delay_s, vth

    def matrices(self):
        a_matrix = np.array([[-self.wp1, -self.wu1 * self.a_r],
                             [self.wu2, -self.wp2]])
        b_input = np.array([[self.wu1], [self.wu2 * self.k2]])
        return a_matrix, b_input

    def simulate(self, u_of_t, clocks, substeps=8, start=(0.0, 0.0)):
        """Codes and both integrator outputs at each clock edge."""
        a_matrix, b_input = self.matrices()
        step = T_S / substeps
        a_step, b_step = zoh(a_matrix, b_input, step)
        delay_steps = int(round(self.delay_s / step))
        state = np.array(start, dtype=float)
        code = 0
        codes = np.zeros(clocks, dtype=int)
        states = np.zeros((clocks, 2))
        for n in range(clocks):
            states[n] = state
            y2 = state[1]
            new_code = 1 if y2 > self.vth else (-1 if y2 < -self.vth else 0)
            for k in range(substeps):
                applied = code if k < delay_steps else new_code
                drive = u_of_t((n + (k + 0.5) / substeps) * T_S) - applied * FULL_SCALE_V
                state = a_step @ state + b_step[:, 0] * drive
            code = new_code
            codes[n] = code
        return codes, states


def design_loop(ugf1_hz=INT1_UGF_HZ, vth=VTH_V):
    """Ideal loop (no leak) that realises the target NTF with the given int1 f_u."""
    numerator, denominator = ntf()
    p_norm, q_norm = fit_loop_filter(numerator, denominator)
    wu1 = 2 * np.pi * ugf1_hz
    product = p_norm * 2 * vth / FULL_SCALE_V          # wu1 * wu2
    wu2 = product / wu1
    k2 = q_norm * 2 * vth / FULL_SCALE_V / wu2
    a_r = (2 * np.pi * NTF_ZERO_HZ) ** 2 / product
    return Loop(wu1, wu2, a_r, k2, vth=vth)


# SPECTRUM
def sndr_db(codes, tone_hz, band_hz=BAND_HZ):
    """SNDR of a code sequence with a Hann window, signal over +-3 bins."""
    n = len(codes)
    window = np.hanning(n)
    spectrum = np.abs(np.fft.rfft(codes * window)) ** 2
    bin_hz = FS_HZ / n
    tone_bin = int(round(tone_hz / bin_hz))
    band_bin = int(band_hz / bin_hz)
    signal_bins = range(tone_bin - 3, tone_bin + 4)
    signal = spectrum[list(signal_bins)].sum()
    noise = spectrum[3:band_bin + 1].sum() - signal
    return 10 * np.log10(signal / noise)


def coherent_tone(tone_hz, points):
    """Nearest odd-bin tone frequency for a record of the given length."""
    cycles = 2 * int(round((tone_hz * points / FS_HZ - 1) / 2)) + 1
    return cycles * FS_HZ / points
