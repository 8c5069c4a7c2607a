#!/usr/bin/env python3
"""Post of the jitter bench: slope, maximum-slope level, output noise and the
jitter estimate (tools/yantor_meas.py), and the noise shares of the plan's
budget from ngspice's per-device integrated noise.

Reads, in $SIGNOFF_DIR (or the folder given as the first argument):
jitter_tran.txt (time, VOUT), jitter_noise.txt (frequency, noise density of
VOUT - VTH), jitter_noise_vout.txt (the same for VOUT alone) and
jitter_contrib.txt (ngspice's `print all` of the summary noise plot).
Prints `name = number` lines; exits non-zero when a figure cannot be made.
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "tools"))
import yantor_meas as ym  # noqa: E402

# Noise groups of the plan's budget (architecture, "Budgets": shares of the
# output noise power). Keys are instance paths under the channel (xdut).
GROUPS = [
    ("share_amp_pct", r"^xdut\.xrcg\.(xmt|xmp1|xmp2|xmn3|xmn4|xmn5|xmn6|xmp7|xmp8)$"),
    ("share_rl_pct", r"^xdut\.xtia\.xrl$"),
    ("share_bias_pct", r"^xdut\.xbias\.|^xdut\.xrcg\.(xrref|xrbn)$|^xdut\.xtia\.(xrbn|xrsub|xrt1)$"
                       r"|^xdut\.xtia\.(xmst|xmsp1|xmsp2|xmsn1|xmsn2)$"),
    ("share_disc_pct", r"^xdut\.xdisc\."),
    ("share_drv_pct", r"^xdut\.xdrv\."),
    ("share_detector_pct", r"^xsipm\.|^xesd"),
    ("share_replica_pct", r"^xdut\.xtia\.(xrlr\d+|xmpar\d|xmcar|xmpbr|xmcbr|xmsubr\d|xrrf)$"
                          r"|^xdut\.xrcg\.(xmbr\d|xmcr)$"),
]
# everything else in rcg and tia: M1, the sinks, the mirror, I_SUB, clamp
OTHER = "share_input_pct"

# a device's total: onoise_total.<m.path.model> or onoise_total_<r.path.part>
MOS = re.compile(r"^onoise_total\.m\.(\S+?)\.msky130_[A-Za-z0-9_]+\s*=\s*(\S+)$")
RES = re.compile(r"^onoise_total_r\.(\S+?)\.(rbody|rhead)\s*=\s*(\S+)$")
DIO = re.compile(r"^onoise_total\.d\.(\S+?)\.[A-Za-z0-9_]+\s*=\s*(\S+)$")


def shares(path):
    """Noise power shares (%) by group, from ngspice's per-device totals."""
    power = {}
    total = None
    with open(path) as fh:
        for line in fh:
            line = line.strip()
            m = re.match(r"^onoise_total\s*=\s*(\S+)$", line)
            if m:
                total = float(m.group(1))
                continue
            m = MOS.match(line)
            if m:
                power[m.group(1)] = power.get(m.group(1), 0.0) + float(m.group(2)) ** 2
                continue
            m = RES.match(line)
            if m:
                power[m.group(1)] = power.get(m.group(1), 0.0) + float(m.group(3)) ** 2
                continue
            m = DIO.match(line)
            if m:
                power[m.group(1)] = power.get(m.group(1), 0.0) + float(m.group(2)) ** 2
    if total is None or not power:
        raise ym.MeasError(f"{path}: no onoise_total or no device noise in the file")
    # the transistor models list sub-device noise (.id, .1overf, ...) under
    # the same device: MOS totals above already exclude those, as the
    # pattern stops at the model name
    tot = total ** 2
    out = {name: 0.0 for name, _ in GROUPS}
    out[OTHER] = 0.0
    for dev, p in power.items():
        for name, pat in GROUPS:
            if re.search(pat, dev):
                out[name] += p
                break
        else:
            out[OTHER] += p
    return {k: 100.0 * v / tot for k, v in out.items()}, power, tot


def main():
    d = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    f = lambda n: os.path.join(d, n)  # noqa: E731
    try:
        t, v = ym.load_xy(f("jitter_tran.txt"))
        fr, s = ym.load_xy(f("jitter_noise.txt"))
        fr2, s2 = ym.load_xy(f("jitter_noise_vout.txt"))
        ms = ym.max_slope(t, v, "falling", (5e-9, 19e-9), 1e-12, 0.0)
        vn = ym.integrated_noise(fr, s, 1e4, 1e10)
        vn2 = ym.integrated_noise(fr2, s2, 1e4, 1e10)
        sh, power, tot = shares(f("jitter_contrib.txt"))
        lines = [
            ym._fmt("slope_mv_ns", abs(ms["slope"]) * 1e-6),
            ym._fmt("vth_level_mv", ms["depth"] * 1e3),
            ym._fmt("baseline_mv", ms["baseline"] * 1e3),
            ym._fmt("noise_uv", vn * 1e6),
            ym._fmt("noise_vout_uv", vn2 * 1e6),
            ym._fmt("jitter_ps", ym.jitter(vn, ms["slope"]) * 1e12),
            ym._fmt("jitter_vout_ps", ym.jitter(vn2, ms["slope"]) * 1e12),
        ]
        lines += [ym._fmt(k, sh[k]) for k in sorted(sh)]
    except ym.MeasError as exc:
        print(f"jitter post: error: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    top = sorted(power.items(), key=lambda kv: -kv[1])[:8]
    print("largest contributors (share of VOUT - VTH noise power):", file=sys.stderr)
    for dev, p in top:
        print(f"  {dev}: {100 * p / tot:.1f} %", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
