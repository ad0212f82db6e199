# ==============================================================================
# __init__.py    henspan measurement package
# ==============================================================================


class MeasurementError(ValueError):
    """Input that cannot give a trustworthy figure."""
