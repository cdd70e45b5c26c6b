# ---------------------------------------------------------------------------
# __init__.py   Veslo Python package
# ---------------------------------------------------------------------------

GROUND = ("0", "gnd")    # ngspice names of node 0


class MeasurementError(Exception):
    """A figure that cannot be measured from the given run."""
