# ---------------------------------------------------------------------------
# weir/codes.py  line position and mirror code to control bits
# ---------------------------------------------------------------------------
FINE_STEPS = 31
TAPS = 8
LAST = FINE_STEPS * TAPS


def line_taps(position):
    """Even tap, odd tap and interpolator weight on the odd tap for line position P."""
    if not 0 <= position <= LAST:
        raise ValueError(f"line position {position} outside 0..{LAST}")
    coarse, fine = divmod(position, FINE_STEPS)
    if coarse == TAPS:
        return TAPS, TAPS - 1, 0
    if coarse % 2 == 0:
        return coarse, coarse + 1, fine
    return coarse + 1, coarse, FINE_STEPS - fine


def line_position(even, odd, weight):
    """Line position from its even tap, odd tap and weight on the odd tap: line_taps inverted."""
    if even % 2 or not odd % 2 or abs(even - odd) != 1 or not 0 <= weight <= FINE_STEPS:
        raise ValueError(f"taps {even} and {odd} with weight {weight} are no line position")
    if even < odd:
        position = even * FINE_STEPS + weight
    else:
        position = odd * FINE_STEPS + FINE_STEPS - weight
    if not 0 <= position <= LAST:
        raise ValueError(f"taps {even} and {odd} with weight {weight} are outside the line")
    return position


def line_bits(position):
    """even_sel (5, one-hot), odd_sel (4, one-hot) and pi_w (31, thermometer) as 0/1 lists."""
    even, odd, weight = line_taps(position)
    even_sel = [int(index == even // 2) for index in range(5)]
    odd_sel = [int(index == (odd - 1) // 2) for index in range(4)]
    pi_w = [int(index < weight) for index in range(FINE_STEPS)]
    return even_sel, odd_sel, pi_w


def mirror_bits(coarse, trim):
    """mir_sel (8, thermometer to the coarse code) and mir_trim (5, binary) as 0/1 lists."""
    if not 0 <= coarse <= 7:
        raise ValueError(f"mirror coarse code {coarse} outside 0..7")
    if not 0 <= trim <= 31:
        raise ValueError(f"mirror trim {trim} outside 0..31")
    mir_sel = [int(index <= coarse) for index in range(8)]
    mir_trim = [(trim >> index) & 1 for index in range(5)]
    return mir_sel, mir_trim
