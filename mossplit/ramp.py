"""Linearity of a converter from a slow ramp (code density)"""

import numpy as np

CODES = 1024


def transitions(codes, start, step):
    """Input at each transition 1 to 1023 of a monotonic ramp that starts below code 0's top
    and ends above code 1023's bottom, from the number of ramp points that fall in each code."""
    record = np.asarray(codes)
    if record.ndim != 1 or len(record) < 2 * CODES:
        raise ValueError(f"need a ramp of {2 * CODES} or more codes, got shape {record.shape}")
    if not np.issubdtype(record.dtype, np.integer) or record.min() < 0 or record.max() >= CODES:
        raise ValueError("the ramp holds a code outside 0 to 1023")
    if step <= 0:
        raise ValueError(f"the ramp step must be positive, got {step}")
    counts = np.bincount(record, minlength=CODES)
    if counts[0] == 0 or counts[-1] == 0:
        raise ValueError("the ramp does not reach both end codes")
    if np.any(counts[1:-1] == 0):
        missing = np.flatnonzero(counts[1:-1] == 0) + 1
        raise ValueError(f"missing codes in the ramp: {missing[:8].tolist()}")
    return start + step * np.cumsum(counts)[:-1]


def endpoint_linearity(levels):
    """Endpoint INL of each transition and DNL of each inner code, in LSB of the line
    through the first and last transitions."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES - 1,):
        raise ValueError(f"need {CODES - 1} transitions, got shape {levels.shape}")
    width = (levels[-1] - levels[0]) / (CODES - 2)
    if width <= 0:
        raise ValueError("the transitions do not rise")
    inl = (levels - levels[0]) / width - np.arange(CODES - 1)
    dnl = np.diff(levels) / width - 1.0
    return inl, dnl


def unreached_codes(codes, inputs, low, high):
    """Codes that no ramp input from low to high reaches."""
    record, inputs = np.asarray(codes), np.asarray(inputs, dtype=float)
    if record.shape != inputs.shape or record.ndim != 1:
        raise ValueError(f"codes and inputs differ in shape: {record.shape} and {inputs.shape}")
    if not low < high:
        raise ValueError(f"the range {low} to {high} is empty")
    if inputs[0] > low or inputs[-1] < high:
        raise ValueError(f"the ramp spans {inputs[0]} to {inputs[-1]}, not {low} to {high}")
    if not np.issubdtype(record.dtype, np.integer) or record.min() < 0 or record.max() >= CODES:
        raise ValueError("the ramp holds a code outside 0 to 1023")
    inside = (inputs >= low) & (inputs <= high)
    return np.flatnonzero(np.bincount(record[inside], minlength=CODES) == 0)
