"""Offset loop model of SemBurstLimiter"""

import math
from dataclasses import asdict, dataclass, field

import numpy as np

from semburst.measure import prbs7

BIT = 100e-12
CLOCK = 3.2e-9
PRBS7_PERIOD = 127 * BIT


class ModelError(ValueError):
    """Parameters or inputs that the model cannot run with."""


@dataclass
class Parameters:
    """Loop parameters at one corner, each from a block run at that corner.

    Voltages are differential, currents are the differential current into vint, so that
    c_int * d(vint)/dt = current.
    """
    gain: float               # chain gain A near the null, above the thermal pole (V/V)
    limit: float              # chain limit level Vlim (V)
    sharpness: float          # knee n of the limiter's shape
    f_chain: float            # chain -3 dB bandwidth (Hz)
    f_sense: float            # sense low-pass pole ahead of the Gm cells (Hz)
    f_boost: float            # the boost detector's own low-pass pole (Hz)
    shifter_delay: float      # control pin to the level-shifted clear and bw inside the macro (s)
    gm_slow: float            # payload Gm from the output (S)
    gm_fast: float            # preamble Gm added by the fast cell (S)
    c_int: float              # integrator capacitance, vint to ground, both sides (F)
    r_slow: float             # vint load in payload (ohm)
    r_fast: float             # vint load in preamble (ohm)
    injection: list           # null against vint, polynomial coefficients, highest power first (V)
    boost_level: list         # boost current against the sensed output, |v| and current pairs (V, A)
    tau_boost: float          # boost lag (s)
    ramp: list                # fast cell's share after bw_switch falls, time and share pairs (s, 1)
    thermal: float            # input-referred thermal offset for a large input error (V)
    tau_thermal: float        # thermal time constant (s)
    thermal_input: float      # input error at which the thermal drive saturates (V)
    noise_density: list = field(default_factory=list)  # input noise, frequency and V/rtHz pairs

    def check(self):
        positive = ("gain", "limit", "sharpness", "f_chain", "f_sense", "f_boost", "c_int", "r_slow", "r_fast", "tau_boost",
                    "tau_thermal", "thermal_input")
        for name in positive:
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise ModelError(f"parameter {name} = {value} must be positive")
        if not 0 <= self.shifter_delay < 5e-9:
            raise ModelError("the level shifters' delay must lie between 0 and 5 ns")
        for name in ("gm_slow", "gm_fast", "thermal"):
            if not np.isfinite(getattr(self, name)):
                raise ModelError(f"parameter {name} is not finite")
        if self.gm_slow <= 0 or self.gm_fast <= 0:
            raise ModelError("both Gm cells must feed the loop with the same sign")
        if len(self.injection) < 2 or self.injection_gain <= 0:
            raise ModelError("the injection must move the null against vint")
        if len(self.ramp) < 2 or len(self.boost_level) < 2:
            raise ModelError("the ramp and the boost level need two points or more")

    @property
    def injection_gain(self):
        """k, the null's slope against vint at vint = 0"""
        return float(self.injection[-2])

    def as_dict(self):
        return asdict(self)


def limiter(p, x):
    """Chain output for an input x: Vlim s(A x / Vlim), with s(u) = u / (1 + |u|^n)^(1/n)"""
    u = p.gain * x / p.limit
    return p.limit * u / (1 + abs(u) ** p.sharpness) ** (1 / p.sharpness)


def null(p, vint):
    """Input offset that the injection removes for an integrator state"""
    return np.polyval(p.injection, vint)


def held_offset(p, vint, gm):
    """Offset that holds vint in DC: the injection's null plus the error that feeds the vint load."""
    return null(p, vint) + vint / (p.r_slow * gm * p.gain)


def loop_tau(p, preamble):
    """Small-signal time constant of the closed loop"""
    gm = p.gm_slow + (p.gm_fast if preamble else 0.0)
    load = p.r_fast if preamble else p.r_slow
    return p.c_int / (p.injection_gain * p.gain * gm + 1 / load)


def ramp_share(p, since_fall):
    """Share of the fast cell left a time after bw_switch falls"""
    times, shares = np.asarray(p.ramp, dtype=float).T
    return np.interp(since_fall, times, shares, left=1.0, right=float(shares[-1]))


def boost_current(p, sensed):
    """Static acquisition boost into vint, odd in the sensed output"""
    levels, currents = np.asarray(p.boost_level, dtype=float).T
    return np.sign(sensed) * np.interp(abs(sensed), levels, currents, left=0.0, right=float(currents[-1]))


