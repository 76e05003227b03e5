# Ninta measurements


class MeasureError(Exception):
    """An input is missing, garbled or lacks what a figure needs."""
