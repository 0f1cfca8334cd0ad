# ==============================================================================
# __init__.py
# Taigate LNA measurement package
# ==============================================================================

from taigate.errors import MeasurementError

__all__ = ["MeasurementError"]
