"""Figures worked out from the behavioural model's block parameters."""


class FigureError(Exception):
    pass


def overrange_margin_mv(parameters):
    """Backend range left at the input beyond half a coarse step, both offsets and the backend's."""
    try:
        steps = [parameters[f"backend_step_{trial}_v"] for trial in range(1, 7)]
        gain = parameters["amp_gain"]
        half_step = parameters["coarse_step_6_v"]
        offsets = (parameters["coarse_offset_v"], parameters["amp_offset_v"], parameters["backend_offset_v"])
    except KeyError as error:
        raise FigureError(f"no block parameter {error}") from error
    if gain <= 0 or min(steps) <= 0 or half_step <= 0:
        raise FigureError("gain and steps must be positive")
    coarse_offset, amp_offset, backend_offset = offsets
    backend_range = sum(steps) + steps[-1]

    # the coarse offset moves the residue, the amplifier's is subtracted from it, and the
    # backend's moves the range that the backend resolves
    shift = coarse_offset - amp_offset - backend_offset / gain
    high = backend_range / gain - (half_step + shift)
    low = backend_range / gain - (half_step - shift)
    return 1000 * min(high, low)
