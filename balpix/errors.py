# Measurement errors


class MeasurementError(ValueError):
    """Simulation data that cannot give a trustworthy figure."""
