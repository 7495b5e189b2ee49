class MeasurementError(Exception):
    """Raised when a record cannot give the figure asked of it."""
