"""The one error that measurement code raises."""


class MeasError(ValueError):
    """An input that cannot be measured: missing, empty, garbled or out of range."""
