#!/usr/bin/env python3
"""YANTOR datasheet: doc/datasheet.rst and its plots in doc/plots/, from a
signoff run of the channel (its spec/values.csv and the benches' run
folders), the drawn core's run beside it, and the plot decks' runs of
`make datasheet` (benches/plots/, tools/plots.toml).

    python3 tools/datasheet.py [RUN] [--core CORE] [--plots PLOTS]
        [--run-name TEXT] [--plots-name TEXT] [--out doc]

RUN defaults to build/signoff/yantor, CORE to the run's sibling core/,
PLOTS to build/datasheet. --run-name and --plots-name say in each caption
and in the file's head which run made a figure (for example "CI run of
commit 80d738d"). The prose is tools/datasheet_template.rst; the tables
(electrical characteristics, corners, power, wake-up, layout, not met) are
filled in from the runs and from signoff/pending.
"""
import argparse
import csv
import json
import math
import os
import re
import textwrap
import tomllib

from results_table import fmt as table_fmt  # tools/, beside this file
import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
CNAME = {"tt": "tt 1.8 V 27 C", "ss_cold": "ss 1.62 V -40 C",
         "ss_hot": "ss 1.62 V 125 C", "ff_cold": "ff 1.98 V -40 C",
         "ff_hot": "ff 1.98 V 125 C"}
SHORT = {"tt": "tt", "ss_cold": "ss -40 C", "ss_hot": "ss 125 C",
         "ff_cold": "ff -40 C", "ff_hot": "ff 125 C"}
