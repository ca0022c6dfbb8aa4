"""Block runs that give the offset loop model its parameters"""

from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

from . import channel, spice
from .measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

# Offset steps of the transient run, referred to the chain's null at the input pins: a medium
# and a large step, each held for 20 ns and followed by 20 ns at a small offset while the chain
# cools, so that the thermal state's level and its saturation both show.
SMALL = 0.5e-3
MEDIUM = 10e-3
LARGE = 40e-3
T_HEAT = 5e-9
T_COOL = 25e-9
T_HEAT_LARGE = 45e-9
T_COOL_LARGE = 65e-9
T_BW = 86e-9
T_END = 112e-9

FRAME = """* offset loop blocks
.include {header}
.include {netlist}
.include {root}/circuits/semburst.spice
.param bw_level={bw_level}

* supplies and control pins
Vvcc vcc 0 {{vdd}}
Vvddl vddl 0 {{vddl}}
Vclear clear 0 0
{bw_source}
Vpd pd 0 0

* TIA model, 50 ohm per side
{drive_source}
Btia_p tia_p 0 V={{vcm_in}}+v(drive)
Btia_n tia_n 0 V={{vcm_in}}-v(drive)
Rtia_p tia_p inp 50
Rtia_n tia_n inn 50

* load
Rload outp outn 100
Cload_p outp 0 20f
Cload_n outn 0 20f

Xdut inp inn outp outn clear bw_switch pd vcc vddl 0 gmp gmn injp injn semburst_open

* loop switch between the integrator and the injection gates
Rclose_p gmp injp {r_close}
Rclose_n gmn injn {r_close}

* vint forcing at a common mode, with probes on the integrator side
Vcm cm 0 {cm}
Vgmd gmd 0 0
Vinjd injd 0 0
Egm_p fgm_p 0 vol='v(cm)+v(gmd)/2'
Egm_n fgm_n 0 vol='v(cm)-v(gmd)/2'
Einj_p finj_p 0 vol='v(cm)+v(injd)/2'
Einj_n finj_n 0 vol='v(cm)-v(injd)/2'
Vprobe_p fgm_p gsp 0
Vprobe_n fgm_n gsn 0
Rshort_p gsp gmp {r_short}
Rshort_n gsn gmn {r_short}
Rinj_p finj_p injp {r_short}
Rinj_n finj_n injn {r_short}

* DC-only forcing, for the admittance runs
Lgm_p fgm_p glp 1e9
Lgm_n fgm_n gln 1e9
Rlgm_p glp gmp 1e15
Rlgm_n gln gmn 1e15
Linj_p finj_p ilp 1e9
Linj_n finj_n iln 1e9
Rlinj_p ilp injp 1e15
Rlinj_n iln injn 1e15
Iy_gm gmn gmp DC 0 AC 0
Iy_inj injn injp DC 0 AC 0
"""

def _alter(names, value):
    return "\n".join(f"alter {name} = {value}" for name in names)


