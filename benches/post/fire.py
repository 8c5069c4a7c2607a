#!/usr/bin/env python3
"""Post of the fire bench: OUT's pulses at the maximum-slope threshold
(pulses, and tcross_ns from the photon at 30 ns to OUT's rise) and at the
typical corner's dV (pulses_fixed_dv), from fire_out.txt and
fire_out_fixed.txt (time, OUT, VDDD) in $SIGNOFF_DIR (or the folder given as the first
argument). Prints `name = number` lines; exits non-zero on a bad file."""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "tools"))
import yantor_meas as ym  # noqa: E402

T_PH = 30e-9   # the deck's photon


def main():
    d = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        t, v = ym.load_xy(os.path.join(d, "fire_out.txt"), 0)
        _, vddd = ym.load_xy(os.path.join(d, "fire_out.txt"), 1)
        half = 0.5 * float(np.max(vddd))       # OUT's logic threshold
        n = ym.count_pulses(t, v, half)
        lines = [ym._fmt("pulses", float(n))]
        if n >= 1:
            tc = ym.crossing_time(t, v, half, "rising", T_PH)
            lines.append(ym._fmt("tcross_ns", (tc - T_PH) * 1e9))
        t2, v2 = ym.load_xy(os.path.join(d, "fire_out_fixed.txt"), 0)
        lines.append(ym._fmt("pulses_fixed_dv", float(ym.count_pulses(t2, v2, half))))
    except ym.MeasError as exc:
        print(f"fire post: error: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
