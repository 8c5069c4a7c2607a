#!/usr/bin/env python3
"""`make crossings`: the record of the crossing-corner runs in build/crossings/
(one folder and one log per signoff sim command). Writes Markdown to stdout:
for each command, signoff's own verdict lines (rows met, missed or not
measured, errors) as it printed them, and its values.csv (each row's figure
at each corner). It judges nothing itself: the verdicts are signoff's. A
command whose log or values are missing is recorded as such, never skipped."""
import csv
import os
import sys

SSHV = "signoff/yantor.toml --corner ss_cold --at vdd=1.98"
FFLV = "signoff/yantor.toml --corner ff_hot --at vdd=1.62"
RC = "tools/crossings.toml --corner ss_rclow_cold,ss_rclow_hot,ff_rchigh_cold,ff_rchigh_hot"
NOMINAL = "rin startup fire"
RUNS = [
    ("ss_cold_1v98", f"signoff sim {SSHV} {NOMINAL} --samples 0",
     "slow silicon, -40 C, supply at its high end (1.98 V); res and cap high as in ss_cold"),
    ("ss_cold_1v98_offset", f"signoff sim {SSHV} offset --samples 5", "the same, offset"),
    ("ff_hot_1v62", f"signoff sim {FFLV} {NOMINAL} --samples 0",
     "fast silicon, 125 C, supply at its low end (1.62 V); res and cap low as in ff_hot"),
    ("ff_hot_1v62_offset", f"signoff sim {FFLV} offset --samples 5", "the same, offset"),
    ("rescap", f"signoff sim {RC} {NOMINAL} --samples 0",
     "slow silicon with res and cap low (1.62 V), fast silicon with them high (1.98 V), "
     "each at -40 and 125 C"),
    ("rescap_offset", f"signoff sim {RC} offset --samples 5", "the same, offset"),
]


def main():
    d = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "crossings")
    print("# YANTOR crossing corners (make crossings)\n")
    print("Benches: rin (rcg), startup (bias), fire (tia, drv), one run a corner; offset"
          " (disc), sigma of 5 seeded mismatch samples. rcg and tia drawn and extracted, as in"
          " CI; bias, disc and drv schematics. The verdicts are signoff's.\n")
    for name, cmd, what in RUNS:
        print(f"## {name}: {what}\n")
        print(f"`{cmd} --out build/crossings/{name}`\n")
        log = os.path.join(d, f"{name}.log")
        if not os.path.isfile(log):
            print("FAILED: no log (the command did not run)\n")
            continue
        with open(log) as fh:
            lines = [ln.rstrip() for ln in fh]
        verdicts = [ln for ln in lines if ln.startswith(("row ", "SIGNOFF", "Not a sign-off"))
                    or "error" in ln.lower()]
        if not verdicts:
            print("FAILED: the log holds no verdict; its last lines:\n")
            verdicts = lines[-10:]
        print("```")
        print("\n".join(verdicts))
        print("```\n")
        vals = os.path.join(d, name, "spec", "values.csv")
        if not os.path.isfile(vals):
            print("FAILED: no values.csv\n")
            continue
        with open(vals) as fh:
            rows = list(csv.DictReader(fh))
        print("| row | where | value | unit |")
        print("|---|---|---|---|")
        for r in rows:
            print(f"| {r.get('row', '')} | {r.get('where', '')} | {r.get('value', '')} | {r.get('unit', '')} |")
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
