"""Banks of a binary capacitor DAC with a terminating unit."""


def bank_names(bits):
    """Bank names from the MSB down, then the terminating unit BT."""
    return [f"B{k}" for k in range(bits - 1, -1, -1)] + ["BT"]


def unit_counts(bits):
    counts = {f"B{k}": 2 ** k for k in range(bits)}
    counts["BT"] = 1
    return counts