def _mode_control(mode):
    """Control lines for one mode: 0 is payload, 1 is preamble"""
    close = ("rclose_p", "rclose_n")
    short = ("rshort_p", "rshort_n", "rinj_p", "rinj_n")
    lines = [f"* mode {mode}"]
    if mode:
        lines += ["alterparam bw_level = 1", "reset"]
    lines += [
        "* closed-loop operating point for vint common mode",
        _alter(close, "1m"), _alter(short, "1e15"), "op",
        "let cm = (v(gmp) + v(gmn))/2",
        f'echo "vint_cm_{mode} = $&cm"',
        "alter vcm = $&cm",
        "",
        "* open loop, vint forced at that common mode",
        _alter(close, "1e15"), _alter(short, "1m"),
        # The payload sweep is fine for the limiter's knee, the preamble one only gives the boost
        f"dc voff -0.06 0.06 {'2m' if mode else '0.5m'}",
        "let vin = v(inp) - v(inn)",
        "let vout = v(outp) - v(outn)",
        "let igm = (i(vprobe_n) - i(vprobe_p))/2",
        f"wrdata chain_dc_{mode}.txt vin vout igm",
        "let dnull = 0",
        "meas dc dnull find v(drive) when vout=0",
        'set drive_null = "$&dnull"',
        f'echo "drive_null_{mode} = $drive_null"',
    ]
    lines += [
        "",
        "* chain and Gm against frequency at the null",
        "alter voff = $drive_null",
        "alter @voff[acmag] = 1",
        "ac dec 10 1meg 50g",
        "let chain = (v(outp) - v(outn))/(v(inp) - v(inn))",
        "let gm = ((i(vprobe_n) - i(vprobe_p))/2)/(v(outp) - v(outn))",
        f"wrdata chain_ac_{mode}.txt real(chain) imag(chain) real(gm) imag(gm)",
    ]
    if mode == 1:
        lines += [
            "let detector = (v(xdut.xboost.sense_p) - v(xdut.xboost.sense_n))/(v(outp) - v(outn))",
            "wrdata boost_ac.txt real(detector) imag(detector)",
        ]
    lines += [
        "alter @voff[acmag] = 0",
        "",
        "* admittance of vint, forced in DC only",
        _alter(("rshort_p", "rshort_n"), "1e15"), _alter(("rlgm_p", "rlgm_n"), "1m"),
        "alter @iy_gm[acmag] = 1",
        "ac dec 10 10 1g",
        f"wrdata vint_z_{mode}.txt real(v(gmp) - v(gmn)) imag(v(gmp) - v(gmn))",
        "alter @iy_gm[acmag] = 0",
        _alter(("rshort_p", "rshort_n"), "1m"), _alter(("rlgm_p", "rlgm_n"), "1e15"),
    ]
    if mode == 0:
        lines += [
            "",
            "* injection gates' admittance",
            _alter(("rinj_p", "rinj_n"), "1e15"), _alter(("rlinj_p", "rlinj_n"), "1m"),
            "alter @iy_inj[acmag] = 1",
            "ac dec 10 10 1g",
            "wrdata inj_z.txt real(v(injp) - v(injn)) imag(v(injp) - v(injn))",
            "alter @iy_inj[acmag] = 0",
            _alter(("rinj_p", "rinj_n"), "1m"), _alter(("rlinj_p", "rlinj_n"), "1e15"),
            "",
            "* output noise at the null",
            "alter @voff[acmag] = 1",
            "noise v(outp,outn) voff dec 10 1meg 20g",
            "setplot previous",
            "wrdata noise.txt onoise_spectrum",
            "alter @voff[acmag] = 0",
        ]
    return "\n".join(lines) + "\n"


AC_CONTROL = ("\n.option method=gear reltol=1e-4\n.control\n" + _mode_control(0) + "\n" + _mode_control(1)
              + ".endc\n.end\n")

TRAN_CONTROL = """
.option method=gear reltol=1e-3 klu
.control
tran 50p {t_end:.4e}
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let igm = (i(vprobe_n) - i(vprobe_p))/2
wrdata step.txt vin vout igm v(bw_switch) v(xdut.bw)
.endc
.end
"""


def ac_deck(header, netlist):
    """Open-loop DC, AC, admittance and noise runs of the macro in both modes"""
    frame = FRAME.format(header=header, netlist=netlist, root=ROOT, bw_level=0,
                         bw_source="Vbw bw_switch 0 {bw_level*vddl}",
                         drive_source="Voff drive 0 DC 0 AC 0", r_close="1m", cm=1.6, r_short="1e15")
    return frame + AC_CONTROL


def step_deck(header, netlist, cm, drive_null, drive_per_volt):
    """Open-loop transient in preamble mode: a large offset step, its return, then bw_switch falling."""
    def drive(offset):
        return drive_null + offset * drive_per_volt

    small, medium, large = drive(SMALL), drive(MEDIUM), drive(LARGE)
    points = [(0, small), (T_HEAT, small), (T_HEAT + 30e-12, medium), (T_COOL, medium),
              (T_COOL + 30e-12, small), (T_HEAT_LARGE, small), (T_HEAT_LARGE + 30e-12, large),
              (T_COOL_LARGE, large), (T_COOL_LARGE + 30e-12, small), (T_END, small)]
    pwl = " ".join(f"{t:.4e} {v:.7f}" for t, v in points)
    bw = f"Vbw bw_switch 0 PWL(0 {{vddl}} {T_BW:.4e} {{vddl}} {T_BW + 50e-12:.4e} 0)"
    frame = FRAME.format(header=header, netlist=netlist, root=ROOT, bw_level=1, bw_source=bw,
                         drive_source=f"Voff drive 0 PWL({pwl})", r_close="1e15", cm=f"{cm:.6f}",
                         r_short="1m")
    return frame + TRAN_CONTROL.format(t_end=T_END)