@dataclass
class Timing:
    """Sequencer edges of one burst, from BURST_START, by default as the sequencer places them
    with a fast count of 9"""
    clear_fall: float = 2.85e-9
    bw_fall: float = 2.85e-9 + 9 * CLOCK


def tia_wave(bits, offset, swing, lead, step):
    """Differential TIA output on the model's grid from data start, with 30 ps edges."""
    per_bit = int(round(BIT / step))
    if per_bit < 4 or abs(per_bit * step - BIT) > 1e-15:
        raise ModelError("the time step must divide the bit into four or more")
    levels = np.repeat(np.where(np.asarray(bits) > 0, swing / 2, -swing / 2), per_bit)
    edge = max(1, int(round(30e-12 / step)))
    levels = np.convolve(np.pad(levels, (edge - 1, 0), mode="edge"), np.ones(edge) / edge, mode="valid")
    idle = np.zeros(int(round(lead / step)))
    return np.concatenate([idle, offset + levels])


def simulate(p, wave, step, timing, t_start, vint0=0.0, preamble=True):
    """Run the loop over a TIA wave sampled every step, from t_start = BURST_START at sample 0.

    The integrator is held at vint0 until clear falls. Returns time, vint, chain output and
    the thermal offset at each sample.
    """
    p.check()
    count = wave.size
    time = t_start + step * np.arange(count)
    chain_decay = np.exp(-2 * np.pi * p.f_chain * step)
    sense_decay = np.exp(-2 * np.pi * p.f_sense * step)
    detector_decay = np.exp(-2 * np.pi * p.f_boost * step)
    boost_decay = np.exp(-step / p.tau_boost)
    thermal_decay = np.exp(-step / p.tau_thermal)

    vint = np.empty(count)
    vout = np.empty(count)
    heat = np.empty(count)
    state = vint0
    chain_in = sensed = detected = boost = thermal = 0.0
    # clear and bw_switch act through the control level shifters
    since = time - (t_start + timing.bw_fall + p.shifter_delay)
    share = ramp_share(p, np.maximum(since, 0.0)) if preamble else np.zeros(count)
    boost_on = (since < 0) if preamble else np.zeros(count, bool)
    held = time < t_start + timing.clear_fall + p.shifter_delay
    for index in range(count):
        # chain: one pole, then the limiter
        error = wave[index] - null(p, state) + thermal
        chain_in = error + (chain_in - error) * chain_decay
        out = limiter(p, chain_in)

        # sense pole, and the boost's detector and lag
        sensed = out + (sensed - out) * sense_decay
        detected = out + (detected - out) * detector_decay
        target = boost_current(p, detected) if boost_on[index] else 0.0
        boost = target + (boost - target) * boost_decay

        # self-heating follows the chain's input error, saturating as the stages steer fully
        thermal_target = p.thermal * math.tanh(chain_in / p.thermal_input)
        thermal = thermal_target + (thermal - thermal_target) * thermal_decay

        # integrator
        if held[index]:
            state = vint0
        else:
            gm = p.gm_slow + p.gm_fast * share[index]
            load = p.r_slow + (p.r_fast - p.r_slow) * share[index]
            current = gm * sensed + boost - state / load
            state += step * current / p.c_int
        vint[index], vout[index], heat[index] = state, out, thermal
    return time, vint, vout, heat


def residual(p, offset, vint):
    """Input-referred residual from vint, taken as the burst bench takes it from its DC map"""
    vint = np.asarray(vint, dtype=float)
    settled = _settled_vint(p, offset)
    static = held_offset(p, settled, p.gm_slow) - null(p, settled)
    return offset - held_offset(p, vint, p.gm_slow) + static


def _settled_vint(p, offset):
    """Payload vint that holds an offset in DC, by bisection"""
    low, high = -3.0, 3.0
    f_low = held_offset(p, low, p.gm_slow) - offset
    if f_low * (held_offset(p, high, p.gm_slow) - offset) > 0:
        raise ModelError("no payload state holds this offset")
    for _ in range(80):
        middle = (low + high) / 2
        f_middle = held_offset(p, middle, p.gm_slow) - offset
        if f_middle * f_low > 0:
            low, f_low = middle, f_middle
        else:
            high = middle
    return (low + high) / 2


