"""Lag of the read"""


def lag_pct(full_steps, dark_steps):
    """Lag into a dark read after a full-scale read on port A, in %.

    Each argument holds the port A and port B output steps of one read. The full-scale
    read carries full-scale charge on port A and none on port B, and the dark read that
    follows carries none on either, so port B's dark step is the dark reference. The
    result is the dark read's differential step over the full-scale read's.
    """
    full_a, full_b = (float(step) for step in full_steps)
    dark_a, dark_b = (float(step) for step in dark_steps)
    full = full_a - full_b
    if full <= 0:
        raise ValueError("the full-scale read's differential step is not positive")
    return (dark_a - dark_b) / full * 100