def _value(log, name):
    for line in log.splitlines():
        if line.strip().startswith(f"{name} = "):
            return float(line.split("=")[1])
    raise MeasurementError(f"{name} not printed")


def fit_sharpness(vin, vout, vin_null, gain, limit, thermal):
    """Knee of the limiter Vlim s(A x / Vlim), s(x) = x / (1 + |x|^n)^(1/n), from the DC transfer.

    The DC transfer holds the thermal state at rest, so each point's input is predicted from its
    output through the limiter's inverse and the thermal offset, and n is fitted to the inputs.
    """
    keep = np.abs(vout) < 0.97 * limit
    if np.count_nonzero(keep) < 4:
        raise MeasurementError("too few DC points below the limit")
    y = vout[keep] / limit

    def predicted(_, n):
        inverse = y / (1 - np.abs(y) ** n) ** (1 / n)
        return vin_null + limit * inverse / gain - thermal * y

    (n,), _ = curve_fit(predicted, y, vin[keep], p0=(2.0,), bounds=([0.5], [60.0]))
    return float(n)


def null_crossing(vin, vout):
    """Input at which the output crosses zero, by interpolation"""
    sign = vout > 0
    hits = np.nonzero(sign[:-1] != sign[1:])[0]
    if hits.size != 1:
        raise MeasurementError(f"the output crosses zero {hits.size} times")
    i = hits[0]
    return float(vin[i] - vout[i] * (vin[i + 1] - vin[i]) / (vout[i + 1] - vout[i]))


def fit_injection(dcmap, gain, order=3):
    """Input null against vint, as a polynomial, from the closed-loop DC map in payload.

    Each point of the map holds vint where the TIA offset, less the small error that the output
    needs at the DC gain, is the injection's null.
    """
    if dcmap.offsets.size < 2 * (order + 1):
        raise MeasurementError("too few points in the DC map")
    nulls = dcmap.offsets - dcmap.vout / gain
    return np.polyfit(dcmap.vint, nulls, order)


def single_pole(frequency, response):
    """Low-frequency value and -3 dB frequency of a response"""
    magnitude = np.abs(response)
    low = magnitude[0]
    below = np.nonzero(magnitude < low / np.sqrt(2))[0]
    if below.size == 0:
        raise MeasurementError("the response has no -3 dB point in the sweep")
    i = below[0]
    if i == 0:
        raise MeasurementError("the response starts below its own -3 dB point")
    level = low / np.sqrt(2)
    f = np.exp(np.interp(level, [magnitude[i], magnitude[i - 1]], [np.log(frequency[i]), np.log(frequency[i - 1])]))
    return float(low), float(f)


def admittance(frequency, z_real, z_imag, f_cap=1e6):
    """Load resistance at the lowest frequency and capacitance near f_cap, from an impedance"""
    y = 1 / (z_real + 1j * z_imag)
    resistance = 1 / y.real[0]
    i = int(np.argmin(np.abs(np.log(frequency / f_cap))))
    capacitance = y.imag[i] / (2 * np.pi * frequency[i])
    if capacitance <= 0:
        raise MeasurementError("vint shows no capacitance")
    return float(resistance), float(capacitance)


def read(folder, name, columns):
    return spice.read_table(Path(folder) / name, columns)