COLOUR = {"tt": "k", "ss_cold": "tab:blue", "ss_hot": "tab:red",
          "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}
TEMPLATE = "tools/datasheet_template.rst"


# ---- reading the runs ------------------------------------------------------

def spec_rows():
    """The [[spec]] rows of the locked limits and the project's configuration,
    in their order."""
    rows = []
    for p in ["signoff/yantor.limits.toml", "signoff/yantor.toml"]:
        with open(p, "rb") as fh:
            rows += tomllib.load(fh).get("spec", [])
    return rows


def corners_of():
    with open("signoff/yantor.limits.toml", "rb") as fh:
        return tomllib.load(fh)["corner"]


def values(run):
    """row -> corner -> list of values (one, or one a mismatch sample)."""
    data = {}
    with open(os.path.join(run, "spec", "values.csv")) as fh:
        for rec in csv.DictReader(fh):
            corner = rec["where"].replace(",", " ").split()[0]
            try:
                v = float(rec["value"])
            except ValueError:
                continue
            data.setdefault(rec["row"], {}).setdefault(corner, []).append(v)
    return data


def corner_value(vs, stat):
    """One figure a corner: the value, the sigma of the samples for a sigma
    row, else the worst sample (as the README's results table)."""
    if not vs:
        return None
    if len(vs) == 1:
        return vs[0]
    if stat == "sigma":
        m = sum(vs) / len(vs)
        return math.sqrt(sum((v - m) ** 2 for v in vs) / (len(vs) - 1))
    return max(vs, key=abs)


def printed(path):
    """'name = number' lines of a bench's log."""
    out = {}
    if not os.path.exists(path):
        return out
    for line in open(path, errors="replace"):
        m = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return out


def bench_figures(run, bench, corner):
    d = os.path.join(run, "spec", bench, corner)
    f = printed(os.path.join(d, "run.log"))
    f.update(printed(os.path.join(d, "post.log")))
    return f


def source_of(run, row):
    """extracted, schematic, model or logic: from the row's bench and the
    cells the run gave that bench."""
    name, bench = row["name"], row["figure"].split(".")[0]
    if name.startswith("seq_"):
        return "logic"
    if name.startswith("model_"):
        return "model"
    d = os.path.join(run, "spec", bench)
    if not os.path.isdir(d):
        return "?"
    for sub in sorted(os.listdir(d)):
        cells = os.path.join(d, sub, "cells.spice")
        if os.path.exists(cells):
            return "extracted" if "extracted by Magic" in open(cells).read() else "schematic"
    return "?"


def wrdata(path):
    """ngspice wrdata columns as (x, y1, y2, ...) arrays."""
    a = np.loadtxt(path, ndmin=2)
    return [a[:, 0]] + [a[:, 2 * i + 1] for i in range(a.shape[1] // 2)]


# ---- formatting ------------------------------------------------------------

def fmt(x):
    """The README table's number format; '-' for no value."""
    return "-" if x is None else table_fmt(x)


def limit_of(r):
    if "min" in r and "max" in r and r["min"] == r["max"]:
        s = f"= {r['min']:g}"
    else:
        s = " ".join(x for x in [f">= {r['min']:g}" if "min" in r else "",
                                 f"<= {r['max']:g}" if "max" in r else ""] if x)
    if r.get("statistic"):
        s += f" ({r['statistic']}, {r.get('samples', '')} samples)"
    elif r.get("samples"):
        s += f" (every one of {r['samples']} samples)"
    return s


def passes(r, v):
    if v is None:
        return True
    if "min" in r and v < r["min"] - 1e-12:
        return False
    if "max" in r and v > r["max"] + 1e-12:
        return False
    return True


def list_table(head, rows, widths, intro):
    out = [textwrap.fill(intro, 76), "", ".. list-table::", "   :header-rows: 1",
           "   :widths: " + " ".join(str(w) for w in widths), ""]
    for i, r in enumerate([head] + rows):
        for j, c in enumerate(r):
            # a bare |x| is a substitution in reStructuredText
            c = str(c).replace("|", "\\|")
            out.append(("   * - " if j == 0 else "     - ") + (c if c else " "))
    return "\n".join(out) + "\n"


# ---- the tables ------------------------------------------------------------

def characteristics(run, data):
    rows = []
    for r in spec_rows():
        stat = r.get("statistic")
        per = {c: corner_value(data.get(r["name"], {}).get(c), stat) for c in CORNERS}
        got = [per[c] for c in CORNERS if per[c] is not None]
        if not got:
            vmin = vtyp = vmax = None
        elif len(got) == 1:
            vmin = vmax = None
            vtyp = got[0]
        else:
            vmin, vtyp, vmax = min(got), per["tt"], max(got)
        fails = [SHORT[c] for c in CORNERS if not passes(r, per[c])]
        if r.get("stretch"):
            met = "stretch: " + ("met" if not fails else "not at " + ", ".join(fails))
        else:
            met = "met" if not fails else "**not met** at " + ", ".join(fails)
        if len(got) == 1:
            met += " (one figure)"
        rows.append([r["name"], r["about"], fmt(vmin), fmt(vtyp), fmt(vmax),
                     limit_of(r) + (" (stretch)" if r.get("stretch") else ""),
                     r.get("unit", ""), source_of(run, r), met])
    return rows


def pending_rows():
    out = []
    for line in open("signoff/pending"):
        if not line.strip() or line.startswith("#"):
            continue
        key, _, text = line.strip().partition(" ")
        out.append([key, text.strip()])
    return out


# ---- the plots -------------------------------------------------------------

def fig(title):
    f, ax = plt.subplots(figsize=(6, 4), dpi=100)
    ax.set_title(title, fontsize=9)
    ax.grid(True, lw=0.3)
    return f, ax


def save(f, path, who):
    f.text(0.99, 0.01, who, ha="right", va="bottom", fontsize=6, color="0.35")
    f.tight_layout(rect=(0, 0.03, 1, 1))
    f.savefig(path, dpi=100)
    plt.close(f)


def plot_zin(plots, out, who):
    f, ax = fig("|Zin| at IN, detector attached (10 nH), five corners")
    n = 0
    for c in CORNERS:
        p = os.path.join(plots, "zin", "spec", "plot_zin", c, "zin_ac10.txt")
        if not os.path.exists(p):
            continue
        x, z = wrdata(p)
        ax.loglog(x, z, color=COLOUR[c], lw=1, label=SHORT[c])
        n += 1
    if not n:
        plt.close(f)
        return False
    ax.axvline(10e6, color="0.5", ls=":", lw=0.8)
    ax.axhline(25, color="r", ls="--", lw=0.8, label="rin limit at 10 MHz")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|Zin| (ohm)")
    ax.legend(fontsize=7)
    save(f, out, who)
    return True


def max_slope(t, v, t0=20e-9, t1=30e-9):
    d = np.gradient(v, t)
    m = (t >= t0) & (t <= t1)
    i = np.flatnonzero(m)[np.argmin(d[m])]
    return t[i], v[i], d[i]


def plot_pulse(run, out, who):
    f, ax = fig("VOUT, 1 pe (160 fC, 10 nH) at 20 ns; dot: maximum slope")
    for c in CORNERS:
        p = os.path.join(run, "spec", "jitter", c, "jitter_tran.txt")
        if not os.path.exists(p):
            continue
        t, v = wrdata(p)
        tm, vm, dm = max_slope(t, v)
        ax.plot(t * 1e9, v * 1e3, color=COLOUR[c], lw=1,
                label=f"{SHORT[c]}: {-dm * 1e-6:.1f} mV/ns")
        ax.plot(tm * 1e9, vm * 1e3, "o", color=COLOUR[c], ms=4)
    ax.set_xlim(18, 30)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("VOUT (mV)")
    ax.legend(fontsize=7, title="maximum slope", title_fontsize=7)
    save(f, out, who)


def plot_noise(run, out, who):
    f, ax = fig("Output noise density, VOUT - VTH, at the jitter bench's threshold")
    for c in CORNERS:
        p = os.path.join(run, "spec", "jitter", c, "jitter_noise.txt")
        if not os.path.exists(p):
            continue
        x, n = wrdata(p)
        tot = math.sqrt(np.trapezoid(n ** 2, x))
        ax.loglog(x, n * 1e9, color=COLOUR[c], lw=1,
                  label=f"{SHORT[c]}: {tot * 1e6:.0f} uV rms")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("noise (nV/sqrt(Hz))")
    ax.set_xlim(1e4, 1e10)
    ax.legend(fontsize=7, title="10 kHz-10 GHz", title_fontsize=7)
    save(f, out, who)


def plot_jitter(data, figs, out, who):
    f, ax = fig("1-pe jitter at each corner")
    xs = np.arange(len(CORNERS))
    j = [corner_value(data.get("jitter", {}).get(c), None) for c in CORNERS]
    jv = [figs[c].get("jitter_vout_ps") for c in CORNERS]
    ax.bar(xs - 0.2, [v or 0 for v in j], 0.4, color="tab:blue",
           label="row: whole chain, preamplifier output")
    ax.bar(xs + 0.2, [v or 0 for v in jv], 0.4, color="0.7",
           label="VOUT alone (beside the row)")
    for x, v in zip(xs, j):
        if v is not None:
            ax.text(x - 0.2, v + 1, f"{v:.1f}", ha="center", fontsize=7)
    ax.axhline(50, color="r", ls="--", lw=0.8, label="limit 50 ps")
    ax.axhline(30, color="r", ls=":", lw=0.8, label="stretch 30 ps")
    ax.set_xticks(xs, [SHORT[c] for c in CORNERS])
    ax.set_ylabel("jitter (ps rms)")
    ax.legend(fontsize=7, loc="upper left")
    save(f, out, who)


def plot_wake(run, out, who):
    p = os.path.join(run, "spec", "wake", "tt", "wake_wave.txt")
    if not os.path.exists(p):
        return False
    t, en, ready, o, isup, pd, mask, vout, _ = wrdata(p)
    t = t * 1e6
    f, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True,
                               gridspec_kw={"height_ratios": [1.2, 1]})
    a1.set_title("Wake-up at tt: sleep from 0.4 us, EN at 0.8 us", fontsize=9)
    for k, (v, lab) in enumerate([(en, "EN"), (pd, "PD"), (mask, "MASK"),
                                  (ready, "READY"), (o, "OUT")]):
        a1.plot(t, v / 1.8 * 0.8 + 1.0 * (4 - k), lw=0.9, label=lab)
        a1.text(-0.05, 1.0 * (4 - k) + 0.2, lab, ha="right", fontsize=7)
    a1.set_yticks([])
    a1.set_xlim(0 - 0.3, t[-1])
    a1.grid(True, lw=0.3)
    a2.plot(t, isup * 1e3, lw=0.8, color="k")
    # the edges of PD at 0.4 us charge the lines within a few ps: the scale
    # holds the wake-up's peak, not those spikes
    a2.set_ylim(-2, 16)
    a2.set_ylabel("supply (mA)")
    a2.set_xlabel("time (us)")
    a2.grid(True, lw=0.3)
    save(f, out, who)
    return True


def plot_overload(plots, out, who):
    p = os.path.join(plots, "overload", "spec", "plot_overload", "tt", "overload_wave.txt")
    if not os.path.exists(p):
        return False
    t, vout, vrep, vin = wrdata(p)
    t = t * 1e9
    f, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    a1.set_title("Overload at tt, 10 nH: 1 pe at 30 ns, 3.2 mA from 200 to 250 ns",
                 fontsize=9)
    a1.plot(t, (vout - vrep) * 1e3, lw=0.9, color="k", label="VOUT - VREP")
    a1.axvline(400, color="r", ls=":", lw=0.8, label="read: 150 ns after")
    base = np.mean((vout - vrep)[(t > 180) & (t < 199)])
    a1.set_ylim(base - 25, base + 25)
    a1.set_ylabel("VOUT - VREP (mV)")
    a1.legend(fontsize=7, loc="lower right")
    a1.grid(True, lw=0.3)
    a2.plot(t, vin * 1e3, lw=0.9, color="tab:blue")
    a2.set_ylabel("IN (mV)")
    a2.set_xlabel("time (ns)")
    a2.grid(True, lw=0.3)
    save(f, out, who)
    return True


# ---- the document ----------------------------------------------------------

def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("run", nargs="?", default="build/signoff/yantor")
    ap.add_argument("--core")
    ap.add_argument("--plots", default="build/datasheet")
    ap.add_argument("--run-name", default="a signoff run")
    ap.add_argument("--plots-name", default="make datasheet")
    ap.add_argument("--out", default="doc")
    a = ap.parse_args()
    run, rn, pn = a.run, a.run_name, a.plots_name
    core = a.core or os.path.join(os.path.dirname(os.path.normpath(run)), "core")
    if not os.path.exists(os.path.join(run, "spec", "values.csv")):
        raise SystemExit(f"datasheet: no spec/values.csv in {run}: give the folder "
                         "of a `signoff run signoff/yantor.toml`")
    pdir = os.path.join(a.out, "plots")
    os.makedirs(pdir, exist_ok=True)

    data = values(run)
    figs = {c: bench_figures(run, "jitter", c) for c in CORNERS}
    fill = {"RUN": rn, "PLOTS_RUN": pn}

    # plots
    has_zin = plot_zin(a.plots, os.path.join(pdir, "ds_zin.png"), f"{pn}; drawn rcg and tia")
    plot_pulse(run, os.path.join(pdir, "ds_pulse.png"), f"{rn}; jitter bench, pass 1")
    plot_noise(run, os.path.join(pdir, "ds_noise.png"), f"{rn}; jitter bench .noise")
    plot_jitter(data, figs, os.path.join(pdir, "ds_jitter.png"), f"{rn}; jitter bench")
    has_wake = plot_wake(run, os.path.join(pdir, "ds_wake.png"), f"{rn}; wake bench")
    has_ov = plot_overload(a.plots, os.path.join(pdir, "ds_overload.png"), f"{pn}; drawn rcg and tia")
    missing = [n for n, h in [("ds_zin.png", has_zin), ("ds_wake.png", has_wake),
                              ("ds_overload.png", has_ov)] if not h]

    # corners
    cs = corners_of()
    fill["CORNERS"] = list_table(
        ["corner", "process", "VDD, VDDD (V)", "temperature (C)", "resistors, capacitors"],
        [[c["name"], c["process"], f"{c['vdd']:g}", f"{c['temp']:g}",
          c.get("res", "typical") + ", " + c.get("cap", "typical")] for c in cs],
        [14, 12, 16, 16, 20],
        "The electrical characteristics hold over these five corners, those of the "
        "specification's locked limits:")

    # electrical characteristics
    fill["EC"] = list_table(
        ["row", "condition", "min", "typ", "max", "limit", "unit", "source", "verdict"],
        characteristics(run, data), [12, 34, 7, 7, 7, 12, 7, 9, 12],
        f"Each figure below is a row of the specification or one of the project's own "
        f"rows, from the {rn}. Typical is the tt corner; min and max are over the five "
        f"corners (a row with one figure has one run: at tt, or for the logic none "
        f"of the transistor corners: the flow times the kit's slow and fast Liberty "
        f"corners itself). A sigma row gives each "
        f"corner's sigma over its samples; a row over samples without a statistic, "
        f"its worst sample. Source: extracted, the bench ran on the drawn and "
        f"extracted rcg and tia (bias, disc and drv as schematics); schematic, the "
        f"bench's blocks are all schematics; model, the real-number model fitted to "
        f"the corner's block runs; logic, the sequencer in Icarus or the kit's "
        f"OpenROAD flow.")

    # figures beside the rows
    extra = []
    for label, bench, key, unit in [
            ("|Zin| at 100 MHz, 10 nH", "rin", "zin100_ohm", "ohm"),
            ("|Zin| at 300 MHz, 10 nH", "rin", "zin300_ohm", "ohm"),
            ("VOUT's maximum slope, 1 pe", "jitter", "slope_mv_ns", "mV/ns"),
            ("output noise, VOUT - VTH, 10 kHz-10 GHz", "jitter", "noise_uv", "uV rms"),
            ("output noise at the preamplifier's output", "jitter", "noise_pre_uv", "uV rms"),
            ("jitter from VOUT alone", "jitter", "jitter_vout_ps", "ps rms"),
            ("discriminator's share of the preamplifier output's noise power",
             "jitter", "share_disc_pct", "%"),
            ("threshold VREP - VTH at the maximum slope", "jitter", "vth_level_mv", "mV"),
            ("VREP (VOUT's baseline)", "jitter", "baseline_mv", "mV"),
            ("phase margin's unity gain", "stab", "fu_mhz", "MHz"),
            ("IN's largest excursion in the 3.2 mA pulse", "overload", "in_dev_mv", "mV"),
            ("supply current, settled", "wake", "isup_ma", "mA"),
            ("supply current's peak at wake-up", "wake", "isup_peak_ma", "mA"),
            ("supply current asleep, analog and driver", "pd", "idd_a_ua", "uA"),
            ("supply current asleep, sequencer (VDDD)", "pd", "idd_d_ua", "uA")]:
        vals = {c: bench_figures(run, bench, c).get(key) for c in CORNERS}
        extra.append([label, bench] + [fmt(vals[c]) for c in CORNERS] + [unit])
    fill["EXTRA"] = list_table(
        ["figure", "bench"] + [SHORT[c] for c in CORNERS] + ["unit"], extra,
        [34, 9, 8, 8, 8, 8, 8, 9],
        f"Further figures that the same benches print beside their rows (no limit "
        f"of the specification; the design document's budgets), from the {rn}:")

    # power modes and wake-up (from the rows)
    def row_at(name, c="tt"):
        return corner_value(data.get(name, {}).get(c), None)

    pd = {c: row_at("pd_current", c) for c in CORNERS}
    fill["POWER"] = list_table(
        ["mode", "PD", "MASK", "READY", "supply", "figure (row)"],
        [["asleep (EN low)", "1", "1", "0",
          f"{fmt(min(v for v in pd.values() if v is not None))}-"
          f"{fmt(max(v for v in pd.values() if v is not None))} uA over the corners",
          "pd_current, limit 5 uA"],
         ["waking (EN high, 64 cycles)", "0", "1", "0",
          f"peak {fmt(bench_figures(run, 'wake', 'tt').get('isup_peak_ma'))} mA at tt",
          "wake bench, isup_peak_ma"],
         ["active (READY high)", "0", "0", "1",
          f"{fmt(row_at('active_power'))} mW at tt",
          "active_power, limit 8 mW"]],
        [18, 6, 7, 7, 30, 22],
        f"The sequencer sets the power mode from EN; the supply figures are from "
        f"the {rn}:")
    wk = [[SHORT[c], fmt(row_at("wake_time", c)), fmt(row_at("wake_bias", c)),
           fmt(row_at("wake_tcross", c)), fmt(row_at("wake_false_edges", c))]
          for c in CORNERS]
    fill["WAKE"] = list_table(
        ["corner", "EN to READY (us)", "bias error at READY (%)",
         "1-pe crossing shift at READY (ps)", "false OUT edges"],
        wk, [14, 18, 20, 24, 16],
        f"The wake bench's figures at each corner ({rn}); limits 2 us, 1%, 50 ps "
        f"and none:")

    # layout
    lay = []
    cf = {}
    rep = os.path.join(core, "report.json")
    if os.path.exists(rep):
        r = json.load(open(rep))
        cf = r.get("figures", {})
        chk = r.get("checks", {})
        for cell in ["rcg", "tia"]:
            st = {k: next((i["status"] for i in chk.get(k, {}).get("items", [])
                           if i["name"] == cell), "-") for k in ["drc", "lvs", "pex"]}
            lay.append([cell, fmt(cf.get(f"{cell}.area_um2")),
                        fmt(cf.get(f"{cell}.wiring_fF")), st["drc"], st["lvs"], st["pex"]])
    tot = sum(cf.get(f"{c}.area_um2", 0) for c in ["rcg", "tia"])
    lay.append(["drawn core", fmt(tot) if tot else "-", "", "", "", ""])
    fill["LAYOUT"] = list_table(
        ["cell", "area (um2)", "extracted wiring (fF)", "DRC", "LVS", "extraction"],
        lay, [14, 14, 20, 10, 10, 12],
        f"The drawn cells, from the drawn core's configuration in the same run "
        f"({rn}); bias, disc, drv and the sequencer's routed block are not in it:")

    # not met
    m = re.search(r"Figures:\s*(.*?)\s*\(", " ".join(
        l.lstrip("# ").strip() for l in open("signoff/pending") if l.startswith("#")))
    src = f" Its figures are those of {m.group(1)} unless a row names another run." if m else ""
    fill["PENDING"] = list_table(
        ["key", "best figure and cause"], pending_rows(), [22, 78],
        "Every row of the project's pending list as it stands with this datasheet: "
        "rows measured and not met with their best figures, parts not built, and "
        "budgets of the design document not met." + src + " The electrical "
        "characteristics above mark the same rows not met in the " + rn + ":")

    fill["MISSING"] = ("" if not missing else
                       "Not drawn in this build (no waveform in the runs given): "
                       + ", ".join(missing) + ".\n")

    text = open(TEMPLATE).read()
    for k, v in fill.items():
        text = text.replace("@" + k + "@", v)
    head = textwrap.fill(
        "Generated by tools/datasheet.py from the " + rn + " (its spec/values.csv, "
        "the benches' run folders and the drawn core's report) and from the plot "
        "decks' runs (" + pn + "), with the prose of tools/datasheet_template.rst "
        "and the rows of signoff/pending. Do not edit: run make datasheet.",
        76, initial_indent=".. ", subsequent_indent="   ") + "\n\n"
    with open(os.path.join(a.out, "datasheet.rst"), "w") as fh:
        fh.write(head + text)


if __name__ == "__main__":
    main()
