import math
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import deck, fit, records  # noqa: E402
from rangecount.spice import run  # noqa: E402

# unit weights that curve over the span as the bank's do, and bit 4 light against unit 0
UNIT_WEIGHTS = (31.2e-12, 31.9e-12, 32.3e-12, 32.4e-12, 32.2e-12, 31.6e-12, 30.7e-12)
KNOWN = {"t_cell": 82e-12, "t_0": 510e-12, "tap2": 0.15e-12, "tap3": -2e-15, "tapfine": 4e-3, "tapfine2": -6e-5,
         **dict(zip(fit.UNITS, UNIT_WEIGHTS)),
         "w_b0": 1.1e-12, "w_b1": 1.9e-12, "w_b2": 3.8e-12, "w_b3": 7.9e-12, "w_b4": 15.4e-12}
# every count of units from none to seven
CODES = (0, 1, 2, 4, 8, 16, 32, 64, 96, 128, 160, 192, 224, 255)


def known_table(law=KNOWN, taps=range(2, fit.TAPS - 2), codes=CODES):
    return [(tap, code, float(fit.period_law(law, tap, code))) for tap in taps for code in codes]


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    target = tmp_path_factory.mktemp("osdi") / "dco.osdi"
    subprocess.run(["openvaf", str(deck.ROOT / "model" / "dco.va"), "-o", str(target)],
                   check=True, capture_output=True)
    return target


DELAYS = {"delay": 140e-12, "retime_delay": 223e-12}


def test_fit_recovers_law():
    params = fit.fit(known_table(), {"t_lsb": 33e-12}, DELAYS)
    for name, value in KNOWN.items():
        assert params[name] == pytest.approx(value, rel=1e-6, abs=1e-18), name
    assert params["t_lsb"] == 33e-12 and params["div_delay"] == 140e-12
    assert params["fit_residual"] < 1e-15


def test_fit_accepts_mapping_and_plan():
    table = {(tap, code): period for tap, code, period in known_table()}
    assert fit.fit(table, {"t_lsb": 30e-12}, DELAYS)["t_cell"] == pytest.approx(82e-12)
    plan = fit.plan_parameters()
    assert plan["t_cell"] == pytest.approx(70e-12) and plan["t_0"] == pytest.approx(450e-12)
    assert fit.gain_code(plan, 12) == 77


@pytest.mark.parametrize("garble", ["nan", "swap", "units", "few_taps", "repeat", "kink", "text"])
def test_fit_rejects_garbled_table(garble):
    table = known_table()
    if garble == "nan":
        table[7] = (table[7][0], table[7][1], math.nan)
    elif garble == "swap":
        table[3], table[8] = (table[3][0], table[3][1], table[8][2]), (table[8][0], table[8][1], table[3][2])
    elif garble == "units":
        table = [(tap, code, period * 1e12) for tap, code, period in table]
    elif garble == "few_taps":
        table = [row for row in table if row[0] in (0, 2)]
    elif garble == "repeat":
        table.append(table[0])
    elif garble == "kink":
        table = [(tap, code, period + (6e-12 if tap == 14 else 0.0)) for tap, code, period in table]
    elif garble == "text":
        table[2] = (table[2][0], table[2][1], "2.1n")
    with pytest.raises(fit.FitError):
        fit.fit(table, {"t_lsb": 30e-12}, DELAYS)


# the sweep of the first DCO bench, which never switched bits 0 and 1 apart
TIED_CODES = (0, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128, 159, 160, 223, 224, 255)


@pytest.mark.parametrize("codes", [TIED_CODES, (0, 1, 2, 4, 8, 32, 96, 224), (0, 32, 64, 96, 224)])
def test_fit_fails_when_lines_are_not_set_apart(codes):
    # bits 0 and 1 tied, bit 4 never set, and no binary bit set
    with pytest.raises(fit.FitError, match="apart"):
        fit.fit(known_table(codes=codes), {"t_lsb": 30e-12}, DELAYS)


def test_fit_sets_the_two_lowest_bits_apart():
    from rangecount.dco_bench import SWEEP_CODES

    params = fit.fit(known_table(codes=SWEEP_CODES), {"t_lsb": 30e-12}, DELAYS)
    assert params["w_b0"] == pytest.approx(1.1e-12, rel=1e-6)
    assert params["w_b1"] == pytest.approx(1.9e-12, rel=1e-6)
    # bit 0 above half of bit 1 there, below it here
    light = {**KNOWN, "w_b0": 0.7e-12, "w_b1": 2.2e-12}
    params = fit.fit(known_table(light, codes=SWEEP_CODES), {"t_lsb": 30e-12}, DELAYS)
    assert params["w_b0"] == pytest.approx(0.7e-12, rel=1e-6)
    assert params["w_b1"] == pytest.approx(2.2e-12, rel=1e-6)


