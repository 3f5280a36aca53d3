import numpy as np
import pytest

from rangecount import ring_noise
from rangecount.spice import SimulationError

PERIOD = 1.0 / 600e6
Q_MAX = 10e-15


def uniform(points=400):
    phase = np.arange(points) * PERIOD / points
    return phase, np.full(points, 1.0 / points)


def test_white_source_gives_the_textbook_level():
    # Hajimiri and Lee: L = Gamma_rms^2 / q_max^2 * S_i / (2 dw^2)
    phase, weights = uniform()
    gamma = np.sin(2 * np.pi * phase / PERIOD) + 0.3 * np.cos(4 * np.pi * phase / PERIOD)
    white = np.full_like(phase, 4e-24)
    level = ring_noise.isf_phase_noise([1e6], [(weights, gamma / Q_MAX, white, 0 * white, 1)])
    expected = (0.5 + 0.045) / Q_MAX ** 2 * 4e-24 / (2 * (2 * np.pi * 1e6) ** 2)
    assert 10 * np.log10(level["total"][0]) == pytest.approx(10 * np.log10(expected), abs=0.5)
    assert level["total"][0] == pytest.approx(expected, rel=1e-6)
    doubled = ring_noise.isf_phase_noise([1e6], [(weights, gamma / Q_MAX, 2 * white, 0 * white, 3)])
    assert doubled["total"][0] == pytest.approx(6 * expected, rel=1e-6)


def test_flicker_source_gives_its_1_over_f3_level():
    # L = c0^2 / q_max^2 * K / f / (8 dw^2) for Gamma = c0 / 2 + cos(x)
    phase, weights = uniform()
    c0 = 0.4
    gamma = c0 / 2 + np.cos(2 * np.pi * phase / PERIOD)
    flicker = np.full_like(phase, 1e-18)
    offsets = np.array([1e4, 1e5])
    level = ring_noise.isf_phase_noise(offsets, [(weights, gamma / Q_MAX, 0 * flicker, flicker, 1)])
    expected = c0 ** 2 / Q_MAX ** 2 * 1e-18 / offsets / (8 * (2 * np.pi * offsets) ** 2)
    assert level["total"] == pytest.approx(expected, rel=1e-6)
    assert 10 * np.log10(level["total"][0] / level["total"][1]) == pytest.approx(30.0)


def test_uneven_grid_weighs_like_an_even_one():
    even, weights = uniform(400)
    uneven = np.sort(np.concatenate([even[::4], even[100:140] + 0.3 * PERIOD / 400]))
    shape = lambda p: np.sin(2 * np.pi * p / PERIOD) ** 2
    level_even = ring_noise.isf_phase_noise([1e6], [(weights, shape(even), np.ones_like(even), 0 * even, 1)])
    uneven_weights = ring_noise.phase_weights(uneven, PERIOD)
    assert uneven_weights.sum() == pytest.approx(1.0)
    level_uneven = ring_noise.isf_phase_noise([1e6], [(uneven_weights, shape(uneven), np.ones_like(uneven),
                                                       0 * uneven, 1)])
    assert level_uneven["total"][0] == pytest.approx(level_even["total"][0], rel=0.01)


@pytest.mark.parametrize("bad", ["nan", "negative", "short"])
def test_garbled_source_fails(bad):
    phase, weights = uniform(10)
    h, white, flicker = np.ones(10), np.ones(10), np.ones(10)
    if bad == "nan":
        white[3] = np.nan
    elif bad == "negative":
        flicker[2] = -1.0
    else:
        h = h[:9]
    with pytest.raises(ValueError):
        ring_noise.isf_phase_noise([1e6], [(weights, h, white, flicker, 1)])


def test_no_source_fails():
    with pytest.raises(ValueError):
        ring_noise.isf_phase_noise([1e6], [])


def test_flicker_corner_meets_the_white_part():
    corner = ring_noise.flicker_corner_hz(2.0, 2.0e5)
    assert corner == pytest.approx(1e5)
    assert ring_noise.flicker_corner_hz(2.0, 2.0e5, 0.5) == pytest.approx(1e10)


def noise_file(path, rows):
    vectors = ["onoise.m.xa.mnfet", "onoise.m.xa.mnfet.1overf", "onoise_spectrum"]
    text = "frequency " + " ".join(vectors) + "\n" + "".join(" ".join(row) + "\n" for row in rows)
    path.write_text(text)
    return vectors


def good_rows():
    return [[f"{600e6 / 10 ** k:.8e}", "2e-12", "1e-12", "2.1e-12"] for k in range(5, -1, -1)]


