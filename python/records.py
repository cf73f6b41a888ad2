# ============================================================================
# records.py   Reader for ngspice wrdata tables
# ============================================================================

import os

import numpy as np


class RecordError(Exception):
    pass


def read_table(path):
    """Header names and rows of a wrdata file written with wr_vecnames."""
    if not os.path.isfile(path):
        raise RecordError(f"no record {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise RecordError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise RecordError(f"{path}:{number}: not a number in '{line.strip()[:60]}'")
    if not rows:
        raise RecordError(f"{path}: empty record")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: record holds a value that is not finite")
    return header, data
