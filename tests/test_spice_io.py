from pathlib import Path

import numpy as np
import pytest

from measure.spice_io import read_figures, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_reads_ngspice_pairs():
    ((frequency, magnitude),) = read_wrdata(CASES / "integrator_ac.txt", pairs=1)
    assert len(frequency) == 51
    assert frequency[0] == 100.0 and frequency[-1] == pytest.approx(10e6)
    assert magnitude[0] == pytest.approx(319.218347)


def test_reads_two_vectors(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text(" 1.0  2.0  1.0  -3.0\n 2.0  4.0  2.0  -5.0\n")
    (x0, y0), (x1, y1) = read_wrdata(path, pairs=2)
    assert np.array_equal(y0, [2.0, 4.0])
    assert np.array_equal(y1, [-3.0, -5.0])


@pytest.mark.parametrize("name, error", [
    ("absent.txt", FileNotFoundError),
    ("wrdata_empty.txt", ValueError),
    ("wrdata_ragged.txt", ValueError),
    ("wrdata_garbled.txt", ValueError),
    ("wrdata_complex.txt", ValueError),
])
def test_refuses_bad_files(name, error):
    with pytest.raises(error):
        read_wrdata(CASES / name)


def test_refuses_wrong_vector_count():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "integrator_ac.txt", pairs=2)


def test_refuses_nan(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" 1.0  2.0\n 2.0  nan\n")
    with pytest.raises(ValueError):
        read_wrdata(path)


LOG = """\
t_trip              =  1.100725e-05
trip_s = 8.236010e-06
start_s = 3.000910e-06
idd_off             =  -4.755600e-12 from=  2.000000e-07 to=  9.001200e-07
"""


def test_reads_figures():
    figures = read_figures(LOG, ["trip_s", "start_s"])
    assert figures == {"trip_s": 8.23601e-06, "start_s": 3.00091e-06}


def test_figure_missing_or_repeated():
    with pytest.raises(ValueError):
        read_figures(LOG, ["trip_s", "count"])
    with pytest.raises(ValueError):
        read_figures(LOG + "trip_s = 1.0\n", ["trip_s"])
    with pytest.raises(ValueError):
        read_figures(LOG, ["idd_off"])
