"""Figures that a deck printed into its run log."""

import re


def printed(log, name):
    """The last value printed as 'name = number'."""
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if not found:
        raise SystemExit(f"the run log has no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise SystemExit(f"the run log's {name} is not a number: {found[-1]}")
