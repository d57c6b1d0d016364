from esscat.measure import MeasureError
from esscat.rawfile import Plot, RawFileError, read_plot, read_raw

__all__ = ["MeasureError", "Plot", "RawFileError", "read_plot", "read_raw"]