def test_noise_output_parses(tmp_path):
    vectors = noise_file(tmp_path / "n.dat", good_rows())
    data = ring_noise.read_noise(tmp_path / "n.dat", vectors, 600e6)
    assert data.shape == (6, 4)
    assert data[-1, 0] == pytest.approx(600e6)


@pytest.mark.parametrize("fault", ["missing", "empty", "unparsed", "nan", "short", "columns"])
def test_garbled_noise_output_fails(tmp_path, fault):
    rows = good_rows()
    vectors = noise_file(tmp_path / "n.dat", rows)
    if fault == "missing":
        (tmp_path / "n.dat").unlink()
    elif fault == "empty":
        (tmp_path / "n.dat").write_text("")
    elif fault == "unparsed":
        rows[2][1] = "2e-12x"
        noise_file(tmp_path / "n.dat", rows)
    elif fault == "nan":
        rows[4][2] = "nan"
        noise_file(tmp_path / "n.dat", rows)
    elif fault == "short":
        noise_file(tmp_path / "n.dat", rows[:4])
    else:
        vectors = vectors[:1] + ["onoise.m.xb.mnfet"] + vectors[2:]
    with pytest.raises(SimulationError):
        ring_noise.read_noise(tmp_path / "n.dat", vectors, 600e6)


def test_edge_shifts_recover_known_steps():
    period = 1.6e-9
    kicks = np.array([10, 14, 18, 22]) * period + 0.3e-9
    steps = np.array([0.5e-12, -0.2e-12, 1.0e-12, 0.05e-12])
    trains = []
    for base in (0.0, 0.41e-9, 0.9e-9):
        edges = base + np.arange(30) * period
        offset = np.zeros_like(edges)
        for time, step in zip(kicks, steps):
            offset[edges > time] += step
        trains.append(edges + offset)
    offsets, residual = ring_noise.edge_shifts(trains, kicks, period)
    assert np.diff(np.concatenate([[0], offsets])) == pytest.approx(steps, abs=1e-16)
    assert residual < 1e-16
    # a later edge is a lag, so a positive charge that delays the ring has a negative h
    h = ring_noise.kick_sensitivities(offsets, [1e-16, 1e-16, -1e-16, 1e-16], period)
    assert h[0] == pytest.approx(-2 * np.pi * 0.5e-12 / period / 1e-16)
    assert h[2] == pytest.approx(2 * np.pi * 1.0e-12 / period / 1e-16)


def test_edge_shifts_need_settled_edges():
    period = 1.6e-9
    trains = [np.arange(30) * period]
    with pytest.raises(ValueError):
        ring_noise.edge_shifts(trains, [10 * period, 10.5 * period], period)


def test_kicks_are_placed_on_their_phases():
    period = 1.6e-9
    kinds = {"a": ("na", 1), "b": ("nb", 2)}
    edges = {"a": {"rising": (0.2e-9, 40e-12), "falling": (1.0e-9, 50e-12)},
             "b": {"rising": (1.5e-9, 40e-12), "falling": (0.7e-9, 30e-12)}}
    origin = 3.3e-9
    kicks = ring_noise.plan_kicks(kinds, edges, period, origin, 20e-9, {"a": 1e-16, "b": 2e-16})
    assert len(kicks) == 10
    centres = np.array([kick[2] for kick in kicks]) + 1.5 * ring_noise.KICK_RAMP
    assert np.all(np.diff(centres) > (ring_noise.KICK_SPACING - 1) * period)
    cycles = (centres - origin - np.array([kick[4] for kick in kicks])) / period
    assert cycles - np.round(cycles) == pytest.approx(0, abs=1e-6)
    assert kicks[0][4] == pytest.approx(0.2e-9)
    assert kicks[4][4] == pytest.approx(0.6e-9)
    # the high level of b lies between its rise at 1.5 ns and its fall at 0.7 ns, across the wrap
    assert kicks[9][4] == pytest.approx(((1.5e-9 + 0.4e-9) % period))
    targets = [("a", "na", 0.2e-9, 1e-16, -1e-12), ("b", "nb", 1.5e-9, 2e-16, 0.5e-12)]
    doubled = ring_noise.plan_doubled(targets, period, origin, 20e-9)
    assert [kick[3] for kick in doubled] == pytest.approx([2e-16, 4e-16])
    # the second kick moves with the -2 ps that the first doubled kick is expected to leave
    cycles = (np.array([kick[2] for kick in doubled]) + 1.5 * ring_noise.KICK_RAMP - origin
              - np.array([0.2e-9, 1.5e-9 - 2e-12])) / period
    assert cycles - np.round(cycles) == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("lead", [0.0, 0.4])
