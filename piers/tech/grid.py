"""Manufacturing grid of SG13G2: integer nm, multiples of 5 nm."""

MANUFACTURING_GRID = 5  # nm


class OffGridError(ValueError):
    """A coordinate is not on the 5 nm manufacturing grid."""


def on_grid(value, what="coordinate"):
    """Return value as an int in nm, or raise when it is off the manufacturing grid."""
    number = int(round(float(value)))
    if abs(float(value) - number) > 1e-6 or number % MANUFACTURING_GRID:
        raise OffGridError(f"{what} {value} nm is off the {MANUFACTURING_GRID} nm manufacturing grid")
    return number


def nm(microns):
    """Convert a length in um to nm on the manufacturing grid."""
    return on_grid(round(float(microns) * 1000, 6), "length")
