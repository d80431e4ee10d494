import os

import numpy as np

IREF_MIN = 1e-6         # A, below this the reference sits in its zero state
VOLTAGE_WINDOW = 0.050  # V, for V(VMID) - VDD/2 and V(TIA_OUT) - V(VMID)
INA_GAIN = 10.0
F_SIGNAL = 1e5          # Hz, resonance of the bench model


class MeasureError(Exception):
    pass


# READING

def read_table(path):
    """Columns of a wrdata file by vector name; a name given twice is one complex vector."""
    if not os.path.exists(path):
        raise MeasureError(f"missing data file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"no data rows in {path}")
    header = lines[0]
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"unparsed number in {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path} has rows that do not match its header")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")

    table = {}
    column = 0
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def column(table, name):
    if name not in table:
        raise MeasureError(f"vector {name} not written")
    return table[name]


# GUARDS

def guards(table, window_start=None):
    """Reference current and the two voltage guards, averaged from window_start on."""
    keep = slice(None)
    if window_start is not None:
        time = np.real(column(table, "time"))
        keep = time >= window_start
        if not np.any(keep):
            raise MeasureError("no guard samples in the window")
    iref = np.mean(np.real(column(table, "guard_iref"))[keep])
    vdd = np.mean(np.real(column(table, "guard_vdd"))[keep])
    vmid = np.mean(np.real(column(table, "guard_vmid"))[keep])
    tia = np.mean(np.real(column(table, "guard_tia"))[keep])
    return {
        "iref_ua": iref * 1e6,
        "vmid_err_mv": (vmid - vdd / 2) * 1e3,
        "tia_err_mv": (tia - vmid) * 1e3,
    }


def guard_faults(values):
    faults = []
    if not values["iref_ua"] >= IREF_MIN * 1e6:
        faults.append(f"reference current {values['iref_ua']:.3g} uA below {IREF_MIN * 1e6:g} uA")
    for name in ("vmid_err_mv", "tia_err_mv"):
        if not abs(values[name]) <= VOLTAGE_WINDOW * 1e3:
            faults.append(f"{name} {values[name]:.4g} mV outside +-{VOLTAGE_WINDOW * 1e3:g} mV")
    return faults
