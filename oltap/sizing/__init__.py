"""The sizing study of the threshold gates: device fits, bounds of the width ratio, the search and the gap bench."""


class SizingError(Exception):
    pass