def fit_ac(folder, log, dcmap):
    """Parameters from the DC, AC and admittance runs and the closed-loop DC map"""
    fit = {}
    dc = [read(folder, f"chain_dc_{mode}.txt", ["vin", "vout", "igm"]) for mode in (0, 1)]
    fit["vin_null"] = null_crossing(dc[0]["vin"], dc[0]["vout"])
    fit["limit"] = float(np.max(np.abs(dc[0]["vout"])))
    drive = dc[0]["x"]
    fit["drive_per_volt"] = float(np.polyfit(dc[0]["vin"], drive, 1)[0])
    fit["drive_null_fast"] = _value(log, "drive_null_1")
    fit["cm_fast"] = _value(log, "vint_cm_1")

    ac = [read(folder, f"chain_ac_{mode}.txt", ["chain_re", "chain_im", "gm_re", "gm_im"]) for mode in (0, 1)]
    frequency = ac[0]["x"]
    chain = ac[0]["chain_re"] + 1j * ac[0]["chain_im"]
    # A above the thermal pole and below the chain's own pole. The gain at the sweep's start holds
    # the thermal state, whose offset for a limited output then follows from the ratio.
    fit["gain"] = float(np.abs(chain[np.argmin(np.abs(frequency - 200e6))]))
    _, fit["f_chain"] = single_pole(frequency[frequency >= 200e6], chain[frequency >= 200e6])
    fit["gain_low"] = float(np.abs(chain[0]))
    fit["injection"] = fit_injection(dcmap, fit["gain_low"])
    fit["thermal_ac"] = fit["limit"] * (1 - fit["gain"] / fit["gain_low"]) / fit["gain"]
    # The knee is fitted with the fast gain alone, because the DC transfer's thermal state has a
    # small-signal part and a larger, opposite part once the chain limits (see fit_step).
    fit["sharpness"] = fit_sharpness(dc[0]["vin"], dc[0]["vout"], fit["vin_null"], fit["gain"], fit["limit"], 0.0)
    gm_slow = ac[0]["gm_re"] + 1j * ac[0]["gm_im"]
    gm_both = ac[1]["gm_re"] + 1j * ac[1]["gm_im"]
    # The payload Gm is read at the sweep's lowest frequency, because above it the Gm cells'
    # input capacitance couples more current into the shorted vint than the slow cell delivers.
    fit["gm_slow"] = float(gm_slow.real[0])
    gm_total, fit["f_sense"] = single_pole(frequency, gm_both)
    fit["gm_fast"] = gm_total - fit["gm_slow"]
    detector = read(folder, "boost_ac.txt", ["re", "im"])
    _, fit["f_boost"] = single_pole(detector["x"], detector["re"] + 1j * detector["im"])

    z = [read(folder, f"vint_z_{mode}.txt", ["re", "im"]) for mode in (0, 1)]
    fit["r_slow"], c_gm = admittance(z[0]["x"], z[0]["re"], z[0]["im"])
    fit["r_fast"], _ = admittance(z[1]["x"], z[1]["re"], z[1]["im"])
    injection_z = read(folder, "inj_z.txt", ["re", "im"])
    _, c_injection = admittance(injection_z["x"], injection_z["re"], injection_z["im"])
    fit["c_int"] = c_gm + c_injection

    # Boost: the fast-mode DC current beyond the linear Gm of both cells, odd part
    vout, current = dc[1]["vout"], dc[1]["igm"]
    excess = current - (fit["gm_slow"] + fit["gm_fast"]) * vout
    levels = np.linspace(0, 0.95 * min(vout.max(), -vout.min()), 24)
    odd = (np.interp(levels, vout, excess) - np.interp(-levels, vout, excess)) / 2
    fit["boost_level"] = [[float(a), float(b)] for a, b in zip(levels, odd)]

    noise = read(folder, "noise.txt", ["onoise"])
    transfer = np.interp(np.log(noise["x"]), np.log(frequency), np.abs(chain))
    fit["noise_density"] = [[float(f), float(n / h)] for f, n, h in zip(noise["x"], noise["onoise"], transfer)]
    return fit


