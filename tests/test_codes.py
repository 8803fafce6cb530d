# ---------------------------------------------------------------------------
# tests/test_codes.py  line position and mirror code mapping
# ---------------------------------------------------------------------------
import pytest

from weir import codes


def test_ends_of_the_line():
    assert codes.line_taps(0) == (0, 1, 0)
    assert codes.line_taps(248) == (8, 7, 0)


def test_weight_rises_then_falls_across_a_boundary():
    assert codes.line_taps(30) == (0, 1, 30)
    assert codes.line_taps(31) == (2, 1, 31)
    assert codes.line_taps(32) == (2, 1, 30)
    assert codes.line_taps(62) == (2, 3, 0)


def test_a_changed_multiplexer_carries_no_weight():
    for position in range(codes.LAST):
        even_a, odd_a, weight_a = codes.line_taps(position)
        even_b, odd_b, weight_b = codes.line_taps(position + 1)
        if even_a != even_b:
            assert weight_b == codes.FINE_STEPS
        if odd_a != odd_b:
            assert weight_b == 0 or weight_a == 0


def test_effective_tap_moves_one_fine_step_at_a_time():
    def place(position):
        even, odd, weight = codes.line_taps(position)
        return even + (odd - even) * weight / codes.FINE_STEPS
    for position in range(codes.LAST):
        assert place(position + 1) - place(position) == pytest.approx(1 / codes.FINE_STEPS)


def test_bits_are_one_hot_and_thermometer():
    even_sel, odd_sel, pi_w = codes.line_bits(100)
    assert sum(even_sel) == 1 and sum(odd_sel) == 1
    assert pi_w == sorted(pi_w, reverse=True)
    assert sum(pi_w) == codes.line_taps(100)[2]


def test_mirror_bits():
    assert codes.mirror_bits(0, 0) == ([1, 0, 0, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0])
    assert codes.mirror_bits(7, 19) == ([1] * 8, [1, 1, 0, 0, 1])


@pytest.mark.parametrize("bad", [-1, 249])
def test_positions_outside_the_line_fail(bad):
    with pytest.raises(ValueError):
        codes.line_taps(bad)


def test_mirror_codes_outside_range_fail():
    with pytest.raises(ValueError):
        codes.mirror_bits(8, 0)
    with pytest.raises(ValueError):
        codes.mirror_bits(0, 32)


def test_line_position_inverts_line_taps():
    for position in range(codes.LAST + 1):
        assert codes.line_position(*codes.line_taps(position)) == position
    # the odd cell counts down: weight 1 on tap 3 from tap 4 is one step before the end of cell 3
    assert codes.line_position(4, 3, 1) == 4 * codes.FINE_STEPS - 1
    assert codes.line_position(2, 3, 1) == 2 * codes.FINE_STEPS + 1


@pytest.mark.parametrize("taps", [(3, 4, 0), (2, 5, 0), (2, 3, 32), (2, 3, -1), (10, 9, 0)])
def test_line_position_of_no_line_code_fails(taps):
    with pytest.raises(ValueError):
        codes.line_position(*taps)
