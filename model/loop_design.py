import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.figures import tone_figure
from model.loop import (INT1_UGF_HZ, NTF_OUT_OF_BAND_GAIN, NTF_ZERO_HZ, TRIM_DESIGN_CODE, VTH_V, bank_ratio,
                        design_loop, ntf)
from model.modulator import Modulator
from model.parameters import ideal_parameters

# BLOCK FIGURES AT TT (benches/int1 and benches/int2 AC fixtures)
GAIN_A1 = 7.12              # x1 to y1', level shift and loads included
GAIN_A2 = 8.21
BETA_TARGET = 0.84          # leak compensation
PAIR_INPUT_OHM = {1: 790 * (646 + 800) / 1.0, 2: 790 * (1290 + 870)}   # beta_F (re + Re/2), per side
SHIFT_SOURCE_OHM = 28.9e3   # Thevenin resistance of sp_lshift

# RESISTORS SET BY NOISE AND LOADING
R_IN1 = 100e3
R_D1 = 100e3
R_IN2 = 500e3


def parallel(*resistors):
    return 1.0 / sum(1.0 / r for r in resistors)


def leak_compensation(gain, beta, *node_resistors):
    """Rpos (seen from the node) for a given beta, and the node resistance Rp."""
    conductance = sum(1.0 / r for r in node_resistors)
    r_pos = (gain - beta) / (beta * conductance)
    return r_pos, parallel(r_pos, *node_resistors)


def main():
    numerator, denominator = ntf()
    loop = design_loop()
    print("NTF zeros %.1f kHz, out-of-band gain %.2f" % (NTF_ZERO_HZ / 1e3, NTF_OUT_OF_BAND_GAIN))
    print("NTF denominator  1 %+.5f z^-1 %+.5f z^-2" % (denominator[1], denominator[2]))
    print("Vth              %.1f mV at y2'" % (VTH_V * 1e3))
    print()

    # FIRST INTEGRATOR
    w_u1 = loop.wu1
    c1 = GAIN_A1 / (2 * R_IN1 * w_u1)
    r_res = R_IN1 / loop.a_r
    r_pos1, r_p1 = leak_compensation(GAIN_A1, BETA_TARGET, R_IN1, R_D1, r_res, PAIR_INPUT_OHM[1])
    g1 = GAIN_A1 * (r_p1 / R_IN1) / (1 - BETA_TARGET)

    # SECOND INTEGRATOR
    r_in2 = R_IN2 + SHIFT_SOURCE_OHM
    w_u2 = loop.wu2
    c2 = GAIN_A2 / (2 * r_in2 * w_u2)
    r_d2 = r_in2 / loop.k2
    r_pos2, r_p2 = leak_compensation(GAIN_A2, BETA_TARGET, r_in2, r_d2, r_d2, PAIR_INPUT_OHM[2])
    g2 = GAIN_A2 * (r_p2 / r_in2) / (1 - BETA_TARGET)

    rows = [
        ("f_u (Hz)", w_u1 / 2 / np.pi, w_u2 / 2 / np.pi),
        ("A, x to y'", GAIN_A1, GAIN_A2),
        ("C at code 7 (pF)", c1 * 1e12, c2 * 1e12),
        ("C_span (pF)", c1 / bank_ratio(TRIM_DESIGN_CODE) * 1e12, c2 / bank_ratio(TRIM_DESIGN_CODE) * 1e12),
        ("Rpos from y' (kohm)", (r_pos1 - SHIFT_SOURCE_OHM) / 1e3, (r_pos2 - SHIFT_SOURCE_OHM) / 1e3),
        ("Rp/Rin", r_p1 / R_IN1, r_p2 / r_in2),
        ("DC gain G", g1, g2),
        ("leak pole (Hz)", w_u1 / 2 / np.pi / g1, w_u2 / 2 / np.pi / g2),
    ]
    print("%-22s %12s %12s" % ("", "int1", "int2"))
    for name, first, second in rows:
        print("%-22s %12.4g %12.4g" % (name, first, second))
    print()
    print("Rres from y2' (kohm)   %.4g   (Rin1/Rres = %.4f)" % ((r_res - SHIFT_SOURCE_OHM) / 1e3, loop.a_r))
    print("Rd2 = Rb2 (kohm)       %.4g   (Rin2/Rd2 = %.4f)" % (r_d2 / 1e3, loop.k2))

    # SQNR OF THE LOOP WITH BOTH LEAKS
    points = 16384
    leaky = ideal_parameters("design, with leak")
    for block, gain, ratio in (("int1", GAIN_A1, r_p1 / R_IN1), ("int2", GAIN_A2, r_p2 / r_in2)):
        leaky[block].update(gain_a=gain, node_ratio=ratio, beta=BETA_TARGET)
    for name, params in (("ideal", ideal_parameters()), ("with leak", leaky)):
        record = tone_figure(Modulator(params), points)
        print("SQNR %-10s %.1f dB at -3 dBFS, 2 kHz, %d points (model)" % (name, record.sndr_db, points))


if __name__ == "__main__":
    main()
