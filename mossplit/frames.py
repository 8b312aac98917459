"""Codes from a converter transient"""

import numpy as np

CODE_NODES = [f"code{bit}" for bit in range(9, -1, -1)]


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0].lower() not in ("time", "v-sweep", "frequency"):
            raise ValueError(f"{path}: no column names on the first line")
        try:
            rows = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise ValueError(f"{path}: unreadable row ({error})") from None
    if rows.size == 0:
        raise ValueError(f"{path}: no rows")
    if rows.shape[1] != len(header):
        raise ValueError(f"{path}: {len(header)} names but {rows.shape[1]} columns")
    names = [name.lower().removeprefix("v(").removesuffix(")") for name in header]
    return {name: rows[:, k] for k, name in enumerate(names)}


def strobes(time, valid, threshold):
    """Times at which valid rises through the threshold."""
    high = valid > threshold
    rises = np.flatnonzero(~high[:-1] & high[1:]) + 1
    return time[rises]


def codes_at_strobes(table, threshold, settle):
    """The code on code[9:0] a settle time after each rise of valid."""
    missing = [name for name in ["time", "valid"] + CODE_NODES if name not in table]
    if missing:
        raise ValueError(f"missing columns: {', '.join(missing)}")
    if not settle > 0:
        raise ValueError(f"settle time {settle} must be positive")
    time = table["time"]
    codes = []
    for at in strobes(time, table["valid"], threshold):
        if at + settle > time[-1]:
            raise ValueError(f"the record ends {time[-1]:.4g} s, inside the settle window of the strobe at {at:.4g} s")
        index = np.searchsorted(time, at + settle)
        bits = [int(table[name][index] > threshold) for name in CODE_NODES]
        codes.append(int("".join(map(str, bits)), 2))
    return codes
