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


def test_fit_on_the_table_points_recovers_the_law():
    from model import fit
    from tests.test_model import KNOWN

    table = [(tap, code, float(fit.period_law(KNOWN, tap, code))) for tap, code in tdc_lock.table_points(5, fit.TAPS)]
    tdc = {"t_lsb": 30e-12, "sign": -1.0, "load": 1.5e-9, "clear_start": 1.7e-9, "clear_end": 2.3e-9}
    params = fit.fit(table, tdc, {"delay": 150e-12, "retime_delay": 200e-12})
    assert params["t_cell"] == pytest.approx(KNOWN["t_cell"], rel=0.01)
    assert params["w_b0"] == pytest.approx(KNOWN["w_b0"], rel=0.01)
    assert params["tdc_sign"] == -1.0
