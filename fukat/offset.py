WINDOW_V = 0.080
BISECTION_DECISIONS = 11
CODE_BITS = (4, 2, 1)


class MeasurementError(ValueError):
    pass


def dither_v(temp_c):
    """Search input: half the typical step plus its mismatch allowance, PTAT like the step."""
    return 3.9e-3 * (temp_c + 273.15) / 300.0


def bisect_offset(decide, window=WINDOW_V, decisions=BISECTION_DECISIONS):
    """Differential input at which decisions split, from decide(v) -> True when dout is 1."""
    top = decide(window)
    bottom = decide(-window)
    if top == bottom:
        raise MeasurementError(f"offset outside +-{window * 1e3:.0f} mV: both ends decide {int(top)}")
    if not top:
        raise MeasurementError("decisions fall with rising input: polarity swapped")

    low, high = -window, window
    for _ in range(decisions):
        middle = 0.5 * (low + high)
        if decide(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def search_code(decide, dither):
    """Set the code bits from the top; keep a bit when the input +dither still decides 1."""
    code = 0
    for bit in CODE_BITS:
        trial = code | bit
        if decide(trial, dither):
            code = trial
    return code


def local_steps(offsets):
    """Offset steps between neighbouring codes."""
    if len(offsets) != 8:
        raise MeasurementError(f"expected eight codes, got {len(offsets)}")
    return [later - earlier for earlier, later in zip(offsets, offsets[1:])]
