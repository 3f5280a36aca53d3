from dataclasses import dataclass, field
from pathlib import Path

from rangecount.netlist import tap_count

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "dco.osdi"
COSIM = ROOT / "build" / "cosim" / "rangecount_cosim.so"

TAPS = tap_count()
RING = 7
COUNT_BITS = 7
FINE_THERMO = 7
FINE_BINARY = 5
DIN_WIDTH = 35
DOUT_WIDTH = 28 + TAPS

# smallest delay that XSPICE keeps; shorter ones are raised to it
TICK = 1e-12

REGISTERS = {"ctrl": 0x0, "tap": 0x1, "fine": 0x2, "gain": 0x3, "rho": 0x4, "head": 0x5}

THERMO = [f"th{i}" for i in range(TAPS - 1)]
FINE = [f"ft{j}" for j in range(FINE_THERMO)] + [f"fb{j}" for j in range(FINE_BINARY)]
COUNT = [f"cnt{j}" for j in range(COUNT_BITS)]
PHASE = [f"ph{j}" for j in range(RING)]
RATIO = [f"ratio{j}" for j in range(4)]
ADDRESS = [f"addr{j}" for j in range(4)]
WDATA = [f"wdata{j}" for j in range(8)]
RDATA = [f"rdata{j}" for j in range(8)]

DIN = ["ref", "rst_n", "div", "lead"] + COUNT + PHASE + RATIO + ADDRESS + WDATA + ["wr"]
DOUT = (["dco_en", "restart", "trim", "p0", "p1", "p2", "s"] + FINE[:FINE_THERMO] + FINE[FINE_THERMO:]
        + ["lock", "cal_err"] + RDATA + THERMO)
PORT_SOURCES = ["rst_n"] + RATIO + ADDRESS + WDATA + ["wr"]

assert len(DIN) == DIN_WIDTH and len(DOUT) == DOUT_WIDTH


@dataclass
class Stimulus:
    """Reference edges, reset release, ratio and register writes of one loop run."""

    n: int
    rising: list
    period: float
    release: float
    stop: float
    writes: list = field(default_factory=list)
    edge: float = 200e-12
    dco_phase: float = 0.0
    read_address: int = REGISTERS["gain"]


def ratio_lines(n):
    if not 6 <= n <= 12:
        raise ValueError(f"divide ratio {n} outside 6 to 12")
    return n // 2, n % 2


def reference_edges(period, offset, stop, step_time=None, step_pct=0.0):
    """Rising edges of the reference, with an optional frequency step at step_time."""
    edges, time = [], offset
    while time < stop:
        edges.append(time)
        scale = 1.0 / (1.0 + step_pct / 100.0) if step_time is not None and time >= step_time else 1.0
        time += period * scale
    return edges


def reference_pwl(rising, vdd, edge, stop, width=None):
    # a corner sits exactly on each mid-rail crossing, so the bridge switches on a breakpoint
    points = [(0.0, 0.0)]
    for index, time in enumerate(rising):
        if width is not None:
            fall = time + width
        elif index + 1 < len(rising):
            fall = 0.5 * (time + rising[index + 1])
        else:
            fall = time + 0.5 * (time - rising[index - 1])
        for centre, low, high in ((time, 0.0, vdd), (fall, vdd, 0.0)):
            if centre - edge / 2 <= points[-1][0]:
                continue
            points += [(centre - edge / 2, low), (centre, vdd / 2), (centre + edge / 2, high)]
    points = [p for p in points if p[0] <= stop] + [(stop + 1e-9, points[-1][1])]
    body = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    return f"vref ref_a 0 pwl({body})\n"


def digital_models():
    tick = TICK
    return f"""\
.model buffer_fast d_buffer(rise_delay={tick} fall_delay={tick})
.model inverter_fast d_inverter(rise_delay={tick} fall_delay={tick})
.model and_fast d_and(rise_delay={tick} fall_delay={tick})
.model or_fast d_or(rise_delay={tick} fall_delay={tick})
.model xor_fast d_xor(rise_delay={tick} fall_delay={tick})
.model xnor_fast d_xnor(rise_delay={tick} fall_delay={tick})
.model gate_5p d_and(rise_delay=5e-12 fall_delay=5e-12)
.model pullup d_pullup(load=0)
"""