def test_fit_gives_back_each_unit_weight_in_either_order():
    for weights in (UNIT_WEIGHTS, UNIT_WEIGHTS[::-1]):
        law = {**KNOWN, **dict(zip(fit.UNITS, weights))}
        params = fit.fit(known_table(law), {"t_lsb": 30e-12}, DELAYS)
        assert [params[name] for name in fit.UNITS] == pytest.approx(list(weights), rel=1e-6)


@pytest.mark.parametrize("missing", [1, 3, 6])
def test_fit_fails_when_a_unit_is_not_set_apart(missing):
    # no code with this many units on, so two neighbouring units always switch together
    codes = [code for code in CODES if code >> 5 != missing]
    with pytest.raises(fit.FitError, match="apart"):
        fit.fit(known_table(codes=codes), {"t_lsb": 30e-12}, DELAYS)


# the bits gain about 1% with units on; more would make the known law's last carries fall
GAINS = (1.006, 1.009, 1.011, 1.010, 1.008, 1.005, 1.002)


def swept_table(law, swept=5, taps=range(2, 14), offsets=None):
    """Codes 0 and 255 at every tap and the DCO bench's sweep codes at one; offsets adds a
    period to every row of a tap other than the swept one, as a tap law's misfit."""
    from rangecount.dco_bench import SWEEP_CODES

    offsets = offsets or {}
    rows = []
    for tap in taps:
        codes = SWEEP_CODES if tap == swept else (0, 255)
        rows += [(tap, code, float(fit.period_law(law, tap, code)) + offsets.get(tap, 0.0)) for code in codes]
    return rows


def single_steps(law, tap, codes):
    return [float(fit.period_law(law, tap, code + 1) - fit.period_law(law, tap, code)) for code in codes]


CARRIES = (31, 63, 95, 127, 159, 191, 223)


def test_fit_gives_back_the_bits_gain_at_each_count_of_units_in_either_order():
    for gains in (GAINS, GAINS[::-1]):
        law = {**KNOWN, **dict(zip(fit.GAINS, gains))}
        params = fit.fit(swept_table(law), tdc_lsb(), DELAYS)
        assert [params[name] for name in fit.GAINS] == pytest.approx(list(gains), rel=1e-6)
        assert [params[name] for name in fit.BITS] == pytest.approx([KNOWN[name] for name in fit.BITS], rel=1e-6)
        assert params["swept_tap"] == 5.0 and params["fit_residual"] < 1e-15


def test_fit_keeps_the_tap_terms_misfit_out_of_the_carries():
    # the taps scatter about a smooth law by 0.4 ps, as at ff; the carries at the swept tap
    # come from its sweep, within 1% of a 1 ps step (a joint fit put 0.2 to 0.5 ps into them)
    law = {**KNOWN, **dict(zip(fit.GAINS, GAINS))}
    offsets = {tap: 0.4e-12 * (-1) ** tap * (1 + tap % 3) / 3 for tap in range(2, 14) if tap != 5}
    params = fit.fit(swept_table(law, offsets=offsets), tdc_lsb(), DELAYS)
    assert single_steps(params, 5, CARRIES) == pytest.approx(single_steps(law, 5, CARRIES), abs=0.01e-12)
    assert params["fit_residual"] > 0.1e-12


def test_bit_gain_stays_one_where_no_two_codes_set_it_apart():
    # the plan's codes set only the gain at seven units apart (codes 224 and 255)
    assert fit.gains_set_apart(CODES) == [7]
    params = fit.fit(known_table(), tdc_lsb(), DELAYS)
    assert [params[name] for name in fit.GAINS] == pytest.approx([1.0] * 7)


def test_fine_load_takes_each_unit_on_its_own_line():
    bits = sum(KNOWN[name] for name in fit.BITS)
    assert fit.fine_load(KNOWN, 96) - fit.fine_load(KNOWN, 64) == pytest.approx(UNIT_WEIGHTS[2])
    assert fit.fine_load(KNOWN, 32) - fit.fine_load(KNOWN, 31) == pytest.approx(UNIT_WEIGHTS[0] - bits)
    assert fit.fine_load(KNOWN, 255) == pytest.approx(sum(UNIT_WEIGHTS) + bits)


