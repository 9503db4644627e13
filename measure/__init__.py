from .errors import MeasureError, PeriodError, RampError, RawFileError, VectorError
from .raw import RawData, read_raw, write_raw
from .periods import Windows, count_windows, find_edges