def bridges(params):
    vdd = params["vdd"]
    edge = params["edge"]
    return f"""\
.model ref_adc adc_bridge(in_low={0.499 * vdd:.6g} in_high={0.499 * vdd:.6g} rise_delay={TICK} fall_delay={TICK})
.model dco_adc adc_bridge(in_low={0.497 * vdd:.6g} in_high={0.497 * vdd:.6g} rise_delay={TICK} fall_delay={TICK})
.model code_dac dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise={edge} t_fall={edge})
aref [ref_a] [ref] ref_adc
ack [ck_a] [dck] dco_adc
"""


def fine_weights(params):
    """Each fine line's weight and the bits' gain at each count of units on (1 where the law has
    none); a law with one step a code gives the binary weights."""
    units = [f"w_u{k}" for k in range(FINE_THERMO)]
    bits = [f"w_b{j}" for j in range(FINE_BINARY)]
    gains = {f"g_u{k}": params.get(f"g_u{k}", 1.0) for k in range(1, FINE_THERMO + 1)}
    if any(name in params for name in units + bits):
        return {**{name: params[name] for name in units + bits}, **gains}
    step = params["dt_fine"]
    return {**{name: 32 * step for name in units}, **{name: step * (1 << j) for j, name in enumerate(bits)},
            **gains}


def dco_part(params, dco_phase=0.0):
    weights = fine_weights(params)
    law = " ".join(f"{name}={params.get(name, 0.0):.6e}"
                   for name in ("t_cell", "t_0", "tap2", "tap3", "tapfine", "tapfine2"))
    law += " " + " ".join(f"{name}={value:.6e}" for name, value in weights.items())
    law += f" phase0={dco_phase % 1.0:.6f}"
    controls = ["dco_en"] + THERMO + [f"{line}r" for line in FINE]
    analog = [f"{line}_a" for line in controls]
    therm = [f"{line}_a" for line in THERMO]
    total = " + ".join(f"v({line})" for line in therm)
    return f"""\
.model dco_law dco {law} vdd={params['vdd']}
adac [{' '.join(controls)}] [{' '.join(analog)}] code_dac
btap tap_count 0 v = ({total}) / {params['vdd']}
ndco {analog[0]} tap_count {' '.join(analog[1 + len(THERMO):])} ck_a dco_law
"""


def dco_law(params, dco_phase=0.0):
    """Parameters of dco.va's period law, as dco_part writes them."""
    weights = fine_weights(params)
    law = " ".join(f"{name}={params.get(name, 0.0):.6e}"
                   for name in ("t_cell", "t_0", "tap2", "tap3", "tapfine", "tapfine2"))
    law += " " + " ".join(f"{name}={value:.6e}" for name, value in weights.items())
    return law + f" phase0={dco_phase % 1.0:.6f}"


def dco_analog_part(params, enable, thermometer, fine, clock, dco_phase=0.0):
    """dco.va on analog nets: enable, thermometer and fine lines driven by cells, not bridges."""
    if len(thermometer) != len(THERMO) or len(fine) != len(FINE):
        raise ValueError(f"dco.va takes {len(THERMO)} thermometer and {len(FINE)} fine lines")
    total = " + ".join(f"v({line})" for line in thermometer)
    return f"""\
.model dco_law dco {dco_law(params, dco_phase)} vdd={params['vdd']}
btap tap_count 0 v = ({total}) / {params['vdd']}
ndco {enable} tap_count {' '.join(fine)} {clock} dco_law
"""


def retime_part(params):
    lines = [f".model retime_ff d_dff(clk_delay={params['retime_delay'] - TICK:.4e} set_delay={TICK} "
             f"reset_delay={TICK} rise_delay={TICK} fall_delay={TICK} ic=0)",
             "arefn ref ref_n inverter_fast"]
    lines += [f"art_{line} {line} ref_n NULL NULL {line}r {line}r_n retime_ff" for line in FINE]
    return "\n".join(lines) + "\n"


