"""Whole-channel transient with the sequencer in the loop"""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, spice
from .measure import MeasurementError

BIT = 100e-12
EDGE = 30e-12
CLOCK = 3.2e-9
DATA_PP = 10e-3
OFFSET = 20e-3
WINDOW = 120e-9
RUN_BITS = 128
RAMP = 20e-9

# The 20 mV bursts of the burst bench, judged over 80 ns of PRBS7, start from the worst PRBS7
# state of the recorded sweep at ss_hot, the worst corner of burst_settling (make sweep,
# doc/sweeps.rst): 0x0f, positive burst, 34.15 ns
BURST_WINDOW = 80e-9
WORST_STATE = 0x0F

# Print step, and so the largest time step. A 20 ps run stopped with 'timestep too small' at a
# PWL corner, while 40 ps ran; the PWL corners still force points at every edge.
TSTEP = 40e-12

# Relative tolerance of the channel transients. Against 1e-4 it moved vint by 0.1 mV at most (0.01 mV
# at the input) in a 20 mV burst at tt, and the run took half the time.
RELTOL = 1e-3

# Solver of the channel transients. KLU took 23 % less CPU than the default sparse solver over the
# data window of a 20 mV burst (burst_single at tt, extracted, three repeats) and wrote the same
# figures, with vint within 0.1 uV. It breaks .noise, so it stays off the noise decks.
SOLVER = "klu"
ROOT = Path(__file__).resolve().parent.parent


@dataclass
class Burst:
    """One burst: its BURST_START edge, its offset and the bits it sends."""
    start: float
    offset: float
    lead: float = 2e-9
    window: float = WINDOW
    with_runs: bool = True
    state: int = 0x7F
    bits: np.ndarray = field(default=None)
    runs: list = field(default_factory=list)

    def __post_init__(self):
        if self.bits is None:
            self.bits, self.runs = burst_bits(self.window, self.with_runs, self.state)

    @property
    def data_start(self):
        return self.start - self.lead

    @property
    def end(self):
        return self.data_start + self.bits.size * BIT


def burst_bits(window=WINDOW, with_runs=True, state=0x7F):
    """PRBS7 over the settling window, then a run of ones, PRBS7, a run of zeros, PRBS7."""
    window_bits = int(round(window / BIT)) + 40
    filler = measure.prbs7(24, state=0x35)
    parts = [measure.prbs7(window_bits, state=state)]
    if with_runs:
        parts += [np.ones(RUN_BITS, int), filler, np.zeros(RUN_BITS, int), filler]
    runs, position = [], 0
    for part in parts:
        if part.size == RUN_BITS and (np.all(part == 1) or np.all(part == 0)):
            runs.append(position)
        position += part.size
    return np.concatenate(parts), runs


def differential_wave(bursts, t_end):
    """Differential TIA output: offset and data of each burst, zero between bursts."""
    points = [(0.0, 0.0)]
    for burst in bursts:
        value = burst.offset + (DATA_PP / 2 if burst.bits[0] else -DATA_PP / 2)
        if burst.data_start - EDGE < points[-1][0]:
            # Join a burst that starts where the last one ends, with no idle gap
            if abs(points[-2][0] - burst.data_start) > 1e-15:
                raise MeasurementError("bursts overlap")
            points.pop()
            points.append((burst.data_start + EDGE, value))
        else:
            points.append((burst.data_start - EDGE, 0.0))
            points.append((burst.data_start, value))
        for index in range(1, burst.bits.size):
            if burst.bits[index] != burst.bits[index - 1]:
                edge = burst.data_start + index * BIT
                new = burst.offset + (DATA_PP / 2 if burst.bits[index] else -DATA_PP / 2)
                points.append((edge - EDGE / 2, value))
                points.append((edge + EDGE / 2, new))
                value = new
        points.append((burst.end, value))
        points.append((burst.end + EDGE, 0.0))
    points.append((t_end, 0.0))
    return points


