class MeasureError(Exception):
    """A figure that can't be measured from the run."""


class RawFileError(MeasureError):
    pass


class VectorError(MeasureError):
    pass


class PeriodError(MeasureError):
    pass


class RampError(MeasureError):
    pass