def divider_part(params):
    # a synchronous counter from 1 to N; div rises on the clock edge that wraps it
    return f"""\
.model div_ff d_dff(clk_delay={params['div_delay'] - TICK:.4e} set_delay={TICK} reset_delay={TICK} rise_delay={TICK} fall_delay={TICK} ic=0)
.model count_ff d_dff(clk_delay=20e-12 set_delay={TICK} reset_delay={TICK} rise_delay={TICK} fall_delay={TICK} ic=0)
ac0 c0_d dck restart NULL c0 c0_n count_ff
ac1 c1_d dck NULL restart c1 c1_n count_ff
ac2 c2_d dck NULL restart c2 c2_n count_ff
ac3 c3_d dck NULL restart c3 c3_n count_ff
aeq0 [c0 s] e0 xnor_fast
aeq1 [c1 p0] e1 xnor_fast
aeq2 [c2 p1] e2 xnor_fast
aeq3 [c3 p2] e3 xnor_fast
aeq [e0 e1 e2 e3] wrap gate_5p
awrap_n wrap wrap_n inverter_fast
an0 [c0_n wrap] c0_d or_fast
ax1 [c1 c0] x1 xor_fast
an1 [x1 wrap_n] c1_d and_fast
aa01 [c0 c1] a01 and_fast
ax2 [c2 a01] x2 xor_fast
an2 [x2 wrap_n] c2_d and_fast
aa012 [c0 c1 c2] a012 and_fast
ax3 [c3 a012] x3 xor_fast
an3 [x3 wrap_n] c3_d and_fast
adiv wrap dck NULL restart div div_n div_ff
"""


# parameter sets fitted before the TDC bench measured its load and clear keep the first
# model's timing (hold register 10 ps after the window, counter cleared while it is closed)
TDC_TIMING = {"tdc_load": 10e-12, "tdc_clear_start": 15e-12, "tdc_clear_end": None, "tdc_sign": 1.0}


def tdc_timing(params):
    """Load and clear times after a window closes (s) and the sign of the transfer."""
    timing = {name: params.get(name, default) for name, default in TDC_TIMING.items()}
    if timing["tdc_sign"] not in (1.0, -1.0):
        raise ValueError(f"TDC sign must be 1 or -1, got {timing['tdc_sign']!r}")
    end = timing["tdc_clear_end"]
    if not 0 < timing["tdc_load"] < timing["tdc_clear_start"] or end is not None and not end > timing["tdc_clear_start"]:
        raise ValueError(f"TDC load and clear out of order: {timing}")
    return timing


def tdc_clear(timing):
    """The counter clear: from the measured start after a window closes until the next window
    opens, or until the measured end if that is later."""
    start, end = timing["tdc_clear_start"], timing["tdc_clear_end"]
    models = f"\n.model clear_clock d_inverter(rise_delay={start:.4e} fall_delay=5e-12)"
    if end is None:
        return models, ["aclear window clear clear_clock"]
    # a one-shot, so a window that opens before the clear has ended loses its first counts, as
    # the transistor counter does
    models += (f"\n.model clear_width d_buffer(rise_delay={end - start:.4e} fall_delay={TICK})"
               f"\n.model clear_ff d_dff(clk_delay={TICK} set_delay={TICK} reset_delay={TICK} "
               f"rise_delay={TICK} fall_delay={TICK} ic=0)")
    return models, ["aclosed window closed clear_clock",
                    "apulse one closed NULL pulse_done pulse pulse_n clear_ff",
                    "apulse_done pulse pulse_done clear_width",
                    "aclear [closed pulse] clear or_fast"]


