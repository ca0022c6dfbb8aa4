#!/usr/bin/env python3
# Data patterns of the threshold bench
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from semburst.measure import prbs7  # noqa: E402

OUTPUT = Path(__file__).resolve().parent / "threshold_data.spice"
BIT = 100e-12
EDGE = 30e-12
LEVEL = 5e-3
START = 5e-9
RAMP = 1e-9
TAIL = 0.5e-9
RUN_BITS = 128

# From state 0x40 the PRBS7 period ends in a zero and the next bit is a one. The pattern without
# the run is that period and one more bit, so it ends in a lone one, and the run of ones follows
# the same zero.
STATE = 0x40
PERIOD = 127


def patterns(state=STATE):
    """The bits with the run of ones and the bits without it."""
    with_run = list(prbs7(PERIOD, state)) + [1] * RUN_BITS
    without_run = list(prbs7(PERIOD + 1, state))
    if with_run[PERIOD - 1] != 0 or without_run[-2:] != [0, 1]:
        raise ValueError("the PRBS7 state does not give the transitions that the patterns need")
    return with_run, without_run


def points(bits, start=START):
    """PWL points of the data, zero before the bits, then a ramp from +LEVEL to -LEVEL after them."""
    level = [LEVEL if bit else -LEVEL for bit in bits]
    wave = [(0.0, 0.0), (start - EDGE / 2, 0.0), (start + EDGE / 2, level[0])]
    for index in range(1, len(bits)):
        if level[index] != level[index - 1]:
            edge = start + index * BIT
            wave += [(edge - EDGE / 2, level[index - 1]), (edge + EDGE / 2, level[index])]
    ramp = start + len(bits) * BIT
    if level[-1] != LEVEL:
        raise ValueError("the ramp must start from a one")
    wave += [(ramp, LEVEL), (ramp + RAMP, -LEVEL), (ramp + RAMP + TAIL, -LEVEL)]
    return wave


def starts():
    """Start of the pattern with the run and of the one without it.

    The shorter pattern starts later, so that both ramps fall at one time after the offset is
    brought in, and the input stage's own heating by the offset is the same at both.
    """
    with_run, without_run = patterns()
    return START, START + (len(with_run) - len(without_run)) * BIT


def source(name, node, wave):
    lines = [f"{name} {node} 0 PWL("]
    lines += [f"+ {time:.4e} {value:.4e}" for time, value in wave]
    lines.append("+ )")
    return "\n".join(lines)


def render():
    """The include file's text, and one line of progress for each source."""
    with_run, without_run = patterns()
    lines = [f"* Threshold bench data, written by benches/threshold_data.py from PRBS7 state 0x{STATE:02x}"]
    notes = []
    for name, node, bits, label in [("Vdata_run", "data_run", with_run, "PRBS7 then 128 ones"),
                                    ("Vdata_plain", "data_plain", without_run, "PRBS7 ending in a lone one")]:
        start = starts()[name == "Vdata_plain"]
        ramp = start + len(bits) * BIT
        lines += ["", f"* {label}, ramp from {ramp * 1e9:.1f} ns to {(ramp + RAMP) * 1e9:.1f} ns",
                  source(name, node, points(bits, start))]
        notes.append(f"{name}: {len(bits)} bits, ramp at {ramp * 1e9:.1f} ns")
    return "\n".join(lines) + "\n", notes


def main():
    text, notes = render()
    for note in notes:
        print(note)
    OUTPUT.write_text(text)
    print(f"wrote {OUTPUT.name}")


if __name__ == "__main__":
    main()
