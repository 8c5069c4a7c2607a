#!/usr/bin/env python3
"""Post of the wake bench (benches/wake.sp, one transient): reads, in
$SIGNOFF_DIR (or the folder given as the first argument), the deck's own
figures dv_own_mv, dv_fixed_mv and isup_settled_ma (run.log) and
wake_wave.txt (time and EN, READY, OUT, supply current, PD, MASK, VOUT,
VOUT - VREP).

Prints `name = number` lines. The rows: ready_us (EN's rise to READY's),
bias_err_pct (supply current over the 25 ns before READY against the settled
current), tcross_shift_ps (photon-to-OUT delay of P4, just after READY,
against P1's, settled, both at the corner's own maximum-slope threshold
and each 40 ns after another photon: P3 and P2),
false_edges (OUT rises after the power-down that P4 does not explain).
Beside them: tcross_shift_fixed_ps (VOUT - VREP through -dv_fixed, the
typical corner's dV: P4 against P1, the discriminator's input without its
delay; not printed where either pulse misses that level), isup_peak_ma and
isup_peak_ratio (the supply current's peak from EN's rise to READY, and
against settled), ipd_sleep_ua (supply current over the 100 ns before EN
rises), tcross_shift_cmp_ps (the same as the fixed case at -dv_own), the
delays and dv_own_mv. Exits non-zero when a file, an edge of EN or READY or
a deck figure is missing, or READY is not between P3 and P4. Where a photon
gives no OUT pulse, fired_* is 0 and tcross_shift_ps is not printed (no
value, never a zero)."""
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "tools"))
import yantor_meas as ym  # noqa: E402

# the deck's times (s)
T_SEL = 400e-9                      # the sequencer takes PD and MASK
P1 = 360e-9                         # settled photon at dv_own
P3, P4 = 2460e-9, 2500e-9           # across READY, at READY
WIN = 20e-9                         # an OUT rise this soon after a photon is its


def rises(t, v, level, t0, t1):
    """Times of v's rising crossings of level within [t0, t1]."""
    above = v >= level
    out = []
    for k in np.nonzero(~above[:-1] & above[1:])[0]:
        x = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
        if t0 <= x <= t1:
            out.append(x)
    return out


def log_figure(d, name):
    """The deck's own echo `name = number` in run.log."""
    path = os.path.join(d, "run.log")
    val = None
    if os.path.isfile(path):
        with open(path) as fh:
            for line in fh:
                m = re.match(rf"^{name}\s*=\s*(\S+)\s*$", line.strip())
                if m:
                    val = float(m.group(1))
    if val is None:
        raise ym.MeasError(f"{path}: no {name} line (the deck's stop at 60 ns)")
    return val


def photon_rise(r, tp):
    """OUT's first rise within WIN after the photon at tp, or None."""
    hit = [x for x in r if tp <= x <= tp + WIN]
    return hit[0] if hit else None


def shift_through(t, dcmp, level):
    """|delay at P4 - delay at P1| of VOUT - VREP through level, or None
    when either pulse does not reach it."""
    try:
        tc4 = ym.crossing_time(t, dcmp, level, "falling", P4)
        tc1 = ym.crossing_time(t, dcmp, level, "falling", P1)
    except ym.MeasError:
        return None
    if tc4 > P4 + WIN or tc1 > P1 + WIN:
        return None
    return abs((tc4 - P4) - (tc1 - P1))


def main():
    d = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(d, "wake_wave.txt")
    try:
        dv_own = log_figure(d, "dv_own_mv")
        dv_fix = log_figure(d, "dv_fixed_mv")
        i_set = log_figure(d, "isup_settled_ma") * 1e-3
        if not i_set > 0:
            raise ym.MeasError(f"settled supply current {i_set:g} A")
        a = ym.read_wrdata(path)
        if a.shape[1] < 16:
            raise ym.MeasError(f"{path}: expected eight vectors, found {a.shape[1] // 2}")
        t = a[:, 0]
        en, ready, out, isup, dcmp = a[:, 1], a[:, 3], a[:, 5], a[:, 7], a[:, 15]
        if t[-1] < P4 + 40e-9:
            raise ym.MeasError(f"{path}: the record ends at {t[-1]:g} s")
        half = 0.5 * float(np.max(en))
        t_en = ym.crossing_time(t, en, half, "rising")
        t_rdy = ym.crossing_time(t, ready, half, "rising")
        if not P3 < t_rdy < P4:
            raise ym.MeasError(f"{path}: READY at {t_rdy * 1e9:g} ns, not between the "
                               f"photons at {P3 * 1e9:g} and {P4 * 1e9:g} ns")
        i_rdy = ym.baseline(t, isup, t_rdy - 25e-9, t_rdy)
        keep = (t >= t_en) & (t <= t_rdy)
        i_pk = float(np.max(isup[keep]))
        i_pd = ym.baseline(t, isup, t_en - 100e-9, t_en)
        o1 = photon_rise(rises(t, out, half, 0.0, T_SEL), P1)
        r1 = rises(t, out, half, T_SEL, t[-1])
        o4 = photon_rise(r1, P4)
        lines = [
            ym._fmt("ready_us", (t_rdy - t_en) * 1e6),
            ym._fmt("bias_err_pct", 100.0 * abs(i_rdy - i_set) / i_set),
            ym._fmt("false_edges", float(len(r1) - (o4 is not None))),
            ym._fmt("t_ready_ns", t_rdy * 1e9),
            ym._fmt("isup_ma", i_set * 1e3),
            ym._fmt("isup_peak_ma", i_pk * 1e3),
            ym._fmt("isup_peak_ratio", i_pk / i_set),
            ym._fmt("ipd_sleep_ua", i_pd * 1e6),
            ym._fmt("dv_own_mv", dv_own),
            ym._fmt("fired_settled", float(o1 is not None)),
            ym._fmt("fired_at_ready", float(o4 is not None)),
        ]
        s_own = shift_through(t, dcmp, -dv_own * 1e-3)
        s_fix = shift_through(t, dcmp, -dv_fix * 1e-3)
        if s_own is not None:
            lines.append(ym._fmt("tcross_shift_cmp_ps", s_own * 1e12))
        if s_fix is not None:
            lines.append(ym._fmt("tcross_shift_fixed_ps", s_fix * 1e12))
        else:
            print("wake post: VOUT - VREP misses -dv_fixed at P1 or P4: "
                  "no tcross_shift_fixed_ps", file=sys.stderr)
        if o4 is not None and o1 is not None:
            lines += [ym._fmt("tcross_shift_ps", abs((o4 - P4) - (o1 - P1)) * 1e12),
                      ym._fmt("out_delay_ready_ns", (o4 - P4) * 1e9),
                      ym._fmt("out_delay_settled_ns", (o1 - P1) * 1e9)]
        else:
            print("wake post: a photon gave no OUT pulse at the own threshold: "
                  "no tcross_shift_ps", file=sys.stderr)
    except ym.MeasError as exc:
        print(f"wake post: error: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
