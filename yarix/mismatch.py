"""Port gain mismatch"""


def gain_mismatch_pct(step_a, step_b):
    """Gain of port A against port B from the same input step, in %."""
    if step_b == 0:
        raise ValueError("port B takes no step")
    if step_a * step_b <= 0:
        raise ValueError("the port steps have opposite signs or one is zero")
    return (step_a / step_b - 1) * 100
