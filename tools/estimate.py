#!/usr/bin/env python3
"""`make estimate`: the main job. Reads the rin and jitter benches' runs at
the typical corner (ngspice, schematic netlists, tt, 1.8 V, 27 C), made by the
Makefile in build/estimate/, and prints the input resistance at 10 MHz, the
slope at the maximum-slope level, the .noise output noise and the jitter,
each labelled as an estimate and naming the run. Exits non-zero when a
figure is missing."""
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)


def figure(log, name):
    """The last `name = number` line of an ngspice log."""
    val = None
    with open(log) as fh:
        for line in fh:
            m = re.match(rf"^{re.escape(name)}\s*=\s*(\S+)", line.strip())
            if m:
                val = float(m.group(1))
    if val is None:
        raise SystemExit(f"estimate: {name} not found in {log}")
    return val


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "estimate")
    rin = figure(os.path.join(out, "rin", "run.log"), "rin_ohm")
    z300 = figure(os.path.join(out, "rin", "run.log"), "zin300_ohm")
    post = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post", "jitter.py"),
                           os.path.join(out, "jitter")], capture_output=True, text=True)
    if post.returncode != 0:
        sys.stderr.write(post.stderr)
        raise SystemExit("estimate: the jitter bench's post failed")
    fig = dict(re.findall(r"^(\w+) = (\S+)$", post.stdout, re.M))
    run = "make estimate: benches rin and jitter, ngspice, schematic, tt, 1.8 V, 27 C"
    print(f"ESTIMATE ({run})")
    print(f"  input resistance |Zin| at 10 MHz   = {rin:.1f} ohm (estimate; |Zin| at 300 MHz = {z300:.0f} ohm)")
    print(f"  slope at the maximum-slope level   = {float(fig['slope_mv_ns']):.1f} mV/ns (estimate)")
    print(f"  output noise, .noise, 10 kHz-10 GHz = {float(fig['noise_uv']):.0f} uV rms at VOUT - VTH"
          f" ({float(fig['noise_vout_uv']):.0f} uV rms at VOUT) (estimate)")
    print(f"  jitter, 1 pe, 10 nH                = {float(fig['jitter_ps']):.1f} ps rms (estimate)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
