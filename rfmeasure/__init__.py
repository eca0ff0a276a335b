# RF measurement helpers


class MeasurementError(ValueError):
    """An input that cannot give a trustworthy figure."""