def tdc_part(params):
    t_lsb = params["t_lsb"]
    timing = tdc_timing(params)
    clear_models, clear_lines = tdc_clear(timing)
    lines = [f"""\
.model ring_nand d_nand(rise_delay={t_lsb:.4e} fall_delay={t_lsb:.4e})
.model ring_inv d_inverter(rise_delay={t_lsb:.4e} fall_delay={t_lsb:.4e})
.model pfd_ff d_dff(clk_delay={TICK} set_delay={TICK} reset_delay={TICK} rise_delay={TICK} fall_delay={TICK} ic=0)
.model pfd_and d_and(rise_delay={params['tdc_reset']:.4e} fall_delay={TICK})
.model trim_tff d_tff(clk_delay={TICK} set_delay={TICK} reset_delay={TICK} rise_delay={TICK} fall_delay={TICK} ic=0)
.model sample_latch d_dlatch(data_delay={TICK} enable_delay={TICK} set_delay={TICK} reset_delay={TICK} rise_delay={TICK} fall_delay={TICK} ic=0)
.model count_tff d_tff(clk_delay={TICK} set_delay={TICK} reset_delay={TICK} rise_delay={TICK} fall_delay={TICK} ic=0)
.model hold_ff d_dff(clk_delay={TICK} set_delay={TICK} reset_delay={TICK} rise_delay={TICK} fall_delay={TICK} ic=0)
.model hold_clock d_inverter(rise_delay={timing['tdc_load']:.4e} fall_delay={TICK}){clear_models}
apull one pullup
aup one ref NULL pfd_reset up up_n pfd_ff
adn one div NULL pfd_reset dn dn_n pfd_ff
aboth [up dn] both pfd_and
apfd_reset [both trim restart] pfd_reset or_fast
apfd_window [up dn] pfd_window xor_fast
atrim_n trim trim_n inverter_fast
atrim one ref NULL trim_n trim_window trim_window_n trim_tff
awindow [pfd_window trim_window] window or_fast
alead_early up dn NULL NULL lead_early lead_early_n pfd_ff"""]

    # gated ring; the nand closes it so stage j rests at 1 for even j
    lines.append(f"as0 [window s{RING - 1}] s0 ring_nand")
    lines += [f"as{j} s{j - 1} s{j} ring_inv" for j in range(1, RING)]

    # latches close exactly at the window's end, the hold register loads and the counter clears
    # at the bench's times after it
    lines += ["ahold_clk window hold_clk hold_clock"] + clear_lines
    for j in range(RING):
        latched = f"l{j}_n" if j % 2 == 0 else f"l{j}"
        lines.append(f"alat{j} s{j} window NULL NULL l{j} l{j}_n sample_latch")
        lines.append(f"aph{j} {latched} hold_clk NULL NULL ph{j} ph{j}_n hold_ff")

    # ring cycles counted on stage 6 returning high, only while the window is open
    lines.append(f"acount_clk [window s{RING - 1}] count_clk and_fast")
    clock = "count_clk"
    for j in range(COUNT_BITS):
        lines.append(f"aq{j} one {clock} NULL clear q{j} q{j}_n count_tff")
        lines.append(f"acnt{j} q{j} hold_clk NULL NULL cnt{j} cnt{j}_n hold_ff")
        clock = f"q{j}_n"
    # a TDC whose codes fall with the input delay reads the lead flag inverted
    early = "lead_early" if timing["tdc_sign"] > 0 else "lead_early_n"
    lines.append(f"alead {early} hold_clk NULL NULL lead lead_n hold_ff")
    return "\n".join(lines) + "\n"


def logic_part(params, cosim=COSIM):
    din = " ".join(reversed(DIN))
    dout = " ".join(reversed(DOUT))
    return f"""\
.model logic d_cosim(simulation="{cosim}" delay={params['logic_delay']:.4e})
alogic [{din}] [{dout}] logic
"""


def vector_file(path, names, events):
    """Write a d_source file; events are (time, {name: bit}) and unnamed lines keep their value."""
    state = {name: 0 for name in names}
    rows = []
    for time, values in sorted(events, key=lambda event: event[0]):
        unknown = set(values) - set(names)
        if unknown:
            raise ValueError(f"no source line {sorted(unknown)}")
        state.update(values)
        rows.append(f"{time:.6e} " + " ".join(f"{state[name]}s" for name in names))
    Path(path).write_text("\n".join(rows) + "\n")


