import sys

WAKE_PATTERN = 0xB2E5C96B  # 32 bits, sent MSB first, opening with a 1
WAKE_BITS = 32
DIFFERENCE_V = 0.010
PERIOD = 1e-6
FIRST_STROBE = 0.5e-6
ENABLE_AT = 1.2e-6
# Rising strobe edges 1 and 2 after en synchronise it and edge 8 raises ready, so the
# pattern's first bit is decided on edge 9.
PATTERN_EDGE = FIRST_STROBE + 9 * PERIOD
DECIDE_COUNT = 200
DECIDE_FIRST_EDGE = 7.5e-6
WINDOW = 20e-9
# Kickback is read from 10 ns before each strobe edge to 200 ns after it, clear of the
# decide bench's input steps in the middle of the low phase.
KICK_WINDOW = 200e-9


def wake_bits():
    return [(WAKE_PATTERN >> (WAKE_BITS - 1 - index)) & 1 for index in range(WAKE_BITS)]


def wake_pwl(edge=1e-9):
    """Each bit is applied half a period before its strobe edge."""
    points = [(0.0, -DIFFERENCE_V)]
    level = -DIFFERENCE_V
    for index, bit in enumerate(wake_bits()):
        change = PATTERN_EDGE + index * PERIOD - PERIOD / 2
        target = DIFFERENCE_V if bit else -DIFFERENCE_V
        if target != level:
            points += [(change, level), (change + edge, target)]
            level = target
    return " ".join(f"{time * 1e6:.4f}u {volts * 1e3:g}m" for time, volts in points)


if __name__ == "__main__":
    sys.stdout.write("+ " + wake_pwl() + "\n")
