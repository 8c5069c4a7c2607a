#!/usr/bin/env python3
"""`make estimate`: the main job. The Makefile runs the rin and jitter benches
at the typical corner through the sign-off's simulator

    signoff sim signoff/yantor.toml rin jitter --corner tt --out build/estimate

(schematic netlists, tt, 1.8 V, 27 C; signoff supplies the kit's models), and
this script reads the two run folders and prints the four figures, labelled
as an estimate at the typical corner: the input resistance at 10 MHz (|Zin| at
100 and 300 MHz beside it), VOUT's slope at its maximum-slope level, the
.noise output noise, and the jitter over the whole chain (noise and slope at
the discriminator's preamplifier output, design review R9; the VOUT-based
figure beside it). Exits non-zero when a run folder or a figure is missing:
a figure that was not made is never printed as a value.
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)


def figures(path):
    """`name = number` lines of a run's log (the last of each name)."""
    if not os.path.isfile(path):
        raise SystemExit(f"estimate: {path} is missing (the run did not happen or failed)")
    out = {}
    with open(path) as fh:
        for line in fh:
            m = re.match(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", line.strip())
            if m:
                try:
                    out[m.group(1)] = float(m.group(2))
                except ValueError:
                    pass
    return out


def need(figs, name, where):
    if name not in figs:
        raise SystemExit(f"estimate: {name} not found in {where}")
    return figs[name]


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "estimate")
    rin_log = os.path.join(out, "spec", "rin", "tt", "run.log")
    jit_log = os.path.join(out, "spec", "jitter", "tt", "post.log")
    r = figures(rin_log)
    j = figures(jit_log)
    rin = need(r, "rin_ohm", rin_log)
    z100 = need(r, "zin100_ohm", rin_log)
    z300 = need(r, "zin300_ohm", rin_log)
    slope = need(j, "slope_mv_ns", jit_log)
    level = need(j, "vth_level_mv", jit_log)
    n_vt = need(j, "noise_uv", jit_log)
    n_pre = need(j, "noise_pre_uv", jit_log)
    s_pre = need(j, "slope_pre_mv_ns", jit_log)
    jit = need(j, "jitter_ps", jit_log)
    jit_vout = need(j, "jitter_vout_ps", jit_log)
    nets = os.path.join(out, "netlists")
    names = sorted(os.listdir(nets)) if os.path.isdir(nets) else []
    drawn = [n.split(".")[0] for n in names if not n.endswith(".schematic.spice")]
    schem = [n.split(".")[0] for n in names if n.endswith(".schematic.spice")]
    views = (f"extracted from layout: {', '.join(drawn)}; schematic: {', '.join(schem)}"
             if drawn else "schematic netlists")
    print(f"ESTIMATE at the typical corner (tt, 1.8 V, 27 C; {views}; ngspice through")
    print(f"`signoff sim signoff/yantor.toml rin jitter --corner tt --out {os.path.relpath(out, ROOT)}`)")
    print("Not a sign-off: the rows are judged at every corner by `signoff run`.")
    print(f"  input resistance |Zin| at 10 MHz      = {rin:.1f} ohm"
          f"   (|Zin| at 100 MHz {z100:.0f} ohm, at 300 MHz {z300:.0f} ohm)")
    print(f"  slope of VOUT at its max-slope level  = {slope:.1f} mV/ns"
          f"   (level {level:.2f} mV below the baseline)")
    print(f"  output noise, .noise, 10 kHz-10 GHz   = {n_vt:.0f} uV rms at VOUT - VTH;"
          f" {n_pre:.0f} uV rms at the preamplifier's output")
    print(f"  jitter, 1 pe, 10 nH, whole chain      = {jit:.1f} ps rms"
          f"   (preamplifier output: noise / slope {s_pre:.0f} mV/ns through zero)")
    print(f"  jitter from VOUT alone (before R9)    = {jit_vout:.1f} ps rms"
          f"   (VOUT - VTH noise / VOUT's slope)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
