#!/usr/bin/env python3
"""Post of the wake bench: ready_us, bias_err_pct, tcross_shift_ps and
false_edges from wake_wave.txt (time and EN, READY, OUT, supply current, PD,
MASK), written by benches/wake.sp in $SIGNOFF_DIR (or the folder given as
the first argument). Photon times and windows are the deck's. Prints
`name = number` lines; exits non-zero when EN's or READY's edge is missing.
tcross_shift_ps (the row) is the photon-to-OUT delay at READY against
settled; when a photon gives no OUT pulse, fired_at_ready or fired_settled
is 0 and tcross_shift_ps is not printed. tcross_shift_cmp_ps, beside it,
times VOUT - VREP's crossing of the settled pulse's maximum-slope level, so
it needs no OUT pulse (it leaves out the discriminator's own delay)."""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "tools"))
import yantor_meas as ym  # noqa: E402

T_EN = 300e-9       # EN's rise in the deck
T_PH1 = 1960e-9     # photon across READY (masked)
T_PH2 = 2000e-9     # photon at READY
T_PH3 = 5500e-9     # settled photon
END = (5575e-9, 5600e-9)


def main():
    d = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(d, "wake_wave.txt")
    try:
        a = ym.read_wrdata(path)
        if a.shape[1] < 16:
            raise ym.MeasError(f"{path}: expected eight vectors, found {a.shape[1] // 2}")
        t = a[:, 0]
        en, ready, out, isup = a[:, 1], a[:, 3], a[:, 5], a[:, 7]
        dcmp = a[:, 15]          # VOUT - VREP: the comparator's input, less dV
        vdd = float(np.max(en))
        half = 0.5 * vdd
        t_en = ym.crossing_time(t, en, half, "rising")
        t_rdy = ym.crossing_time(t, ready, half, "rising")
        # supply current: 25 ns before READY, and at the end of the run
        i_rdy = ym.baseline(t, isup, t_rdy - 25e-9, t_rdy)
        i_end = ym.baseline(t, isup, *END)
        lines = [
            ym._fmt("ready_us", (t_rdy - t_en) * 1e6),
            ym._fmt("bias_err_pct", 100.0 * abs(i_rdy - i_end) / abs(i_end)),
            ym._fmt("t_ready_ns", t_rdy * 1e9),
            ym._fmt("isup_ma", i_end * 1e3),
        ]
        if T_PH2 <= t_rdy:
            raise ym.MeasError(f"{path}: READY at {t_rdy * 1e9:g} ns, after the photon meant to follow it")
        # OUT's rises; a rise counts for a photon if it comes within 20 ns
        # after it; every other rise after MASK's release is a false edge
        rises = []
        above = out >= half
        for k in np.nonzero(~above[:-1] & above[1:])[0]:
            rises.append(t[k] + (half - out[k]) * (t[k + 1] - t[k]) / (out[k + 1] - out[k]))
        found = {}
        for tp in (T_PH2, T_PH3):
            hit = [r for r in rises if tp <= r <= tp + 20e-9]
            if hit:
                found[tp] = hit[0]
        lines.append(ym._fmt("false_edges", float(len(rises) - len(found))))
        lines.append(ym._fmt("fired_at_ready", float(T_PH2 in found)))
        lines.append(ym._fmt("fired_settled", float(T_PH3 in found)))
        # crossing-time shift: VOUT - VREP through one level, the settled
        # photon's maximum-slope level; it carries the baseline's and the
        # threshold reference's settling, not the discriminator's delay
        keep = (t >= T_PH3 - 80e-9) & (t <= T_PH3 + 60e-9)
        ms = ym.max_slope(t[keep], dcmp[keep], "falling", (T_PH3 - 60e-9, T_PH3 - 2e-9),
                          1e-12, 0.0)
        level = ms["level"]
        tc_rdy = ym.crossing_time(t, dcmp, level, "falling", T_PH2)
        tc_set = ym.crossing_time(t, dcmp, level, "falling", T_PH3)
        lines += [ym._fmt("tcross_shift_cmp_ps", abs((tc_rdy - T_PH2) - (tc_set - T_PH3)) * 1e12),
                  ym._fmt("cmp_level_mv", level * 1e3)]
        # the row's figure: photon-to-OUT delay at READY against settled;
        # where a photon gave no OUT pulse it is not printed (no value)
        if T_PH2 in found and T_PH3 in found:
            d_rdy, d_set = found[T_PH2] - T_PH2, found[T_PH3] - T_PH3
            lines += [ym._fmt("tcross_shift_ps", abs(d_rdy - d_set) * 1e12),
                      ym._fmt("out_delay_ready_ns", d_rdy * 1e9),
                      ym._fmt("out_delay_settled_ns", d_set * 1e9)]
        else:
            print("wake post: a photon gave no OUT pulse: no tcross_shift_ps", file=sys.stderr)
    except ym.MeasError as exc:
        print(f"wake post: error: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