def test_deck_passes_every_fine_weight():
    law = deck.dco_law(KNOWN)
    for name in fit.UNITS + fit.BITS:
        assert f" {name}={KNOWN[name]:.6e}" in law
    assert "w_unit" not in law
    # a law with one step a code gives 32 steps a unit
    assert "w_u6=3.200000e-11" in deck.dco_law({"t_cell": 70e-12, "t_0": 450e-12, "dt_fine": 1e-12})


def test_fit_takes_the_retime_delay_given():
    for retime in (281e-12, 158e-12):
        params = fit.fit(known_table(), {"t_lsb": 30e-12}, {"delay": 140e-12, "retime_delay": retime})
        assert params["retime_delay"] == retime
    assert params["logic_delay"] == fit.FIXED["logic_delay"]


@pytest.mark.parametrize("div", [{"delay": 140e-12}, {"delay": 140e-12, "retime_delay": None},
                                 {"delay": 140e-12, "retime_delay": 223.0}])
def test_fit_fails_without_a_plausible_retime_delay(div):
    with pytest.raises(fit.FitError):
        fit.fit(known_table(), {"t_lsb": 30e-12}, div)


def bench_figures(law=KNOWN, retime_ps=281.0):
    dco = {"table": [[tap, code, period * 1e12] for tap, code, period in known_table(law)]}
    div = {"div_delay_ps": 140.0, "retime_clock_to_q_ps": retime_ps}
    return dco, {"tdc_lsb_ps": 41.0}, div


def test_bench_fit_takes_the_retime_clock_to_q():
    from rangecount import bench

    for retime_ps in (223.0, 158.0):
        dco, tdc, div = bench_figures(retime_ps=retime_ps)
        params = bench.fitted_parameters(SimpleNamespace(vdd=1.71), dco, tdc, div)
        assert params["retime_delay"] == pytest.approx(retime_ps * 1e-12)
        assert params["t_lsb"] == pytest.approx(41e-12) and params["vdd"] == 1.71


def test_bench_prints_the_fit_residual(capsys):
    from rangecount import bench

    report = bench.Report()
    assert bench.fit_model(SimpleNamespace(vdd=1.8), *bench_figures(), report) is not None
    assert report.figures["dco_fit_residual_ps"] < 1e-3

    # a kink of 6 ps at a tap in use passes the bound, so the fit fails and still prints its residual
    dco, tdc, div = bench_figures()
    dco["table"] = [[tap, code, period + (6.0 if tap == 8 else 0.0)] for tap, code, period in dco["table"]]
    report = bench.Report()
    assert bench.fit_model(SimpleNamespace(vdd=1.8), dco, tdc, div, report) is None
    assert 2.0 < report.figures["dco_fit_residual_ps"] < 6.0
    assert "dco_fit_residual_ps" in capsys.readouterr().out


def test_bench_fits_the_taps_in_use_alone():
    from rangecount import bench

    # the known law's bands meet 300 to 600 MHz from tap 3 to tap 13
    dco, tdc, div = bench_figures()
    params = bench.fitted_parameters(SimpleNamespace(vdd=1.8), dco, tdc, div)
    assert (params["fit_first_tap"], params["fit_last_tap"]) == (3.0, 13.0)

    # the shortest measured ring 7 ps off the law, as at ss, is left out of the fit and its bound
    dco["table"] = [[tap, code, period + (7.0 if tap == 2 else 0.0)] for tap, code, period in dco["table"]]
    params = bench.fitted_parameters(SimpleNamespace(vdd=1.8), dco, tdc, div)
    assert params["fit_residual"] < 1e-15 and params["t_cell"] == pytest.approx(KNOWN["t_cell"])
    with pytest.raises(fit.FitError, match="misses"):
        fit.fit([(tap, code, period * 1e-12) for tap, code, period in dco["table"]], tdc_lsb(), DELAYS)


def test_bench_fit_fails_on_a_table_without_a_tap_in_use():
    from rangecount import bench

    dco, tdc, div = bench_figures()
    # every period eight times too long: no band meets 300 to 600 MHz
    dco["table"] = [[tap, code, 8 * period] for tap, code, period in dco["table"]]
    with pytest.raises(fit.FitError, match="range"):
        bench.fitted_parameters(SimpleNamespace(vdd=1.8), dco, tdc, div)


def tdc_lsb():
    return {"t_lsb": 41e-12}


