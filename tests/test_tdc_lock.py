import pytest

from rangecount import tdc_lock


def test_register_default_reads_the_rtl_reset_value():
    text = "    parameter logic [7:0]  RHO_DEFAULT  = 8'd40,\n    parameter logic [7:0]  HEAD_DEFAULT = 8'd64,\n"
    assert tdc_lock.register_default("RHO_DEFAULT", text) == 40
    assert tdc_lock.register_default("HEAD_DEFAULT", text) == 64
    with pytest.raises(ValueError):
        tdc_lock.register_default("RHO_DEFAULT", "parameter RHO_DEFAULT = 40;")


def test_register_defaults_are_in_the_rtl():
    assert 0 < tdc_lock.register_default("RHO_DEFAULT") < 256
    assert 0 < tdc_lock.register_default("HEAD_DEFAULT") < 256


@pytest.mark.parametrize("seed, taps", [(5, [3, 4, 5, 6]), (0, [0, 1, 2, 3]), (1, [0, 1, 2, 3]), (22, [19, 20, 21, 22])])
def test_table_points_hold_four_adjacent_taps(seed, taps):
    points = tdc_lock.table_points(seed, 23)
    assert sorted({tap for tap, _ in points}) == taps
    assert [code for tap, code in points if tap == seed] == list(tdc_lock.CODES)
    assert all(code == 255 for tap, code in points if tap != seed)


def test_table_points_switch_every_fine_line_on_its_own():
    codes = [code for tap, code in tdc_lock.table_points(5, 23) if tap == 5]
    # each binary bit alone, and each thermometer unit as the last one on
    assert {1, 2, 4, 8, 16} <= set(codes)
    assert all(32 * units in codes for units in range(1, 8) if 32 * units < 256)
