#!/usr/bin/env python3
# Deterministic jitter bench
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from semburst import channel, spice  # noqa: E402

folder, header, netlist, vcm_in = spice.corner_environment()

# Run three PRBS7 periods with no offset, once the macro has powered up
# Transient devices are silent, so the spread is deterministic jitter only.
print("jitter bench: PRBS7 through the data path", flush=True)
burst = channel.Burst(start=150e-9, offset=0.0, lead=0.0, window=381 * channel.BIT - 40 * channel.BIT, with_runs=False)
t_end = burst.end
text = channel.open_deck(header, netlist, vcm_in, burst, t_end)
spice.run(text, folder, "datapath")
wave = spice.read_table(folder / "datapath.txt", ["vout"])
spread = channel.zero_crossing_spread(wave["x"], wave["vout"], burst.start + 127 * channel.BIT)
print(f"dj_ps = {spread * 1e12:.2f}")