def pwl(name, node, points, sign, common, ramp=True):
    """One side of the TIA source, in open circuit.

    The wave is the differential voltage wanted at the input pins. The 50 ohm source and the
    50 ohm termination halve it, so each side swings by the full wave in open circuit.
    """
    # Ramp the common mode with the supplies, as the TIA's own output would come up
    if points[0] != (0.0, 0.0) or any(t <= RAMP for t, _ in points[1:]):
        raise MeasurementError("the TIA wave must start at zero and stay idle through the supply ramp")
    lines = [f"{name} {node} 0 PWL(", f"+ 0 {0 if ramp else common:.7f}"]
    lines += [f"+ {t:.6e} {common + sign * v:.7f}" for t, v in [(RAMP, 0.0)] + points[1:]]
    lines.append("+ )")
    return "\n".join(lines)


def front_end(wave, vcm_in, ramp=True):
    """Supplies, ramped from zero state or steady, the TIA model with 50 ohm per side, and the load."""
    if ramp:
        supplies = f"""* supplies, ramped because the run starts from zero state
Vvcc vcc 0 PWL(0 0 {RAMP:.3e} {{vdd}})
Vvddl vddl 0 PWL(0 0 {RAMP:.3e} {{vddl}})"""
    else:
        supplies = """* supplies, steady from the operating point
Vvcc vcc 0 {vdd}
Vvddl vddl 0 {vddl}"""
    return f"""{supplies}

* TIA model, 50 ohm per side
{pwl('Vtia_p', 'tia_p', wave, 1, vcm_in, ramp)}
{pwl('Vtia_n', 'tia_n', wave, -1, vcm_in, ramp)}
Rtia_p tia_p inp 50
Rtia_n tia_n inn 50

* load
Rload outp outn 100
Cload_p outp 0 20f
Cload_n outn 0 20f
"""


def logic_pwl(name, node, events, high="{vddl}", edge=50e-12, initial=0):
    """A logic pin from (time, level) events, with real edges."""
    points = [f"0 {high if initial else 0}"]
    state = initial
    for time, level in events:
        if level == state:
            continue
        points.append(f"{time:.6e} {high if state else 0}")
        points.append(f"{time + edge:.6e} {high if level else 0}")
        state = level
    return f"{name} {node} 0 PWL({' '.join(points)})"


def restart_after(burst, edges, offset, window=WINDOW):
    """A burst whose BURST_START falls during the payload of another, and whose data follows it.

    The first burst is cut short at the new burst's data, so the TIA output steps from one
    offset to the other with no idle gap, as a MAC that omits burst_reset would send it.
    """
    earliest = burst.start + window + CLOCK
    start = next(edge - CLOCK / 2 for edge in edges if edge - CLOCK / 2 >= earliest)
    follower = Burst(start=start, offset=offset, window=window, with_runs=False, state=burst.state)
    keep = int(round((follower.data_start - burst.data_start) / BIT))
    if keep > burst.bits.size or any(run + RUN_BITS > keep for run in burst.runs):
        raise MeasurementError("the restart would cut into the first burst's own bits")
    burst.bits = burst.bits[:keep]
    return follower


def clock_edges(count, phase=1.0e-9):
    return phase + CLOCK * np.arange(count)


def pulse_events(t_rise, cycles):
    """A synchronous pin raised half a period before an edge and held for some cycles."""
    return [(t_rise, 1), (t_rise + cycles * CLOCK, 0)]


