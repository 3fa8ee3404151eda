# balpix measurements

from balpix.errors import MeasurementError

__all__ = ["MeasurementError"]
