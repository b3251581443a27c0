# -----------------------------------------------------------------------------
# __init__.py  Read SNM measurement and sensitivity budget
# -----------------------------------------------------------------------------


class MeasurementError(Exception):
    """Input that cannot give a trustworthy figure."""