def deck(header, netlist, vcm_in, bursts, t_end, pd_events, start_events, reset_events,
         fast_count=9, wake_count=20, tstep=None, from_op=False, pd_high=None):
    """The transient deck: TIA source, macro, load, and the sequencer through kit buffers.

    From zero state the supplies ramp and pd starts high. From the operating point the supplies
    are steady, pd starts low (the macro is up) unless pd_high is set (the macro is in its
    settled power-down state), and the sequencer starts from its reset.
    """
    if pd_high is None:
        pd_high = not from_op
    tstep = tstep or TSTEP
    wave = differential_wave(bursts, t_end)
    bits = [(wake_count >> b) & 1 for b in range(4, -1, -1)] + [(fast_count >> b) & 1 for b in range(4, -1, -1)]
    level_nodes = " ".join("seq_hi" if bit else "seq_lo" for bit in bits)
    text = f"""* burst channel transient
.include {header}
.include {netlist}
.include {ROOT}/circuits/semburst.spice

{front_end(wave, vcm_in, ramp=not from_op)}
* MAC pins and bench clock
Vclk clk 0 PULSE(0 {{vddl}} 1n 50p 50p 1.55n {CLOCK:.4e})
Vrst rst_n 0 PWL(0 0 4.9n 0 4.95n {{vddl}})
{logic_pwl('Vpd', 'pd_mac', pd_events, initial=1 if pd_high else 0)}
{logic_pwl('Vstart', 'start_mac', start_events)}
{logic_pwl('Vreset', 'reset_mac', reset_events)}
Vseq_hi seq_hi 0 {{vddl}}
Vseq_lo seq_lo 0 0

* sequencer in Icarus
* One threshold, because a bridge output that passes through X gives Verilog two posedges per clock.
.model seq_in adc_bridge(in_low={{0.5*vddl}} in_high={{0.5*vddl}} rise_delay=20p fall_delay=20p)
.model seq_out dac_bridge(out_low=0 out_high={{vddl}} out_undef={{vddl/2}} t_rise=80p t_fall=80p input_load=1f)
.model seq_rtl d_cosim simulation="ivlng" sim_args=["{ROOT}/build/rtl/burst_seq_cosim.vvp"]
Aseq_in [{level_nodes} reset_mac start_mac pd_mac rst_n clk] [d_w4 d_w3 d_w2 d_w1 d_w0 d_f4 d_f3 d_f2 d_f1 d_f0 d_reset d_start d_pd d_rst d_clk] seq_in
Aseq [d_w4 d_w3 d_w2 d_w1 d_w0 d_f4 d_f3 d_f2 d_f1 d_f0 d_reset d_start d_pd d_rst d_clk] [d_bw d_clear] seq_rtl
Aseq_out [d_bw d_clear] [bw_rtl clear_rtl] seq_out

* kit buffers on vddl to the macro pins
Xbuf_clear clear clear_rtl vddl 0 sg13g2_buf_2
Xbuf_bw bw_switch bw_rtl vddl 0 sg13g2_buf_2
Xbuf_pd pd pd_mac vddl 0 sg13g2_buf_2
Cw_clear clear 0 20f
Cw_bw bw_switch 0 20f
Cw_pd pd 0 20f

Xdut inp inn outp outn clear bw_switch pd vcc vddl 0 semburst

.option method=gear reltol={RELTOL} {SOLVER}
.save v(outp) v(outn) v(xdut.vintp) v(xdut.vintn) v(clear) v(bw_switch) v(start_mac) i(Vvcc)
.control
tran {tstep:.3e} {t_end:.6e}{'' if from_op else ' uic'}
wrdata channel.txt v(outp)-v(outn) v(xdut.vintp)-v(xdut.vintn) v(clear) v(bw_switch) v(start_mac) i(Vvcc)
.endc
.end
"""
    return text


CHANNEL_COLUMNS = ["vout", "vint", "clear", "bw", "start", "ivcc"]