def centred_average(time, signal, span=PRBS7_PERIOD):
    """Mean over a centred window of one PRBS7 period, which removes the data wander"""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size != signal.size or time.size < 3:
        raise ModelError("time and signal differ in length")
    step = np.diff(time)
    if np.any(step <= 0):
        raise ModelError("time is not increasing")
    # Integrate on the given grid, so a non-uniform simulator grid averages correctly
    area = np.concatenate([[0.0], np.cumsum(step * (signal[1:] + signal[:-1]) / 2)])
    low = np.clip(time - span / 2, time[0], time[-1])
    high = np.clip(time + span / 2, time[0], time[-1])
    width = high - low
    if np.any(width <= 0):
        raise ModelError("averaging window is empty")
    return (np.interp(high, time, area) - np.interp(low, time, area)) / width


def last_exit(time, signal, t_ref, t_stop, limit=1e-3):
    """Last time in [t_ref, t_stop] that |signal| exceeds limit, from t_ref; zero if never."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time[0] > t_ref or time[-1] < t_stop:
        raise ModelError("signal does not cover the settling window")
    inside = (time >= t_ref) & (time <= t_stop)
    outside = np.nonzero(inside & (np.abs(signal) > limit))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 < time.size and abs(signal[last + 1]) <= limit:
        a, b = abs(signal[last]), abs(signal[last + 1])
        fraction = (a - limit) / (a - b)
        return float(time[last] + fraction * (time[last + 1] - time[last]) - t_ref)
    return float(time[last] - t_ref)


def settling(time, resid, t_ref, t_bw, t_stop, limit=1e-3):
    """Settling figures of one burst: wander removed, raw last exit and wander.

    The smoothed residual is judged only where its window lies inside the run, so its
    settling window ends half a PRBS7 period before t_stop.
    """
    smooth = centred_average(time, resid)
    settle = last_exit(time, smooth, t_ref, t_stop - PRBS7_PERIOD / 2, limit)
    raw = last_exit(time, resid, t_ref, t_stop, limit)
    inside = np.nonzero((time >= t_ref) & (np.abs(resid) <= limit))[0]
    entered = time[inside[0]] if inside.size else t_stop
    band = (time >= entered) & (time <= t_bw)
    wander = float(np.max(np.abs(resid[band]))) if np.any(band) else 0.0
    return {"settle": settle, "raw": raw, "wander": wander, "smooth": smooth}


def burst(p, bits, offset, timing=None, swing=10e-3, lead=2e-9, step=5e-12, tail=0.0):
    """One burst from an idle, cleared integrator. Time is from BURST_START."""
    timing = timing or Timing()
    wave = tia_wave(bits, offset, swing, 0.0, step)
    if tail:
        wave = np.concatenate([wave, np.full(int(round(tail / step)), offset)])
    time, vint, vout, heat = simulate(p, wave, step, timing, -lead)
    return time, residual(p, offset, vint), vint, vout


def run_shift(p, offset, length, level=+1, settle_bits=None, step=5e-12):
    """Largest residual move over a run of identical digits in payload, from a settled loop.

    The loop starts at the payload state that holds the offset, sees PRBS7 for 256 bits so that
    the data's own mean is in, and then the run.
    """
    lead_bits = prbs7(settle_bits or 256, state=0x35)
    bits = np.concatenate([lead_bits, np.full(length, 1 if level > 0 else 0)])
    wave = tia_wave(bits, offset, 10e-3, 0.0, step)
    start = _settled_vint(p, offset)
    timing = Timing(clear_fall=-1.0, bw_fall=-1.0)
    time, vint, _, _ = simulate(p, wave, step, timing, 0.0, vint0=start, preamble=False)
    resid = residual(p, offset, vint)
    t_run = lead_bits.size * BIT
    inside = time >= t_run
    return float(np.max(np.abs(resid[inside] - resid[inside][0])))


def input_noise(p, f_high=20e9):
    """Input-referred rms noise over the chain's band, with the loop's high-pass at tau_slow."""
    if len(p.noise_density) < 2:
        raise ModelError("no input noise density")
    frequency, density = np.asarray(p.noise_density, dtype=float).T
    keep = frequency <= f_high
    frequency, density = frequency[keep], density[keep]
    corner = 1 / (2 * np.pi * loop_tau(p, preamble=False))
    shaped = density ** 2 * (frequency / corner) ** 2 / (1 + (frequency / corner) ** 2)
    return float(np.sqrt(np.trapezoid(shaped, frequency)))