@pytest.mark.parametrize("taps", [(3, 3), (0, 20), (13, 3)])
def test_fit_fails_on_taps_in_use_outside_the_table(taps):
    with pytest.raises(fit.FitError):
        fit.fit(known_table(), tdc_lsb(), DELAYS, taps)


def test_tdc_decode_and_phase_pairing():
    # window of 3 stages, of 10 stages and of 2 ring cycles plus 5 stages
    assert records.tdc_stages([0] * 7, [1, 1, 1, 0, 0, 0, 0]) == 3
    assert records.tdc_stages([0] * 7, [0, 0, 0, 1, 1, 1, 1]) == 10
    assert records.tdc_stages([0, 1, 0, 0, 0, 0, 0], [1, 1, 1, 1, 1, 0, 0]) == 33
    assert records.tdc_stages([0] * 7, [0] * 7) == 0
    errors = records.phase_errors([0.0, 20e-9, 40e-9], [20.5e-9, 39.8e-9], 20e-9)
    assert errors[0][1] == pytest.approx(0.5e-9) and errors[1][1] == pytest.approx(-0.2e-9)


def open_run(tmp_path, name, osdi, params, rising, lines, probes, stop, div_rising=None):
    stimulus = deck.Stimulus(n=8, rising=rising, period=20e-9, release=0.0, stop=stop)
    text = deck.open_loop_deck(params, stimulus, tmp_path / name, lines, probes, osdi=osdi,
                               div_rising=div_rising)
    values, folder = run(SimpleNamespace(workdir=tmp_path), name, text, required=["t_end"])
    assert values["t_end"] == pytest.approx(stop)
    return folder


def steady_lines(tap, code, enable=1, restart=1, trim=0, n=8):
    p, s = deck.ratio_lines(n)
    lines = {"dco_en": enable, "restart": restart, "trim": trim, "s": s}
    lines.update({f"p{j}": (p >> j) & 1 for j in range(3)})
    lines.update({line: int(tap > i) for i, line in enumerate(deck.THERMO)})
    lines.update({f"ft{j}": int((code >> 5) > j) for j in range(deck.FINE_THERMO)})
    lines.update({f"fb{j}": (code >> j) & 1 for j in range(deck.FINE_BINARY)})
    return lines


def test_dco_period_follows_law(tmp_path, osdi):
    params = fit.plan_parameters()
    params.update({"tap2": 0.1e-12, "fine2": 2e-15})
    # units weighed apart, so a unit on the wrong line moves the period by more than 1%
    params.update(dict(zip(fit.UNITS, (20e-12, 22e-12, 24e-12, 26e-12, 28e-12, 30e-12, 40e-12))))
    params.update({"tapfine": 2e-3, "tapfine2": 1e-3})
    # the bits' gain at five units on (code 177) far from its neighbours', so a gain taken at
    # the wrong count of units, or none, moves the period by more than 0.1%
    params.update(dict(zip(fit.GAINS, (1.1, 1.2, 1.3, 0.5, 1.6, 2.4, 2.8))))
    tap, code = 9, 177
    rising = deck.reference_edges(20e-9, 2e-9, 400e-9)
    events = [(0.0, steady_lines(tap, code))]
    folder = open_run(tmp_path, "dco", osdi, params, rising, events, {"clock": ["dck"]}, 400e-9)
    edges = records.rising(records.read_table(folder / "clock.txt", ["dck"]), "dck")
    late = [edge for edge in edges if edge > 60e-9]
    assert len(late) > 50
    period = (late[-1] - late[0]) / (len(late) - 1)
    expected = float(fit.period_law(params, tap, code))
    assert period == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("lag", [0.47e-9, -0.22e-9, 2.11e-9])
def test_tdc_reads_time_difference(tmp_path, osdi, lag):
    params = fit.plan_parameters()
    rising = deck.reference_edges(20e-9, 5e-9, 120e-9)
    div_rising = [edge + lag for edge in rising[:5]]
    probes = {"tdc": ["lead"] + deck.COUNT + deck.PHASE}
    folder = open_run(tmp_path, f"tdc{lag:+.2e}", osdi, params, rising, [(0.0, steady_lines(0, 0, enable=0, restart=0))],
                      probes, 120e-9, div_rising=div_rising)
    rows = records.read_table(folder / "tdc.txt", probes["tdc"])

    # the table holds changes only, so a single row after reset means every window read the same
    assert len(rows) == 2 and rows[-1][0] < rising[1]
    last = rows[-1][1]
    stages = records.tdc_stages([last[c] for c in deck.COUNT], [last[p] for p in deck.PHASE])
    assert last["lead"] == (1 if lag > 0 else 0)
    assert abs(stages + 0.5 - abs(lag) / params["t_lsb"]) <= 1.0