def test_isf_fit_returns_known_amplitudes_and_lead(lead):
    grid = np.linspace(0, PERIOD, 2000, endpoint=False)
    rising = np.exp(-((grid - 0.3 * PERIOD) / (0.03 * PERIOD)) ** 2)
    falling = np.exp(-((grid - 0.7 * PERIOD) / (0.05 * PERIOD)) ** 2)
    shapes, widths = (grid, rising, falling), (0.05 * PERIOD, 0.08 * PERIOD)
    phases = np.array([0.3, 0.28, 0.7, 0.67, 0.5]) * PERIOD
    samples = ring_noise.isf_curve(phases, (3e14, -2e14), lead, shapes, widths, PERIOD)
    amplitudes, found, residual = ring_noise.fit_isf(phases, samples, shapes, widths, PERIOD)
    assert found == pytest.approx(lead, abs=0.011)
    assert amplitudes == pytest.approx([3e14, -2e14], rel=0.02)
    assert residual < 0.01
    # the curve peaks ahead of the rising crossing by lead times the edge's width
    peak = grid[np.argmax(ring_noise.isf_curve(grid, (1.0, 0.0), lead, shapes, widths, PERIOD))]
    assert peak == pytest.approx(0.3 * PERIOD - lead * widths[0], abs=2 * PERIOD / 2000)


def test_isf_fit_refuses_missing_kicks():
    grid = np.linspace(0, PERIOD, 100, endpoint=False)
    shapes = (grid, np.ones(100), np.ones(100))
    with pytest.raises(ValueError):
        ring_noise.fit_isf(grid[:3], [1.0, np.nan, 2.0], shapes, (1e-11, 1e-11), PERIOD)


def test_whole_cycle_power():
    times = np.linspace(0, 10e-9, 1001)
    current = np.where((times * 1e9) % 2 < 1, -2e-3, 0.0)
    assert ring_noise.whole_cycle_power(times, current, 1.8, [1e-9, 3e-9, 5e-9]) == pytest.approx(1.8e-3, rel=0.01)


DEFINITIONS = {
    "inv": {"ports": ["a", "y", "vdd", "vss"],
            "lines": ["Xn y a vss vss nfet w=1", "Xp y a r vdd pfet w=2", "Xh r vss vdd vdd pfet w=3",
                      "cw y vss 1f"]},
    "top": {"ports": ["in", "out", "vdd", "vss"],
            "lines": ["x1 in m vdd vss inv", "x2 m out vdd vss inv"]},
}


def test_flatten_renames_inner_nodes_and_keeps_kit_devices():
    lines = ring_noise.flatten(DEFINITIONS, "top", ["i", "o", "vp", "0"])
    assert "Xn_x1 m i 0 0 nfet w=1" in lines
    assert "Xp_x2 o m r_x2 vp pfet w=2" in lines
    assert "cw_x1 m 0 1f" in lines
    assert len(lines) == 8
    with pytest.raises(SimulationError):
        ring_noise.flatten(DEFINITIONS, "top", ["i", "o", "vp"])


def test_neighbourhood_stops_at_held_nodes_and_at_its_depth():
    lines = ring_noise.flatten(DEFINITIONS, "top", ["i", "o", "vp", "vss"])
    elements = ring_noise.element_nodes(lines, DEFINITIONS)
    found = {name for name, _ in ring_noise.neighbourhood(elements, "m", {"m", "o", "i"}, {"vp", "vss"})}
    # x1 drives m and its header reaches m through r_x1; x2's gates sit on m and its header
    # shares r_x2 with its pull-up
    assert found == {"xn_x1", "xp_x1", "xh_x1", "xn_x2", "xp_x2", "xh_x2"}
    near = {name for name, _ in ring_noise.neighbourhood(elements, "m", {"m", "o", "i"}, {"vp", "vss"}, depth=1)}
    assert near == {"xn_x1", "xp_x1", "xn_x2", "xp_x2"}


def test_ring_kinds_count_every_active_node():
    kinds = ring_noise.ring_kinds(4)
    assert sum(count for _, count in kinds.values()) == len(ring_noise.held_nodes(4))
    assert kinds["last_out"] == ("c5", 1)
    assert kinds["mid"][1] == 4
    assert "mid" not in ring_noise.ring_kinds(0)
    assert sum(count for _, count in ring_noise.ring_kinds(0).values()) == len(ring_noise.held_nodes(0))


@pytest.mark.parametrize("name, group", [("xan_xc3", "ring cells"), ("xh_xc7", "header switches"),
                                         ("xen1_xhead", "head"), ("xsft0_xfine", "fine bank"),
                                         ("xs_xu2_xfine", "fine bank")])
def test_device_groups(name, group):
    assert ring_noise.device_group(name) == group


def test_unknown_device_has_no_group():
    with pytest.raises(SimulationError):
        ring_noise.device_group("xdiv_n")
