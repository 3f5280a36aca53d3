"""The logic in a deck: d_cosim instance, bridges and the stimulus of its own input pins.

The co-simulation top packs its pins into one input and one output vector (see doc/logic.rst);
ngspice lists each vector MSB first.
"""

from rangecount.spice import ROOT

LIBRARY = ROOT / "build" / "cosim" / "rangecount_cosim.so"

REG_CTRL, REG_TAP, REG_FINE, REG_GAIN, REG_RHO, REG_HEAD = range(6)
REG_TRIM_LOW, REG_TRIM_HIGH = 0x8, 0x9
CTRL_RESTORE = 0x01
# with CTRL_RESTORE, tracking starts in the slow gear; alone it would recalibrate
CTRL_SLOW = 0x02

# clock-to-output of the registered logic, a kit flip-flop and one gate at the typical corner
LOGIC_DELAY = 300e-12


def input_pins():
    """Input vector of rangecount_cosim, bit 0 first, as net names of the deck."""
    pins = ["l_ref", "rst_a", "l_div", "l_lead"]
    pins += [f"l_cnt{i}" for i in range(7)] + [f"l_ph{i}" for i in range(7)]
    pins += [f"ratio{i}" for i in range(4)] + [f"addr{i}" for i in range(4)]
    pins += [f"wdata{i}" for i in range(8)] + ["wr"]
    return pins


def output_pins(taps):
    """Output vector of rangecount_cosim, bit 0 first."""
    pins = ["l_en", "l_restart", "l_trim", "l_p0", "l_p1", "l_p2", "l_s"]
    pins += [f"l_ft{i}" for i in range(7)] + [f"l_fb{i}" for i in range(5)]
    pins += ["lock", "cal_err"] + [f"rdata{i}" for i in range(8)]
    pins += [f"l_th{i}" for i in range(taps - 1)]
    return pins


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def bit_source(name, net, changes, vdd, edge=100e-12):
    """A logic pin driven by a PWL voltage: changes is a list of (time, level 0/1)."""
    points, level = [(0.0, 0.0)], 0
    for time, value in changes:
        if value != level:
            points += [(time, level * vdd), (time + edge, value * vdd)]
            level = value
    return f"v{name} {net} 0 {pwl(points)}"


def register_writes(writes, period, vdd):
    """Register-port stimulus: writes is a list of (cycle, address, data).

    Address and data change half a cycle before the rising edge of their cycle and
    reg_wr is high for that one cycle, so setup and hold are half a period each.
    """
    lines = []
    for bit, width, pick in (("addr", 4, lambda w: w[1]), ("wdata", 8, lambda w: w[2])):
        for index in range(width):
            changes = []
            for write in writes:
                start = (write[0] - 0.5) * period
                changes += [(start, (pick(write) >> index) & 1)]
            lines.append(bit_source(f"{bit}{index}", f"{bit}{index}", changes, vdd))
    # back-to-back writes keep the strobe high
    strobe = []
    for cycle, _, _ in sorted(writes):
        start, end = (cycle - 0.5) * period, (cycle + 0.5) * period
        if strobe and abs(strobe[-1][0] - start) < 1e-15:
            strobe[-1] = (end, 0)
        else:
            strobe += [(start, 1), (end, 0)]
    lines.append(bit_source("wr", "wr", strobe, vdd))
    return lines


def logic_block(taps, vdd, library=LIBRARY):
    """d_cosim instance with its bridges; l_* nets meet the analog top's boundary cells."""
    if not library.exists():
        raise FileNotFoundError(f"{library} is missing; run 'make cosim'")
    inputs = input_pins()
    outputs = output_pins(taps)
    digital_in = [f"d_{net}" for net in inputs]
    digital_out = [f"d_{net}" for net in outputs]
    analog_out = outputs
    half = vdd / 2
    return [
        f"aadc [{' '.join(inputs)}] [{' '.join(digital_in)}] to_logic",
        f".model to_logic adc_bridge(in_low={half:.4g} in_high={half:.4g} rise_delay=1e-12 fall_delay=1e-12)",
        f"alogic [{' '.join(reversed(digital_in))}] [{' '.join(reversed(digital_out))}] logic",
        f'.model logic d_cosim(simulation="{library}" delay={LOGIC_DELAY:.3e})',
        f"adac [{' '.join(digital_out)}] [{' '.join(analog_out)}] from_logic",
        f".model from_logic dac_bridge(out_low=0 out_high={vdd:.4g} out_undef={half:.4g} "
        "t_rise=80e-12 t_fall=80e-12)",
    ]


def reference(edges_rise, period_high, t_stop, vdd, ramp=1.25e-9):
    """Reference PWL: rising edges at the given times, 1 ns 10-90% (1.25 ns full ramps)."""
    points = [(0.0, 0.0)]
    for rise in edges_rise:
        fall = rise + period_high
        if rise + ramp >= t_stop:
            break
        points += [(rise, 0.0), (rise + ramp, vdd), (fall, vdd), (fall + ramp, 0.0)]
    return pwl(points)