def fit_step(folder, fit):
    """Boost lag, thermal state and the fast cell's ramp from the transient"""
    wave = read(folder, "step.txt", ["vin", "vout", "igm", "bw", "bw_inside"])
    t, vin, vout, current = wave["x"], wave["vin"], wave["vout"], wave["igm"]
    sense_tau = 1 / (2 * np.pi * fit["f_sense"])

    # Boost lag from the output's step to 63 % of the boost's settled excess
    t_out = _first_crossing(t, vout, 0.5 * (vout[t < T_HEAT].mean() + vout[(t > T_COOL - 3e-9) & (t < T_COOL)].mean()),
                            T_HEAT)
    excess = current - (fit["gm_slow"] + fit["gm_fast"]) * _lowpass(t, vout, sense_tau)
    settled = excess[(t > T_COOL - 3e-9) & (t < T_COOL)].mean()
    before = excess[(t > T_HEAT - 2e-9) & (t < T_HEAT)].mean()
    t63 = _first_crossing(t, excess, before + 0.63 * (settled - before), t_out)
    fit["tau_boost"] = max(t63 - t_out - 1 / (2 * np.pi * fit["f_boost"]), 0.05e-9)

    # Thermal offset while the chain cools, input-referred through the limiter
    cooling = ((t > T_COOL + 1e-9) & (t < T_HEAT_LARGE)) | ((t > T_COOL_LARGE + 1e-9) & (t < T_BW - 1e-9))
    y = vout[cooling] / fit["limit"]
    if np.any(np.abs(y) > 0.9):
        raise MeasurementError("the output is still limited while the chain cools")
    n = fit["sharpness"]
    seen = fit["vin_null"] + fit["limit"] * y / (1 - np.abs(y) ** n) ** (1 / n) / fit["gain"]
    thermal = seen - vin[cooling]

    # The state follows level tanh(u / input) with its time constant, where u is the chain's
    # input error, from rest at the small offset.
    error = vin - fit["vin_null"]

    def response(_, level, tau, scale):
        target = level * np.tanh(error / scale)
        state = np.empty_like(target)
        state[0] = target[0]
        decay = np.exp(-np.diff(t) / tau)
        for i in range(1, t.size):
            state[i] = target[i - 1] + (state[i - 1] - target[i - 1]) * decay[i - 1]
        return state[cooling]

    guess = (float(np.max(np.abs(thermal))) * np.sign(thermal[np.argmax(np.abs(thermal))]), 15e-9, 10e-3)
    (level, tau, scale), _ = curve_fit(response, None, thermal, p0=guess,
                                       bounds=([-0.1, 0.2e-9, 0.2e-3], [0.1, 500e-9, 1.0]), maxfev=4000)
    fit["tau_thermal"] = float(tau)
    fit["thermal"] = float(level)
    fit["thermal_input"] = float(scale)

    # Delay of the control level shifter, from the bw_switch pin to the level-shifted bw
    t_fall = _first_crossing(t, wave["bw"], 0.5 * wave["bw"].max(), T_BW - 1e-9, edge="fall")
    inside = wave["bw_inside"]
    fit["shifter_delay"] = _first_crossing(t, inside, 0.5 * (inside.max() + inside.min()), t_fall - 1e-9,
                                           edge="fall") - t_fall

    # Fast cell's share after bw_switch falls, at a small constant output
    fast_before = current[(t > t_fall - 2e-9) & (t < t_fall)].mean()
    after = t >= t_fall
    slow = fit["gm_slow"] * vout[after]
    share = (current[after] - slow) / (fast_before - slow[0])
    grid = np.arange(0, t[-1] - t_fall, 0.25e-9)
    fit["ramp"] = [[float(g), float(s)] for g, s in zip(grid, np.interp(grid, t[after] - t_fall, share))]
    return fit


def _first_crossing(t, v, level, after, edge=None):
    keep = t >= after
    tk, vk = t[keep], v[keep]
    above = vk > level
    hits = np.nonzero(above[:-1] != above[1:])[0]
    if edge == "fall":
        hits = hits[above[hits]]
    if hits.size == 0:
        raise MeasurementError(f"no crossing of {level:.4g} after {after * 1e9:.1f} ns")
    i = hits[0]
    return float(tk[i] + (level - vk[i]) * (tk[i + 1] - tk[i]) / (vk[i + 1] - vk[i]))


def _lowpass(t, v, tau):
    out = np.empty_like(v)
    out[0] = v[0]
    for i in range(1, v.size):
        decay = np.exp(-(t[i] - t[i - 1]) / tau)
        out[i] = v[i] + (out[i - 1] - v[i]) * decay
    return out


def parameters(fit):
    """The model's parameters out of a fit"""
    names = ("gain", "limit", "sharpness", "f_chain", "f_sense", "f_boost", "shifter_delay", "gm_slow", "gm_fast", "c_int", "r_slow", "r_fast",
             "boost_level", "tau_boost", "ramp", "thermal", "tau_thermal", "thermal_input", "noise_density")
    values = {name: fit[name] for name in names}
    values["injection"] = [float(c) for c in fit["injection"]]
    return values


def run(header, netlist, folder, dcmap=None):
    """All block runs and their fit, as a dict of model parameters and side figures"""
    if dcmap is None:
        print("model fit: closed-loop DC map", flush=True)
        dcmap = channel.run_dc_map(header, netlist, folder)
    print("model fit: open-loop DC, AC, admittance and noise runs", flush=True)
    log = spice.run(ac_deck(header, netlist), folder, "blocks")
    fit = fit_ac(folder, log, dcmap)
    print("model fit: open-loop step transient", flush=True)
    spice.run(step_deck(header, netlist, fit["cm_fast"], fit["drive_null_fast"], fit["drive_per_volt"]),
              folder, "step")
    return fit_step(folder, fit)
