class MeasureError(ValueError):
    """Raised when a bench output is missing, garbled or cannot give a figure."""
