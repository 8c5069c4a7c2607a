#!/usr/bin/env python3
"""Results table of the README: one line a row, one column a corner, from a
signoff run's spec/values.csv (row, where, value, unit, netlist).

    python3 tools/results_table.py build/signoff/yantor/spec/values.csv

Prints Markdown. Samples (where = CORNER sample N) are summarised per corner
as the sigma of the samples for rows that take a sigma, else as the worst
sample (the greatest absolute value). A row with no value at a corner shows
'-'. Limits come from the locked limits file and the project's configuration.
"""
import csv
import math
import sys
import tomllib

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
HEAD = ["tt", "ss -40 C", "ss 125 C", "ff -40 C", "ff 125 C"]


def rows_of(paths):
    """Limits, units and statistics of every [[spec]] in the given TOML files."""
    out = {}
    for p in paths:
        with open(p, "rb") as fh:
            for r in tomllib.load(fh).get("spec", []):
                lim = []
                if "min" in r and "max" in r and r["min"] == r["max"]:
                    lim.append(f"= {r['min']:g}")
                else:
                    if "min" in r:
                        lim.append(f">= {r['min']:g}")
                    if "max" in r:
                        lim.append(f"<= {r['max']:g}")
                if r.get("stretch"):
                    lim.append("(stretch)")
                if r.get("statistic"):
                    lim.append(f"({r['statistic']}, {r.get('samples', '')} samples)")
                out[r["name"]] = (" ".join(lim), r.get("unit", ""), r.get("statistic"))
    return out


def fmt(x):
    if x == 0:
        return "0"
    a = abs(x)
    if a >= 100:
        return f"{x:.0f}"
    if a >= 10:
        return f"{x:.1f}"
    if a >= 0.01:
        return f"{x:.3g}"
    return f"{x:.1e}"


def main():
    values = sys.argv[1]
    limits = rows_of(["signoff/yantor.limits.toml", "signoff/yantor.toml"])
    data = {}
    with open(values) as fh:
        for rec in csv.DictReader(fh):
            where = rec["where"].replace(",", " ").split()
            corner = where[0]
            try:
                v = float(rec["value"])
            except ValueError:
                continue
            data.setdefault(rec["row"], {}).setdefault(corner, []).append(v)
    print("| row | limit | unit | " + " | ".join(HEAD) + " |")
    print("|---|---|---|" + "---|" * len(HEAD))
    for name, (lim, unit, stat) in limits.items():
        cells = []
        for c in CORNERS:
            vs = data.get(name, {}).get(c)
            if not vs:
                cells.append("-")
            elif len(vs) == 1:
                cells.append(fmt(vs[0]))
            elif stat == "sigma":
                m = sum(vs) / len(vs)
                cells.append(fmt(math.sqrt(sum((v - m) ** 2 for v in vs) / (len(vs) - 1))))
            else:
                cells.append(fmt(max(vs, key=abs)))
        print(f"| {name} | {lim} | {unit} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