BENCH_TDC = {"sign": 1.0, "load": 1.5e-9, "clear_start": 1.6e-9, "clear_end": 2.0e-9}


def tdc_readings(tmp_path, osdi, name, params, rising, div_rising):
    """Every change of the TDC's outputs, as (time, lead, stage delays)."""
    probes = {"tdc": ["lead"] + deck.COUNT + deck.PHASE}
    folder = open_run(tmp_path, name, osdi, params, rising, [(0.0, steady_lines(0, 0, enable=0, restart=0))],
                      probes, rising[-1], div_rising=div_rising)
    rows = records.read_table(folder / "tdc.txt", probes["tdc"])
    return [(time, values["lead"], records.tdc_stages([values[c] for c in deck.COUNT],
                                                      [values[p] for p in deck.PHASE]))
            for time, values in rows[1:]]


def test_tdc_holds_the_reading_from_the_bench_load_time(tmp_path, osdi):
    params = {**fit.plan_parameters(), **fit.tdc_fit(BENCH_TDC)}
    rising = deck.reference_edges(20e-9, 5e-9, 60e-9)
    lag = 0.47e-9
    changes = tdc_readings(tmp_path, osdi, "load", params, rising, [rising[0] + lag])
    assert len(changes) == 1
    time, lead, stages = changes[0]
    assert time - (rising[0] + lag) == pytest.approx(1.5e-9, abs=30e-12)
    assert lead == 1 and abs(stages + 0.5 - lag / params["t_lsb"]) <= 1.0


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_tdc_lead_follows_the_bench_transfer_sign(tmp_path, osdi, sign):
    params = {**fit.plan_parameters(), **fit.tdc_fit({**BENCH_TDC, "sign": sign})}
    rising = deck.reference_edges(20e-9, 5e-9, 80e-9)
    changes = tdc_readings(tmp_path, osdi, f"sign{sign:+.0f}", params, rising, [rising[0] + 1e-9, rising[1] - 1e-9])
    assert [lead for _, lead, _ in changes] == ([1, 0] if sign > 0 else [0, 1])


@pytest.mark.parametrize("clear_end, lost", [(2.0e-9, False), (4.0e-9, True)])
def test_tdc_window_opening_in_the_clear_loses_its_first_counts(tmp_path, osdi, clear_end, lost):
    # a 17 ns window, then one of 0.47 ns that opens 3 ns after it closes
    params = {**fit.plan_parameters(), **fit.tdc_fit({**BENCH_TDC, "clear_end": clear_end})}
    rising = deck.reference_edges(20e-9, 5e-9, 60e-9)
    lag = 0.47e-9
    changes = tdc_readings(tmp_path, osdi, f"clear{clear_end * 1e9:.0f}", params, rising,
                           [rising[0] + 17e-9, rising[1] + lag])
    first, second = changes[0][2], changes[-1][2]
    assert abs(first + 0.5 - 17e-9 / params["t_lsb"]) <= 1.0
    assert (abs(second + 0.5 - lag / params["t_lsb"]) > 1.0) == lost


@pytest.mark.parametrize("tdc", [
    {**BENCH_TDC, "sign": 0.5},
    {**BENCH_TDC, "load": 1.7e-9},
    {**BENCH_TDC, "clear_end": 1.5e-9},
    {**BENCH_TDC, "clear_end": 25e-9},
    {**BENCH_TDC, "load": float("nan")},
    {key: value for key, value in BENCH_TDC.items() if key != "clear_start"},
])
def test_tdc_fit_rejects_garbled_timing(tdc):
    with pytest.raises(fit.FitError):
        fit.tdc_fit(tdc)


def test_fit_takes_the_tdc_timing_and_sign():
    params = fit.fit(known_table(), {"t_lsb": 33e-12, **BENCH_TDC, "sign": -1.0}, DELAYS)
    assert params["tdc_sign"] == -1.0 and params["tdc_load"] == 1.5e-9
    assert (params["tdc_clear_start"], params["tdc_clear_end"]) == (1.6e-9, 2.0e-9)


