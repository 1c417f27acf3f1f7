# ======================================================================
#  errors.py  -  measurement failure
# ======================================================================


class MeasureError(Exception):
    """A figure cannot be measured from the waveform."""
