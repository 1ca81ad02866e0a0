# ----------------------------------------------------------------------------
# reference.py: expected products of the CSD multiplier
# ----------------------------------------------------------------------------

import sys

# ---- coefficient ------------------------------------------------------------

# (sign, power of two) of each nonzero CSD digit
DIGITS      = ((1, -2), (1, -5), (1, -10), (-1, -13), (1, -15))
FRACTION    = 15
INPUT_BITS  = 8
OUTPUT_BITS = 22

COEFFICIENT = sum(sign << (FRACTION + power) for sign, power in DIGITS)
assert COEFFICIENT == 9245


def product(x):
    """Signed product of a signed input."""
    if not -(1 << (INPUT_BITS - 1)) <= x < 1 << (INPUT_BITS - 1):
        raise ValueError(f"input {x} does not fit {INPUT_BITS} bits")
    return x * COEFFICIENT


def word(x):
    """The product as the unsigned output word."""
    return product(x) & ((1 << OUTPUT_BITS) - 1)


def table():
    """One hex word per input code, the x code above the 22-bit product."""
    lines = []
    for code in range(1 << INPUT_BITS):
        x = code - (1 << INPUT_BITS) if code >> (INPUT_BITS - 1) else code
        lines.append(f"{(code << OUTPUT_BITS) | word(x):08x}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: reference.py OUTPUT")
    with open(sys.argv[1], "w") as stream:
        stream.write(table())
