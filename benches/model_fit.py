#!/usr/bin/env python3
# Model fit bench
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import loop  # noqa: E402
from semburst import blocks, channel, spice  # noqa: E402

folder, header, netlist, vcm_in = spice.corner_environment()

# Fit the loop's parameters from block runs
fit = blocks.run(header, netlist, folder)
parameters = loop.Parameters(**blocks.parameters(fit))
parameters.check()
(folder / "parameters.json").write_text(json.dumps(parameters.as_dict(), indent=1) + "\n")

print(f"chain_gain_vv = {parameters.gain:.2f}")
print(f"chain_gain_low_vv = {fit['gain_low']:.2f}")
print(f"thermal_ac_mv = {fit['thermal_ac'] * 1e3:.4f}")
print(f"limiter_knee = {parameters.sharpness:.3f}")
print(f"limit_mv = {parameters.limit * 1e3:.1f}")
print(f"chain_bw_ghz = {parameters.f_chain / 1e9:.3f}")
print(f"sense_pole_mhz = {parameters.f_sense / 1e6:.1f}")
print(f"gm_slow_us = {parameters.gm_slow * 1e6:.3f}")
print(f"gm_fast_us = {parameters.gm_fast * 1e6:.2f}")
print(f"c_int_pf = {parameters.c_int * 1e12:.3f}")
print(f"r_slow_mohm = {parameters.r_slow / 1e6:.2f}")
print(f"r_fast_mohm = {parameters.r_fast / 1e6:.3f}")
print(f"injection_gain = {parameters.injection_gain:.4f}")
print(f"boost_ua = {parameters.boost_level[-1][1] * 1e6:.1f}")
print(f"tau_boost_ns = {parameters.tau_boost * 1e9:.3f}")
print(f"thermal_mv = {parameters.thermal * 1e3:.4f}")
print(f"tau_thermal_ns = {parameters.tau_thermal * 1e9:.3f}")

# Predict the loop's figures
print("model fit: predictions", flush=True)
print(f"tau_fast_ns = {loop.loop_tau(parameters, preamble=True) * 1e9:.3f}")
print(f"tau_slow_ns = {loop.loop_tau(parameters, preamble=False) * 1e9:.2f}")
bits, _ = channel.burst_bits(channel.BURST_WINDOW, with_runs=False, state=channel.WORST_STATE)
settle = []
for sign, name in ((+1, "pos"), (-1, "neg")):
    time, resid, _, _ = loop.burst(parameters, bits, sign * channel.OFFSET)
    figures = loop.settling(time, resid, 0.0, loop.Timing().bw_fall, channel.BURST_WINDOW)
    settle.append(figures["settle"])
    print(f"settle_{name}_ns = {figures['settle'] * 1e9:.3f}")
    print(f"settle_raw_{name}_ns = {figures['raw'] * 1e9:.3f}")
print(f"settle_ns = {max(settle) * 1e9:.3f}")
for length in (128, 512):
    shift = max(loop.run_shift(parameters, channel.OFFSET, length, level) for level in (+1, -1))
    print(f"cid_shift_{length}_mv = {shift * 1e3:.4f}")
print(f"noise_uvrms = {loop.input_noise(parameters) * 1e6:.1f}")
