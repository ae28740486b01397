"""Measurement errors"""


class MeasurementError(Exception):
    pass