def supply_current(table, t_from, t_to):
    """Mean current drawn from vcc over a window."""
    t, ivcc = measure._checked(table["x"], table["ivcc"])
    if not t[0] <= t_from < t_to <= t[-1]:
        raise MeasurementError("supply window outside the waveform")
    inside = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError("too few points in the supply window")
    return float(-np.trapezoid(ivcc[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def supply_settle(table, t_from, t_final, average=10e-9, tolerance=0.01):
    """Time from t_from until the vcc current stays within tolerance of its mean just before t_final."""
    final = supply_current(table, t_final - average, t_final)
    if final <= 0:
        raise MeasurementError("the macro draws no supply current")
    drawn = -np.asarray(table["ivcc"], dtype=float)
    return measure.settle_time(table["x"], drawn - final, t_from, t_final - t_from, tolerance * final)


def dc_map_deck(header, netlist, offsets):
    """Closed-loop DC map in payload mode: vint and the output for each TIA offset, then A at 100 MHz."""
    low, high = min(offsets), max(offsets)
    step = (high - low) / (len(offsets) - 1)
    return f"""* closed-loop DC map
.include {header}
.include {netlist}
.include {ROOT}/circuits/semburst.spice
Vvcc vcc 0 {{vdd}}
Vvddl vddl 0 {{vddl}}
Voff off 0 DC 0 AC 1
Btia_p tia_p 0 V={{vcm_in}}+v(off)
Btia_n tia_n 0 V={{vcm_in}}-v(off)
Rtia_p tia_p inp 50
Rtia_n tia_n inn 50
Rload outp outn 100
Cload_p outp 0 20f
Cload_n outn 0 20f
Vclear clear 0 0
Vbw bw_switch 0 0
Vpd pd 0 0
Xdut inp inn outp outn clear bw_switch pd vcc vddl 0 semburst
.option method=gear reltol=1e-4
.control
dc Voff {low:.6e} {high:.6e} {step:.6e}
wrdata dcmap.txt v(xdut.vintp)-v(xdut.vintn) v(outp)-v(outn)
ac lin 1 100meg 100meg
let gain = abs((v(outp)-v(outn))/(v(inp)-v(inn)))
echo "chain_gain = $&gain"
.endc
.end
"""


@dataclass
class DcMap:
    offsets: np.ndarray
    vint: np.ndarray
    vout: np.ndarray
    gain: float

    def static_residual(self, offset):
        return float(np.interp(offset, self.offsets, self.vout)) / self.gain

    def residual(self, offset, vint):
        return measure.residual_offset(offset, self.offsets, self.vint, vint, self.static_residual(offset))


def parse_value(log, name):
    for line in log.splitlines():
        if line.strip().startswith(f"{name} = "):
            return float(line.split("=")[1])
    raise MeasurementError(f"{name} not printed")


def payload_figures(t, vout, burst, t_from):
    """Errors and swing over the bits that start after t_from, at the chain delay that fits best."""
    centres = burst.data_start + (np.arange(burst.bits.size) + 0.5) * BIT
    keep = (centres > t_from) & (centres < t[-1] - 0.5e-9)
    if np.count_nonzero(keep) < 100:
        raise MeasurementError("fewer than 100 payload bits in the waveform")
    centres, bits = centres[keep], burst.bits[keep]
    # Place the sampling phase half a bit from the mean zero-crossing phase, as a CDR would,
    # then pick the whole-bit delay that correlates best with the sent bits.
    window = (t > centres[0]) & (t < centres[-1])
    tw, vw = t[window], vout[window]
    sign = vw > 0
    index = np.nonzero(sign[:-1] != sign[1:])[0]
    if index.size < 20:
        raise MeasurementError("fewer than 20 output zero crossings in the payload")
    times = tw[index] - vw[index] * (tw[index + 1] - tw[index]) / (vw[index + 1] - vw[index])
    angle = 2 * np.pi * (times - burst.data_start) / BIT
    phase = np.mod(np.angle(np.mean(np.exp(1j * angle))), 2 * np.pi) * BIT / (2 * np.pi)
    signs = 2.0 * bits - 1.0
    lags = phase + BIT * np.arange(0, 8)
    lags = lags[centres[-1] + lags < t[-1]]
    scores = [np.sum(measure.sample_at(t, vout, centres + lag) * signs) for lag in lags]
    lag = lags[int(np.argmax(scores))]
    errors = measure.slice_errors(t, vout, centres + lag, bits)
    swing = measure.swing_pp(t, vout, centres + lag, bits)
    return errors, swing, lag


def burst_figures(table, dcmap, burst, t_ref, settle_window, limit=1e-3, payload=True):
    """Settling, residual at the fall of bw_switch, identical-digit shift, errors and swing of one burst.

    With payload off, errors and swing are left out (None), for a burst whose output never slices.
    """
    t = table["x"]
    t_clear = measure.crossing(t, table["clear"], 0.5 * table["clear"].max(), "fall", after=t_ref - 2e-9)
    span = (t >= t_clear) & (t <= burst.end)
    t_span = t[span]
    residual = dcmap.residual(burst.offset, table["vint"][span])
    t_first = t_span[0]
    settle = (t_first - t_ref) + measure.settle_time(t_span, residual, t_first, t_ref + settle_window - t_first, limit)
    t_bw = measure.crossing(t, table["bw"], 0.5 * table["bw"].max(), "fall", after=t_clear - 1e-12)
    at_bw = float(np.interp(t_bw, t_span, residual))
    shifts = [measure.run_shift(t_span, residual, burst.data_start + index * BIT, RUN_BITS * BIT)
              for index in burst.runs]
    errors = swing = lag = None
    if payload:
        errors, swing, lag = payload_figures(t, table["vout"], burst, t_ref + 40e-9)
    return {"settle": settle, "at_bw": at_bw, "cid": max(shifts) if shifts else float("nan"),
            "errors": errors, "swing": swing, "lag": lag, "t_clear": t_clear,
            "final": float(residual[-1])}


def open_deck(header, netlist, vcm_in, burst, t_end, tstep=None):
    """Payload mode with bench control pins and no offset: the data path alone."""
    tstep = tstep or TSTEP
    wave = differential_wave([burst], t_end)
    return f"""* data path transient
.include {header}
.include {netlist}
.include {ROOT}/circuits/semburst.spice
{front_end(wave, vcm_in)}
* control pins, payload mode
Vclear clear 0 0
Vbw bw_switch 0 0
Vpd pd 0 0
Xdut inp inn outp outn clear bw_switch pd vcc vddl 0 semburst
.option method=gear reltol={RELTOL} {SOLVER}
.save v(outp) v(outn)
.control
tran {tstep:.3e} {t_end:.6e} uic
wrdata datapath.txt v(outp)-v(outn)
.endc
.end
"""


def zero_crossing_spread(t, vout, t_from, bit=BIT):
    """Peak-to-peak spread of output zero crossings about the bit grid."""
    t, vout = measure._checked(t, vout)
    keep = t >= t_from
    t, vout = t[keep], vout[keep]
    sign = vout > 0
    index = np.nonzero(sign[:-1] != sign[1:])[0]
    if index.size < 20:
        raise MeasurementError("fewer than 20 zero crossings")
    times = t[index] - vout[index] * (t[index + 1] - t[index]) / (vout[index + 1] - vout[index])
    phase = np.mod(times - times[0] + bit / 2, bit) - bit / 2
    return float(phase.max() - phase.min())


def combine(results):
    """The worse burst's figures: latest settling, all errors, smallest swing, largest shift."""
    if not results:
        raise MeasurementError("no bursts to combine")
    # Bursts without identical-digit runs carry no shift
    shifts = [r["cid"] for r in results if np.isfinite(r["cid"])]
    if not shifts:
        raise MeasurementError("no burst had identical-digit runs")
    return {"settle": max(r["settle"] for r in results),
            "errors": sum(r["errors"] for r in results),
            "swing": min(r["swing"] for r in results),
            "cid": max(shifts),
            "at_bw": measure.worst([r["at_bw"] for r in results])}


def run_dc_map(header, netlist, folder, span=0.06, points=49):
    """Run the closed-loop DC map and return it."""
    offsets = np.linspace(-span, span, points)
    log = spice.run(dc_map_deck(header, netlist, offsets), folder, "dcmap")
    table = spice.read_table(Path(folder) / "dcmap.txt", ["vint", "vout"])
    return DcMap(table["x"], table["vint"], table["vout"], parse_value(log, "chain_gain"))
