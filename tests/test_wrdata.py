# ==============================================================================
# test_wrdata.py    ngspice wrdata reader
# ==============================================================================

import numpy as np
import pytest

from henspan import MeasurementError
from henspan.wrdata import read_wrdata
from measure_helpers import run_ngspice, write_wrdata


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def test_real_and_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    write_wrdata(path, "frequency", [1e9, 2e9],
                 {"v(p1)": [1 + 2j, 3 - 4j], "mag(v(p1))": [5.0, 6.0], "i(vp1)": [-1j, 0.5]})

    data = read_wrdata(path)

    assert data.scale_name == "frequency"
    assert data.scale == pytest.approx([1e9, 2e9])
    assert list(data.vectors) == ["v(p1)", "mag(v(p1))", "i(vp1)"]
    assert data.vectors["v(p1)"] == pytest.approx([1 + 2j, 3 - 4j])
    assert not np.iscomplexobj(data.vectors["mag(v(p1))"])
    assert data.vectors["i(vp1)"] == pytest.approx([-1j, 0.5])


def test_real_imag_pair_and_requested_names(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency real(v(p1)) imag(v(p1)) v(p2)\n 1e9 0.25 -0.5 7\n 2e9 1 2 8\n")

    data = read_wrdata(path, ["V(P2)", "v(p1)"])

    assert list(data.vectors) == ["v(p2)", "v(p1)"]
    assert data.vectors["v(p1)"] == pytest.approx([0.25 - 0.5j, 1 + 2j])
    assert data.vectors["v(p2)"] == pytest.approx([7, 8])


# ------------------------------------------------------------------------------
# Files written by ngspice itself
# ------------------------------------------------------------------------------

NGSPICE_DECK = """wrdata layout
.options num_threads=1
vac in 0 dc 0 ac 1
r1 in p1 50
c1 p1 0 1p
vsin s 0 dc 0 sin(0.5 1 1g)
rs s 0 1k
.control
set wr_singlescale
set wr_vecnames
ac lin 3 1g 3g
wrdata ac.txt v(p1) i(vac)
tran 10p 2n 0 10p
wrdata tran.txt v(s) i(vsin)
.endc
.end
"""


def test_ngspice_files(tmp_path):
    run_ngspice(tmp_path, NGSPICE_DECK)

    ac = read_wrdata(tmp_path / "ac.txt", ["v(p1)", "i(vac)"])
    omega_rc = 2 * np.pi * ac.scale * 50 * 1e-12
    assert ac.scale_name == "frequency"
    assert ac.scale == pytest.approx([1e9, 2e9, 3e9])
    assert ac.vectors["v(p1)"] == pytest.approx(1 / (1 + 1j * omega_rc), rel=1e-6)
    # Current through vac from + to -, so minus the current it drives into r1
    assert ac.vectors["i(vac)"] == pytest.approx(-(1 - ac.vectors["v(p1)"]) / 50, rel=1e-6)

    tran = read_wrdata(tmp_path / "tran.txt", ["v(s)", "i(vsin)"])
    assert tran.scale_name == "time"
    assert tran.scale[-1] == pytest.approx(2e-9)
    assert not np.iscomplexobj(tran.vectors["v(s)"])
    assert tran.vectors["v(s)"] == pytest.approx(0.5 + np.sin(2 * np.pi * 1e9 * tran.scale), abs=1e-6)
    assert tran.vectors["i(vsin)"] == pytest.approx(-tran.vectors["v(s)"] / 1e3, abs=1e-9)


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

GOOD_HEADER = " time v(a) i(vb)\n"

@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("  \n\n", "empty"),
    (GOOD_HEADER, "no data rows"),
    (GOOD_HEADER + " 0 1 2\n 1e-9 1\n", "2 values where the header has 3"),
    (GOOD_HEADER + " 0 1 2\n 1e-9 1 2 3\n", "4 values"),
    (GOOD_HEADER + " 0 1 2\n 1e-9 1 x\n", "not a number"),
    (GOOD_HEADER + " 0 1 2\n 1e-9 nan 2\n", "non-finite"),
    (" 0 1 2\n 1e-9 1 2\n", "set wr_vecnames"),
    (" time v(a) time i(vb)\n 0 1 0 2\n", "repeats"),
    (" frequency v(a) v(a) i(vb) v(a)\n 1 1 2 3 4\n", "repeats"),
    (GOOD_HEADER + " 0 1 2\n time v(a) i(vb)\n 0 1 2\n", "not a number"),
])
def test_garbled_files_fail(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)

    with pytest.raises(MeasurementError, match=message):
        read_wrdata(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot be read"):
        read_wrdata(tmp_path / "absent.txt")


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text(GOOD_HEADER + " 0 1 2\n")

    with pytest.raises(MeasurementError, match=r"no vector v\(c\)"):
        read_wrdata(path, ["v(a)", "v(c)"])
