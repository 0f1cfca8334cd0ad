# ==============================================================================
# errors.py
# Error raised by readers and fits
# ==============================================================================


class MeasurementError(Exception):
    """A measurement cannot be made from the given data.

    The message names the file or the reason, so a failed check can be
    traced without rerunning it.
    """