def test_tdc_trim_window_is_one_period(tmp_path, osdi):
    params = fit.plan_parameters()
    rising = deck.reference_edges(20e-9, 5e-9, 160e-9)
    events = [(0.0, steady_lines(0, 0, enable=0, restart=0)), (rising[2] + 10e-9, {"trim": 1})]
    probes = {"tdc": ["lead"] + deck.COUNT + deck.PHASE}
    folder = open_run(tmp_path, "trim", osdi, params, rising, events, probes, 160e-9)
    rows = records.read_table(folder / "tdc.txt", probes["tdc"])
    readings = [records.tdc_stages([v[c] for c in deck.COUNT], [v[p] for p in deck.PHASE])
                for time, v in rows if time > rising[4]]
    assert readings == [int(20e-9 / params["t_lsb"])]


def test_divider_restart_and_ratio(tmp_path, osdi):
    params = fit.plan_parameters()
    rising = deck.reference_edges(20e-9, 5e-9, 300e-9)
    release = 101e-9
    events = [(0.0, steady_lines(10, 0, n=11)), (release, {"restart": 0})]
    folder = open_run(tmp_path, "divider", osdi, params, rising, events, {"clock": ["dck", "div"]}, 300e-9)
    rows = records.read_table(folder / "clock.txt", ["dck", "div"])
    clock = [edge for edge in records.rising(rows, "dck") if edge > release]
    divided = records.rising(rows, "div")
    assert divided[0] == pytest.approx(clock[10] + params["div_delay"], abs=1e-12)
    assert np.allclose(np.diff(divided), 11 * np.diff(clock[:12]).mean(), rtol=1e-3)


def flag_rows(changes):
    rows, state = [], {"lock": 0, "cal_err": 0, "restart": 0, "trim": 0, "dco_en": 0}
    for time, values in [(0.0, {})] + changes:
        state = {**state, **values}
        rows.append((time, dict(state)))
    return rows


@pytest.mark.parametrize("changes, divided, reason", [
    ([(2.1e-6, {"lock": 1}), (2.3e-6, {"lock": 0}), (2.9e-6, {"lock": 1})], [1e-7], ""),
    ([(2.1e-6, {"lock": 1}), (4.0e-6, {"lock": 0})], [1e-7], "fell"),
    ([], [1e-7], "never"),
    ([(4.9e-6, {"lock": 1})], [1e-7], "too late"),
    ([(1.0e-6, {"cal_err": 1}), (2.0e-6, {"lock": 1})], [1e-7], "cal_err"),
    ([(2.0e-6, {"lock": 1})], [], "no divided"),
])
def test_lock_judgement(changes, divided, reason):
    from model.run import judge_lock

    found, lock_time = judge_lock(flag_rows(changes), divided, 0.1e-6, 5.1e-6)
    if reason:
        assert reason in found and lock_time == math.inf
    else:
        assert found == "" and lock_time == pytest.approx(2.8e-6)


def test_reference_step_and_cosim_packing():
    edges = deck.reference_edges(20e-9, 5e-9, 1e-6, step_time=400e-9, step_pct=1.0)
    spacing = np.diff(edges)
    assert spacing[0] == pytest.approx(20e-9) and spacing[-1] == pytest.approx(20e-9 / 1.01)
    assert np.all(spacing[np.array(edges[:-1]) >= 400e-9] < 19.9e-9)

    line = next(text for text in deck.logic_part(fit.plan_parameters()).splitlines() if text.startswith("alogic"))
    din, dout = [group.split() for group in line[line.index("[") + 1:line.rindex("]")].split("] [")]
    assert len(din) == 35 and din[0] == "wr" and din[-1] == "ref" and din[-4:] == ["lead", "div", "rst_n", "ref"]
    assert len(dout) == 28 + deck.TAPS and dout[0] == f"th{deck.TAPS - 2}" and dout[-1] == "dco_en"
    assert dout[::-1][19] == "lock" and dout[::-1][7] == "ft0" and dout[::-1][14] == "fb0"


def test_model_run_fails_on_an_ignored_parameter(tmp_path):
    from model.run import checked_run
    from rangecount.spice import SimulationError
    text = (Path(__file__).parent / "cases" / "model_unknown_parameter.cir").read_text()
    with pytest.raises(SimulationError, match="not recognised"):
        checked_run(tmp_path, "unknown", text, 5e-12)
    checked_run(tmp_path, "known", text.replace(" nosuch=1", ""), 5e-12)


def test_model_logic_delay_is_the_transistor_decks_own():
    from rangecount.cosim import LOGIC_DELAY
    assert fit.FIXED["logic_delay"] == LOGIC_DELAY
