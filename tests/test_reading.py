import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import reading  # noqa: E402
from tables import write_table  # noqa: E402


# READING

def test_complex_columns_pair_up(tmp_path):
    path = tmp_path / "t.dat"
    write_table(path, ["frequency", "zt", "zt"], [[1e3, 3.0, -4.0], [1e4, 1.0, 0.0]])
    table = reading.read_table(str(path))
    assert table["zt"][0] == complex(3, -4)
    assert table["frequency"][1] == 1e4


def test_missing_file_fails(tmp_path):
    with pytest.raises(reading.MeasureError):
        reading.read_table(str(tmp_path / "absent.dat"))


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text("frequency zt\n1e3 abc\n")
    with pytest.raises(reading.MeasureError):
        reading.read_table(str(path))


def test_short_row_fails(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text("frequency zt zt\n1e3 1.0\n")
    with pytest.raises(reading.MeasureError):
        reading.read_table(str(path))


def test_header_only_fails(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text("frequency zt\n")
    with pytest.raises(reading.MeasureError):
        reading.read_table(str(path))


# GUARDS

def guard_table(iref, vdd, vmid, tia):
    return {"guard_iref": np.array([iref]), "guard_vdd": np.array([vdd]),
            "guard_vmid": np.array([vmid]), "guard_tia": np.array([tia])}


def test_guards_known_values():
    values = reading.guards(guard_table(10e-6, 1.8, 0.91, 0.89))
    assert values["iref_ua"] == pytest.approx(10.0)
    assert values["vmid_err_mv"] == pytest.approx(10.0)
    assert values["tia_err_mv"] == pytest.approx(-20.0)
    assert reading.guard_faults(values) == []


@pytest.mark.parametrize("iref, vmid, tia", [
    (0.5e-6, 0.90, 0.90),   # zero state
    (10e-6, 0.96, 0.96),    # VMID off by +60 mV
    (10e-6, 0.84, 0.84),    # VMID off by -60 mV
    (10e-6, 0.90, 0.96),    # TIA output off by +60 mV
    (10e-6, 0.90, 0.84),    # TIA output off by -60 mV
])
def test_guards_void_out_of_window(iref, vmid, tia):
    assert reading.guard_faults(reading.guards(guard_table(iref, 1.8, vmid, tia)))


def test_guards_nan_current_voids():
    values = reading.guards(guard_table(float("nan"), 1.8, 0.9, 0.9))
    assert reading.guard_faults(values)


def test_guard_window_takes_the_mean():
    table = guard_table(10e-6, 1.8, 0.9, 0.9)
    table = {name: np.repeat(vector, 4) for name, vector in table.items()}
    table["time"] = np.array([0.0, 1.0, 2.0, 3.0])
    table["guard_tia"] = np.array([0.0, 0.0, 0.93, 0.87])
    values = reading.guards(table, window_start=2.0)
    assert values["tia_err_mv"] == pytest.approx(0.0, abs=1e-9)