def source_part(names, file_name):
    model = file_name.replace(".", "_")
    return f"""\
a{model} [{' '.join(names)}] {model}
.model {model} d_source(input_file="{file_name}")
"""


def port_events(stimulus):
    p, s = ratio_lines(stimulus.n)
    n_bits = {name: (stimulus.n >> j) & 1 for j, name in enumerate(RATIO)}
    # between writes the port addresses one register, whose value the run records
    read = {name: (stimulus.read_address >> j) & 1 for j, name in enumerate(ADDRESS)}
    events = [(0.0, {"rst_n": 0, **n_bits, **read}), (stimulus.release, {"rst_n": 1})]
    for edge_time, address, data in stimulus.writes:
        setup = {name: (address >> j) & 1 for j, name in enumerate(ADDRESS)}
        setup.update({name: (data >> j) & 1 for j, name in enumerate(WDATA)})
        setup["wr"] = 1
        events.append((edge_time - 0.4 * stimulus.period, setup))
        events.append((edge_time + 0.1 * stimulus.period, {"wr": 0}))
    return events


def control(stimulus, osdi, probes, max_step):
    records = "\n".join(f"eprint {' '.join(nodes)} > {name}.txt" for name, nodes in probes.items())
    return f"""\
.options method=trap
.control
set num_threads=1
pre_osdi {osdi}
tran {max_step:.4e} {stimulus.stop:.6e} 0 {max_step:.4e} uic
let t_end = time[length(time) - 1]
print t_end
{records}
.endc
.end
"""


LOOP_PROBES = {
    "edges": ["ref", "div"],
    "flags": ["lock", "cal_err", "restart", "trim", "dco_en"],
    "codes": THERMO + FINE + RDATA,
}


def loop_deck(params, stimulus, folder, osdi=OSDI, cosim=COSIM, max_step=None):
    """Whole behavioural loop: reference, logic, retime, DCO, divider and TDC."""
    for path, target in ((osdi, "model"), (cosim, "cosim")):
        if not Path(path).exists():
            raise FileNotFoundError(f"{path} is missing (make {target})")

    # d_cosim looks up a relative library name in the ngspice library folder
    osdi, cosim = Path(osdi).resolve(), Path(cosim).resolve()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vector_file(folder / "port.txt", PORT_SOURCES, port_events(stimulus))
    pwl = reference_pwl(stimulus.rising, params["vdd"], stimulus.edge, stimulus.stop)
    max_step = max_step or params["max_step"]
    return ("* rangecount behavioural loop\n" + pwl + digital_models() + bridges(params)
            + source_part(PORT_SOURCES, "port.txt") + logic_part(params, cosim) + retime_part(params)
            + dco_part(params, stimulus.dco_phase) + divider_part(params) + tdc_part(params)
            + control(stimulus, osdi, LOOP_PROBES, max_step))


def open_loop_deck(params, stimulus, folder, lines, probes, osdi=OSDI, max_step=None, div_rising=None):
    """The analog and XSPICE parts with the logic outputs driven from a vector file.

    lines holds (time, {line: bit}) events for the logic outputs. With div_rising the
    divider is left out and a second PWL source gives the divided clock.
    """
    if not Path(osdi).exists():
        raise FileNotFoundError(f"{osdi} is missing (make model)")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    driven = [name for name in DOUT if name not in ("lock", "cal_err") + tuple(RDATA)]
    vector_file(folder / "logic.txt", driven, lines)
    deck = "* rangecount behavioural parts\n"
    deck += reference_pwl(stimulus.rising, params["vdd"], stimulus.edge, stimulus.stop)
    deck += digital_models() + bridges(params) + source_part(driven, "logic.txt")
    deck += retime_part(params) + dco_part(params, stimulus.dco_phase) + tdc_part(params)
    if div_rising is None:
        deck += divider_part(params)
    else:
        deck += reference_pwl(div_rising, params["vdd"], stimulus.edge, stimulus.stop,
                              width=2e-9).replace("vref ref_a", "vdivsrc div_a")
        deck += "adivsrc [div_a] [div] ref_adc\n"
    return deck + control(stimulus, osdi, probes, max_step or params["max_step"])
