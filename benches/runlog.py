"""Figures that a deck printed into its run log, and the records that it wrote."""

import re

import numpy as np


def printed(log, name):
    """The last value printed as 'name = number'."""
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if not found:
        raise SystemExit(f"the run log has no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise SystemExit(f"the run log's {name} is not a number: {found[-1]}")


def named_columns(path, names=(), rows=2):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    try:
        with open(path) as stream:
            header = [re.sub(r"^v\((.*)\)$", r"\1", word) for word in stream.readline().split()]
            values = np.array(stream.read().split(), dtype=float)
    except (OSError, ValueError) as error:
        raise SystemExit(f"cannot read {path}: {error}")
    if not header or len(values) % len(header):
        raise SystemExit(f"{path}: the values do not fill the {len(header)} named columns")
    table = values.reshape(-1, len(header))
    if table.shape[0] < rows or not np.all(np.isfinite(table)):
        raise SystemExit(f"{path} holds fewer than {rows} rows, or a value that is not finite")
    columns = dict(zip(header, table.T))
    missing = [name for name in ("time", *names) if name not in columns]
    if missing:
        raise SystemExit(f"{path} has no column {missing[0]}")
    if np.any(np.diff(columns["time"]) <= 0):
        raise SystemExit(f"{path}: time does not increase")
    return columns
