"""The one error type of the measurement package.

Every measurement that cannot give its figure raises MeasurementError with a message that says
what was missing or wrong; the post script turns it into a message on stderr and a non-zero exit.
A figure is never replaced by zero or a default value.
"""


class MeasurementError(Exception):
    """An input (file, vector, plan value or waveform) cannot give the requested figure."""
