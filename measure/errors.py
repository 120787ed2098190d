class MeasureError(ValueError):
    """Bad input to a measure function. Every error of the package derives from it."""


class SpiceDataError(MeasureError):
    pass


class BandError(MeasureError):
    pass


class TouchstoneError(MeasureError):
    pass
