#!/usr/bin/env python3
"""YANTOR model bench: the real-number model's parameters from this corner's
block runs, and the model's 1-pe crossing time against the transistors'.

Run by signoff as the command bench `model` (signoff/yantor.toml), once a
corner, from the project's root, with $SIGNOFF_HEADER (the corner's models,
temperature and vdd), $SIGNOFF_NETLIST (the blocks: rcg and tia as drawn and
extracted, bias, disc and drv schematics) and $SIGNOFF_DIR (the run's
folder). Nothing is cached: every run simulates its blocks again.

  1. benches/model/ac.sp      AC, detector attached: Zin(f) and the
                              transimpedance v(VOUT)/i(IN); the operating
                              point's VL baseline and VREP
  2. benches/model/bias.sp    the bias block's start delay and settling
  3. the model (Icarus), threshold far away: the model's maximum-slope level
                              dV = -v_out there (as the fire bench finds its own)
  4. benches/model/disc.sp    bias, disc and drv: delay of four input ramps
                              through VREP - dV to OUT, and of a fifth at
                              the model's 1-pe slope down to its peak
  5. benches/model/tcross.sp  the transistor channel, 1 pe, VTH = VREP - dV:
                              photon to OUT at VDDD/2
  6. the model at the same dV: photon to OUT
Prints `name = number` figures: tcross_err_ps (row model_tcross), rin_ohm
(the model's |Zin| at 10 MHz, row model_rin) and every fitted parameter.
Exits non-zero when a simulation or a fit fails. Where the channel itself
does not do what a figure measures (no 1-pe pulse, no OUT edge: a planted
fault of the front end can do this), the simulations have run: the bench
says why on stderr, prints no tcross_err_ps (its row then fails as not
measured) and exits 0, so that the figures it made, R_in among them, are
judged.

The fits (numpy only):
  Zin   Y_in(s) = G_HF + s C_IN + 1 / (R_LF + s L_LOOP (1 + s TAU_L2)(1 + s TAU_L3)),
        least squares on the relative complex error of Zin over 1 MHz-2 GHz
        together with that of the whole response from the detector's current
        to VOUT (3 MHz-1.5 GHz, the band of a 1-pe edge), so that the fit is
        held where the pulse lives
  tia   H(s) = -K_R s TAU_HP / (1 + s TAU_HP) (1 + s TAU_Z) / (1 + s TAU_P)
        / (1 + s TAU_O)^3 / (1 + s TAU_O4) from M1's current
        i_m = i_in - s C_IN v_in to VOUT, the same two errors
  disc  TAU_PRE y' = (VTH - INP) - y; OUT rises T_DD after y passes V_X;
        fitted to the five ramps' delays, the 1-pe-like one weighted 3
  bias  error 100% until T_START, then 100 exp(-(t - T_START) / TAU_BIAS):
        from the times at which the bias block's supply current last leaves
        10% and 0.1% of settled (after the wake boosts' overshoot)

Records, outside CI (make model-records):
    python3 tools/model_bench.py records SIM_DIR tt,ss_cold,...
reads a `signoff sim ... model jitter --out SIM_DIR` run and prints, from
the model with each corner's fitted parameters, the photon-to-OUT time and
walk over 1-1000 pe and the jitter at VOUT against the threshold (the
jitter bench's noise over the model's slope). A corner whose run or figure
is missing is written as FAILED, and the status is then 1.
"""
from __future__ import annotations

import math
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import yantor_meas as ym  # noqa: E402

DECKS = os.path.join(ROOT, "benches", "model")
MODEL_SV = [os.path.join(ROOT, "model", "yantor_model_tb.sv"),
            os.path.join(ROOT, "model", "yantor_model.sv")]
BLOCKS = ("bias", "rcg", "tia", "disc", "drv")

# the AC fits' bands (Hz)
BAND_Z = (1e6, 2e9)
BAND_T = (3e6, 1.5e9)
# the disc deck's ramps: start (s) and slope (V/s), and their depth (V)
RAMPS = ((10e-9, 2e6), (90e-9, 8e6), (170e-9, 32e6), (250e-9, 128e6))
RAMP_DEPTH = 0.03
# the fifth, like the model's 1-pe pulse (slope and peak from the model)
T_PULSE_LIKE = 330e-9
W_PULSE_LIKE = 3.0          # its weight in the fit
SLOT = 38e-9
# the bias deck: PD falls at 200 ns; settled over the last 200 ns
T_PD_FALL = 200e-9
T_SETTLED = 200e-9
# the tcross deck's photon
T_PHOTON = 20e-9


class BenchError(Exception):
    """A block run or a fit that cannot give its figures (exit status 1)."""


class NoFigure(Exception):
    """The channel does not do what a figure measures (no 1-pe pulse, no
    OUT edge): the simulations ran, so the bench stops there, names the
    cause on stderr and prints no such figure; its row then fails as not
    measured. A planted fault of the front end can do this."""


# --------------------------------------------------------------------------
# SPICE numbers, the detector's and the harness's values
# --------------------------------------------------------------------------

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(tok: str) -> float:
    """A SPICE number with its scale suffix (10k, 16.65p, 1meg)."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", tok.strip())
    if not m:
        raise BenchError(f"not a SPICE number: {tok!r}")
    val = float(m.group(1))
    suf = m.group(2).lower()
    for key in ("meg", "t", "g", "k", "m", "u", "n", "p", "f", "a"):
        if suf.startswith(key):
            return val * SUFFIX[key]
    if suf:
        raise BenchError(f"unknown SPICE scale suffix in {tok!r}")
    return val


def spice_params(path: str, names) -> dict:
    """Values of `.param` names in a SPICE file (the first definition)."""
    out = {}
    with open(path) as fh:
        for line in fh:
            if not re.match(r"^\s*\.param\b", line, re.I):
                continue
            for name, val in re.findall(r"(\w+)\s*=\s*([^\s{}]+)", line):
                if name in names and name not in out:
                    out[name] = spice_number(val)
    missing = [n for n in names if n not in out]
    if missing:
        raise BenchError(f"{path}: no .param for {', '.join(missing)}")
    return out


def detector_values() -> dict:
    """The bench detector's Corsi values (benches/lib/sipm.sp) and the
    harness's series inductance and pad (benches/lib/channel.sp, the
    model's decks at 10 nH)."""
    d = spice_params(os.path.join(ROOT, "benches", "lib", "sipm.sp"),
                     ("n_cell", "cd", "cq", "rq", "cg", "qpe", "tpulse"))
    with open(os.path.join(ROOT, "benches", "lib", "channel.sp")) as fh:
        m = re.search(r"^cpad\s+\S+\s+\S+\s+(\S+)", fh.read(), re.M)
    if not m:
        raise BenchError("benches/lib/channel.sp: no cpad line")
    d["cpad"] = spice_number(m.group(1))
    d["lser"] = spice_params(os.path.join(DECKS, "ac.sp"), ("lser",))["lser"]
    return d


# --------------------------------------------------------------------------
# Least squares
# --------------------------------------------------------------------------

def levmar(resid, p0, iters: int = 300):
    """Levenberg-Marquardt on the logarithms of positive parameters.
    resid(p) returns a real residual vector; returns (p, rms residual)."""
    np.seterr(over="ignore", invalid="ignore", divide="ignore")   # trial steps may overflow
    p = np.log(np.asarray(p0, dtype=float))
    if not np.all(np.isfinite(p)):
        raise BenchError(f"fit: start values must be positive, not {p0}")
    r = resid(np.exp(p))
    cost = float(r @ r)
    lam = 1e-2
    for _ in range(iters):
        jac = np.empty((r.size, p.size))
        for k in range(p.size):
            dp = p.copy()
            dp[k] += 1e-6
            jac[:, k] = (resid(np.exp(dp)) - r) / 1e-6
        a = jac.T @ jac
        g = jac.T @ r
        improved = False
        while lam < 1e10:
            step = np.linalg.solve(a + lam * np.diag(np.diag(a) + 1e-12), -g)
            pn = p + step
            rn = resid(np.exp(pn))
            cn = float(rn @ rn)
            if np.isfinite(cn) and cn < cost:
                p, r, cost = pn, rn, cn
                lam = max(lam / 3, 1e-9)
                improved = True
                break
            lam *= 4
        if not improved or np.max(np.abs(step)) < 1e-10:
            break
    return np.exp(p), math.sqrt(cost / r.size)


def _cplx(e):
    return np.concatenate([e.real, e.imag])


# --------------------------------------------------------------------------
# The model's transfer functions (the same equations as model/yantor_model.sv)
# --------------------------------------------------------------------------

def y_in(pz, s):
    """The front end's input admittance: [G_HF, C_IN, R_LF, L_LOOP, TAU_L2, TAU_L3]."""
    g, c, r0, ll, t2, t3 = pz
    return g + s * c + 1.0 / (r0 + s * ll * (1 + s * t2) * (1 + s * t3))


def h_tia(ph, s):
    """M1's current to VOUT: [K_R, TAU_HP, TAU_Z, TAU_P, TAU_O, TAU_O4]."""
    kr, thp, tz, tp, to, t4 = ph
    return (-kr * s * thp / (1 + s * thp) * (1 + s * tz) / (1 + s * tp)
            / (1 + s * to) ** 3 / (1 + s * t4))


def to_vout(det, z, h, s):
    """VOUT per unit of the detector's Norton current I_N (Calo eqs. 2-5):
    node A with s C_A and the series branch R_B, C_B, then L to IN with the
    pad, then the front end's Zin; h = v(VOUT)/i(IN)."""
    tau_r = det["rq"] * (det["cd"] + det["cq"])
    c_a = det["cg"] + det["n_cell"] * det["cd"] * det["cq"] / (det["cd"] + det["cq"])
    c_b = det["n_cell"] * det["cd"] ** 2 / (det["cd"] + det["cq"])
    r_b = tau_r / c_b
    y_a = s * c_a + 1.0 / (r_b + 1.0 / (s * c_b))
    z_in = 1.0 / (s * det["cpad"] + 1.0 / z)
    il_per_va = 1.0 / (s * det["lser"] + z_in)
    va = 1.0 / (y_a + il_per_va)
    return h * va * il_per_va * z_in / z


def fit_ac(f, z, h, det):
    """Fit the front end's Zin and the transimpedance to one AC run.
    Returns (pz, ph, zin_err, tia_err): parameters and rms relative errors."""
    s = 2j * np.pi * f
    bz = (f >= BAND_Z[0]) & (f <= BAND_Z[1])
    bt = (f >= BAND_T[0]) & (f <= BAND_T[1])
    if bz.sum() < 20 or bt.sum() < 20:
        raise BenchError(f"AC run: too few points in the fit bands ({bz.sum()}, {bt.sum()})")
    t_meas = to_vout(det, z, h, s)
    # start: the bare common gate above the loop's band, the loop's
    # inductive rise from |Zin| at the lowest frequency
    r_hf = float(np.median(np.abs(z[(f > 3e8) & (f < 6e8)]))) if np.any((f > 3e8) & (f < 6e8)) else 70.0
    ll0 = abs(z[0]) / (2 * np.pi * f[0])
    pz0 = [1.0 / r_hf, 2e-12, max(abs(z[0].real), 0.05), ll0, 4e-10, 4e-10]

    def rz(p, with_t=True):
        zm = 1.0 / y_in(p, s)
        e = [((zm - z) / np.abs(z))[bz]]
        if with_t:
            e.append(((to_vout(det, zm, h, s) - t_meas) / np.abs(t_meas))[bt])
        return _cplx(np.concatenate(e))

    pz, _ = levmar(lambda p: rz(p, False), pz0)
    # a parameter that the first pass drove to zero (a front end that does
    # not regulate has no loop branch: R_LF -> 0) restarts the second pass
    # from a tiny positive value, as the log-space fit needs
    pz = [max(float(v), 1e-9 * float(v0)) for v, v0 in zip(pz, pz0)]
    pz, _ = levmar(rz, pz)
    zm = 1.0 / y_in(pz, s)
    zin_err = float(np.sqrt(np.mean(np.abs((zm - z) / z)[bz] ** 2)))
    # M1's current: what enters IN less C_IN's share
    split = 1.0 - s * pz[1] * zm
    ht = h / (1.0 - s * pz[1] * z)
    k0 = float(np.max(np.abs(ht[bt])))

    def rh(p, with_t=True):
        hm = h_tia(p, s) * split
        e = [((hm - h) / np.abs(h))[bz]]
        if with_t:
            e.append(((to_vout(det, zm, hm, s) - t_meas) / np.abs(t_meas))[bt])
        return _cplx(np.concatenate(e))

    # the three alike poles first, then a fourth of its own from a few starts
    ph0 = [k0 * 1.3, 7e-9, 5e-9, 1.2e-8, 2e-10]
    ph, _ = levmar(lambda p: rh(list(p) + [1e-15], False), ph0)
    # as for the Zin fit: a time constant driven to zero restarts from a tiny
    # positive value (the swapped-inputs fault drove TAU_Z there at ff -40 C)
    ph = [max(float(v), 1e-9 * float(v0)) for v, v0 in zip(ph, ph0)]
    best = None
    for t4 in (1e-11, 3e-11, 1e-10, 3e-10):
        for scale in (0.5, 0.8, 1.0):
            p0 = list(ph)
            p0[4] *= scale
            p, rms = levmar(rh, p0 + [t4])
            if best is None or rms < best[1]:
                best = (p, rms)
    ph = best[0]
    hm = h_tia(ph, s) * split
    tia_err = float(np.sqrt(np.mean(np.abs((hm - h) / h)[bz] ** 2)))
    return pz, ph, zin_err, tia_err


# --------------------------------------------------------------------------
# The discriminator and the bias
# --------------------------------------------------------------------------

def ramp_delay(tau, vx, tdd, dv, slope, depth=RAMP_DEPTH):
    """The model discriminator's delay (s) from INP's crossing of VTH to OUT,
    for INP falling from dv above VTH at `slope` (V/s) to depth below its
    start and held there: TAU_PRE y' = od - y, od = VTH - INP, y(0) = -dv,
    OUT = T_DD after y passes V_X. None when y never passes V_X."""
    t_r = depth / slope
    od_h = depth - dv

    def y(t):
        t = np.asarray(t, dtype=float)
        yr = -dv + slope * (t - tau * (1 - np.exp(-np.minimum(t, t_r) / tau)))
        y_tr = -dv + slope * (t_r - tau * (1 - np.exp(-t_r / tau)))
        yh = od_h + (y_tr - od_h) * np.exp(-(t - t_r) / tau)
        return np.where(t <= t_r, yr, yh)

    t_hi = t_r + 30 * tau
    if y(t_hi) <= vx:
        return None
    lo, hi = 0.0, t_hi
    for _ in range(80):
        mid = 0.5 * (lo + hi)
        if y(mid) > vx:
            hi = mid
        else:
            lo = mid
    return hi + tdd - dv / slope


def fit_disc(ramps, dv):
    """TAU_PRE, V_X, T_DD from the ramps' delays: ramps holds (slope V/s,
    depth V, delay s, weight); returns them and the weighted rms error (s)."""
    delays = np.asarray([r[2] for r in ramps], float)

    def res(p):
        out = []
        for slope, depth, d_, w in ramps:
            m = ramp_delay(p[0], p[1], p[2], dv, slope, depth)
            out.append(w * (m - d_) / 1e-12 if m is not None else 1e6)
        return np.asarray(out)

    best = None
    for tau0 in (0.1e-9, 0.3e-9, 1e-9):
        for vx0 in (0.3e-3, 1e-3, 3e-3):
            p, rms = levmar(res, [tau0, vx0, 0.5 * float(np.min(delays))])
            if best is None or rms < best[1]:
                best = (p, rms)
    return best[0], best[1] * 1e-12


def fit_bias(t, isup):
    """T_START and TAU_BIAS (s) from the bias block's supply current after
    PD falls at T_PD_FALL; returns (t_start, tau, settled current)."""
    keep = t >= t[-1] - T_SETTLED
    i_end = float(np.mean(isup[keep]))
    if not i_end > 0:
        raise BenchError(f"bias run: settled supply current {i_end:g} A")
    after = t > T_PD_FALL
    ta, err = t[after] - T_PD_FALL, 100.0 * np.abs(isup[after] - i_end) / i_end

    def last_above(level):
        idx = np.flatnonzero(err >= level)
        if idx.size == 0:
            raise BenchError(f"bias run: the error never reaches {level}% after PD falls")
        i = idx[-1]
        if i + 1 >= ta.size:
            raise BenchError(f"bias run: still {err[i]:.3g}% from settled at the run's end")
        # interpolate to the level between the last sample above and the next
        return float(ta[i] + (err[i] - level) * (ta[i + 1] - ta[i]) / (err[i] - err[i + 1]))

    t10, t01 = last_above(10.0), last_above(0.1)
    if not t01 > t10:
        raise BenchError(f"bias run: 0.1% reached at {t01:g} s, not after 10% at {t10:g} s")
    tau = (t01 - t10) / math.log(100.0)
    return t10 - tau * math.log(10.0), tau, i_end


def out_delay(t, out, vddd, t_ph):
    """OUT's rise through VDDD/2 after t_ph (s after t_ph)."""
    return ym.crossing_time(t, out, 0.5 * vddd, "rising", t_ph) - t_ph


def disc_delays(path, slope1, peak1):
    """The five ramps' (slope V/s, depth V, delay s, weight), the delay from
    INP's crossing of VTH to OUT at VDDD/2."""
    d = ym.read_wrdata(path)
    t, inp, inn, out, vddd = d[:, 0], d[:, 1], d[:, 3], d[:, 5], d[:, 7]
    half = 0.5 * float(np.max(vddd))
    res = []
    for t0, slope, depth, w in [(t0, s_, RAMP_DEPTH, 1.0) for t0, s_ in RAMPS] + \
            [(T_PULSE_LIKE, slope1, peak1, W_PULSE_LIKE)]:
        m = (t >= t0) & (t < t0 + SLOT)
        if m.sum() < 4:
            raise BenchError(f"{path}: no samples in the ramp from {t0:g} s")
        try:
            tc = ym.crossing_time(t[m], inn[m] - inp[m], 0.0, "rising")
            to = ym.crossing_time(t[m], out[m], half, "rising")
        except ym.MeasError as exc:
            # the ramps rest dV above the threshold, dV taken from the model's
            # 1-pe pulse: a front end too weak to make a pulse (a planted fault
            # can do this) sets a dV under the discriminator's hysteresis, so
            # HIT stays high after the first ramp (the swapped-inputs fault at
            # ss 125 C: dV 1.83 mV) and later ramps have no edge to time;
            # model_tcross then has no value and fails as not measured
            raise NoFigure(f"the discriminator gave no OUT edge on the ramp at {t0 * 1e9:.0f} ns "
                           f"(the model's pulse {peak1 * 1e3:.3g} mV deep): {exc}") from None
        res.append((slope, depth, to - tc, w))
    return res


# --------------------------------------------------------------------------
# Block runs
# --------------------------------------------------------------------------

def header_params(header: str) -> set:
    names = set()
    with open(header) as fh:
        for line in fh:
            if re.match(r"^\s*\.param\b", line, re.I):
                names.update(n.lower() for n in re.findall(r"(\w+)\s*=", line))
    return names


def make_deck(src: str, dst: str, header: str, netlist: str, params: dict) -> None:
    """The block deck for this corner, as signoff makes a deck: the deck's
    own .lib line and the blocks' includes dropped, the corner's header and
    the blocks' netlist included, relative includes made absolute, and the
    .param values that the header or the bench sets taken out of the deck's
    own .param lines."""
    drop = header_params(header) | {k.lower() for k in params}
    with open(src) as fh:
        lines = fh.read().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    if params:
        out.append(".param " + " ".join(f"{k}={v:.9g}" for k, v in params.items()))
    here = os.path.dirname(os.path.abspath(src))
    for line in lines[1:]:
        if re.match(r"^\s*\.lib\s", line, re.I):
            continue
        m = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
        if m:
            path = os.path.normpath(os.path.join(here, m.group(1)))
            if re.search(r"ip/(%s)\.sp$" % "|".join(BLOCKS), path):
                continue
            line = f".include {path}"
        elif re.match(r"^\s*\.param\b", line, re.I):
            keep = [a for a in re.findall(r"\w+\s*=\s*\S+", line.split(None, 1)[1])
                    if a.split("=")[0].strip().lower() not in drop]
            if not keep:
                continue
            line = ".param " + " ".join(keep)
        out.append(line)
    with open(dst, "w") as fh:
        fh.write("\n".join(out) + "\n")


def run_spice(name: str, rundir: str, header: str, netlist: str, params: dict,
              wants: list) -> str:
    """Runs benches/model/NAME.sp in rundir; returns ngspice's output."""
    deck = os.path.join(rundir, f"model_{name}.sp")
    make_deck(os.path.join(DECKS, f"{name}.sp"), deck, header, netlist, params)
    for w in wants:
        if os.path.exists(os.path.join(rundir, w)):
            os.remove(os.path.join(rundir, w))
    try:
        p = subprocess.run(["ngspice", "-b", deck], cwd=rundir, capture_output=True,
                           text=True, timeout=1800)
    except FileNotFoundError:
        raise BenchError("ngspice is not on the path") from None
    log = p.stdout + p.stderr
    with open(os.path.join(rundir, f"model_{name}.log"), "w") as fh:
        fh.write(log)
    bad = [l for l in log.splitlines()
           if re.search(r"\berror\b|timestep too small|singular matrix", l, re.I)]
    if p.returncode != 0 or bad:
        raise BenchError(f"{name} deck failed (status {p.returncode}): "
                         f"{bad[0] if bad else 'see model_' + name + '.log'}")
    for w in wants:
        if not os.path.isfile(os.path.join(rundir, w)):
            raise BenchError(f"{name} deck wrote no {w}")
    return log


def printed(log: str, name: str) -> float:
    m = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log, re.M)
    if not m:
        raise BenchError(f"no {name} in the deck's output")
    return float(m[-1])


# --------------------------------------------------------------------------
# The model in Icarus
# --------------------------------------------------------------------------

SV_NAMES = [  # (parameter, key of the fit's dict)
    ("N_CELL", "n_cell"), ("CD", "cd"), ("CQ", "cq"), ("RQ", "rq"), ("CG", "cg"),
    ("QPE", "qpe"), ("TPULSE", "tpulse"), ("L_SER", "lser"), ("C_PAD", "cpad"),
    ("G_HF", "g_hf"), ("C_IN", "c_in"), ("R_LF", "r_lf"), ("L_LOOP", "l_loop"),
    ("TAU_L2", "tau_l2"), ("TAU_L3", "tau_l3"),
    ("K_R", "k_r"), ("TAU_HP", "tau_hp"), ("TAU_Z", "tau_z"), ("TAU_P", "tau_p"),
    ("TAU_O", "tau_o"), ("TAU_O4", "tau_o4"), ("VL0", "vl0"),
    ("DV", "dv"), ("TAU_PRE", "tau_pre"), ("V_X", "v_x"), ("T_DD", "t_dd"),
    ("T_START", "t_start"), ("TAU_BIAS", "tau_bias"),
]


def write_params(path: str, par: dict, corner: str) -> None:
    """The generated include: YANTOR_MODEL_PARAMS as a parameter list."""
    items = [f".{sv}({par[key]:.9g})" for sv, key in SV_NAMES if key in par]
    with open(path, "w") as fh:
        fh.write("// Generated by tools/model_bench.py (the model bench) for corner "
                 f"{corner}: the real-number model's parameters fitted to this corner's "
                 "block runs. Do not edit.\n")
        fh.write("`define YANTOR_MODEL_PARAMS #( \\\n    " + ", \\\n    ".join(items) + ")\n")


def build_model(rundir: str) -> str:
    vvp = os.path.join(rundir, "yantor_model_tb.vvp")
    try:
        p = subprocess.run(["iverilog", "-g2012", "-I", rundir, "-o", vvp] + MODEL_SV,
                           capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise BenchError("iverilog is not on the path") from None
    if p.returncode != 0:
        raise BenchError(f"iverilog failed: {(p.stdout + p.stderr).strip()[:400]}")
    return vvp


def run_model(vvp: str, args: list) -> list:
    """Runs the model's photon bench; returns a dict a photon."""
    try:
        p = subprocess.run(["vvp", "-n", vvp] + args, capture_output=True, text=True,
                           timeout=600)
    except FileNotFoundError:
        raise BenchError("vvp is not on the path") from None
    if p.returncode != 0:
        raise BenchError(f"the model's run failed: {(p.stdout + p.stderr).strip()[:400]}")
    rows = []
    for line in p.stdout.splitlines():
        toks = line.split()
        if toks and toks[0] == "photon":
            rows.append({toks[i]: float(toks[i + 1]) for i in range(2, len(toks) - 1, 2)})
    if not rows:
        raise BenchError(f"the model's run printed no photon: {p.stdout.strip()[:400]}")
    return rows


# --------------------------------------------------------------------------
# The bench
# --------------------------------------------------------------------------

def emit(name: str, value: float) -> None:
    print(ym._fmt(name, value), flush=True)


def bench(rundir: str, header: str, netlist: str, corner: str, vdd: float) -> None:
    det = detector_values()
    par = dict(det)
    for k, v in (("n_cell", det["n_cell"]), ("cd_ff", det["cd"] * 1e15),
                 ("cq_ff", det["cq"] * 1e15), ("rq_kohm", det["rq"] * 1e-3),
                 ("cg_pf", det["cg"] * 1e12), ("lser_nh", det["lser"] * 1e9)):
        emit(k, v)

    # 1. AC: Zin and the transimpedance
    log = run_spice("ac", rundir, header, netlist, {}, ["model_ac.txt"])
    par["vl0"] = printed(log, "vl0_mv") * 1e-3
    vrep = printed(log, "vrep_mv") * 1e-3
    d = ym.read_wrdata(os.path.join(rundir, "model_ac.txt"))
    f = d[:, 0]
    z = d[:, 1] + 1j * d[:, 3]
    h = d[:, 5] + 1j * d[:, 7]
    pz, ph, zin_err, tia_err = fit_ac(f, z, h, det)
    rin = abs(1.0 / y_in(pz, 2j * np.pi * 10e6))
    emit("rin_ohm", rin)
    emit("rin_tr_ohm", float(abs(np.interp(10e6, f, z.real) + 1j * np.interp(10e6, f, z.imag))))
    for key, val in zip(("g_hf", "c_in", "r_lf", "l_loop", "tau_l2", "tau_l3"), pz):
        par[key] = float(val)
    for key, val in zip(("k_r", "tau_hp", "tau_z", "tau_p", "tau_o", "tau_o4"), ph):
        par[key] = float(val)
    emit("g_hf_ms", par["g_hf"] * 1e3)
    emit("c_in_pf", par["c_in"] * 1e12)
    emit("r_lf_ohm", par["r_lf"])
    emit("l_loop_nh", par["l_loop"] * 1e9)
    emit("loop_fu_mhz", 1.0 / (2 * np.pi * par["g_hf"] * par["l_loop"]) * 1e-6)
    emit("tau_l2_ns", par["tau_l2"] * 1e9)
    emit("tau_l3_ns", par["tau_l3"] * 1e9)
    emit("zin_fit_err_pct", 100 * zin_err)
    emit("k_r_ohm", par["k_r"])
    emit("tau_hp_ns", par["tau_hp"] * 1e9)
    emit("tau_z_ns", par["tau_z"] * 1e9)
    emit("tau_p_ns", par["tau_p"] * 1e9)
    emit("tau_o_ns", par["tau_o"] * 1e9)
    emit("tau_o4_ns", par["tau_o4"] * 1e9)
    emit("tia_fit_err_pct", 100 * tia_err)
    emit("vl0_mv", par["vl0"] * 1e3)
    emit("vrep_mv", vrep * 1e3)

    # 2. bias
    run_spice("bias", rundir, header, netlist, {}, ["model_bias.txt"])
    tb, ib = ym.load_xy(os.path.join(rundir, "model_bias.txt"))
    par["t_start"], par["tau_bias"], i_end = fit_bias(tb, ib)
    emit("t_start_ns", par["t_start"] * 1e9)
    emit("tau_bias_ns", par["tau_bias"] * 1e9)
    emit("ibias_ua", i_end * 1e6)

    # 3. the model's maximum-slope level (threshold far away)
    write_params(os.path.join(rundir, "yantor_model_params.svh"), par, corner)
    vvp = build_model(rundir)
    row = run_model(vvp, ["+dv=1.0"])[0]
    dv = -row["edge_level_mv"] * 1e-3
    if not 0.5e-3 < dv < 40e-3:
        raise NoFigure(f"the model's 1-pe pulse has its maximum slope {dv * 1e3:g} mV "
                       "below VREP: no pulse to set a threshold on")
    par["dv"] = dv
    slope1 = -row["edge_slope_v_ns"] * 1e9
    peak1 = -row["peak_mv"] * 1e-3
    emit("dv_mv", dv * 1e3)
    emit("slope_mv_ns", slope1 * 1e-6)
    emit("peak_mv", peak1 * 1e3)

    # 4. discriminator and driver
    run_spice("disc", rundir, header, netlist,
              {"vrep": vrep, "dv": dv, "s1": slope1 * 1e-9, "p1": peak1}, ["model_disc.txt"])
    ramps = disc_delays(os.path.join(rundir, "model_disc.txt"), slope1, peak1)
    (par["tau_pre"], par["v_x"], par["t_dd"]), disc_err = fit_disc(ramps, dv)
    for slope, depth, delay, _ in ramps[:-1]:
        emit(f"disc_delay_{slope * 1e-6:.0f}mv_ns_ns", delay * 1e9)
    emit("disc_delay_1pe_ns", ramps[-1][2] * 1e9)
    emit("tau_pre_ns", par["tau_pre"] * 1e9)
    emit("v_x_mv", par["v_x"] * 1e3)
    emit("t_dd_ns", par["t_dd"] * 1e9)
    emit("disc_fit_err_ps", disc_err * 1e12)

    # 5. the transistor channel at dV
    run_spice("tcross", rundir, header, netlist, {"dv": dv}, ["model_tcross.txt"])
    dt = ym.read_wrdata(os.path.join(rundir, "model_tcross.txt"))
    try:
        t_tr = out_delay(dt[:, 0], dt[:, 3], vdd, T_PHOTON)
    except ym.MeasError as exc:
        raise NoFigure(f"the transistor channel's 1-pe photon gave no OUT edge: {exc}") from None
    emit("tcross_tr_ns", t_tr * 1e9)

    # 6. the model at dV
    write_params(os.path.join(rundir, "yantor_model_params.svh"), par, corner)
    vvp = build_model(rundir)
    row = run_model(vvp, [f"+dv={dv:.9g}"])[0]
    if row["tout_ns"] < 0:
        raise NoFigure("the model's 1-pe photon gave no OUT rise at dV")
    emit("tcross_model_ns", row["tout_ns"])
    emit("tcross_err_ps", abs(row["tout_ns"] * 1e-9 - t_tr) * 1e12)


# --------------------------------------------------------------------------
# Records (make model-records): long sweeps from the model, outside CI
# --------------------------------------------------------------------------

RECORD_NPE = (1, 2, 3, 5, 10, 20, 50, 100, 200, 500, 1000)


def log_figures(path: str) -> dict:
    out = {}
    if os.path.isfile(path):
        with open(path) as fh:
            for line in fh:
                m = re.match(r"^([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", line.strip())
                if m:
                    out[m.group(1)] = float(m.group(2))
    return out


def record_corner(sim: str, corner: str) -> list:
    """The record's lines for one corner: crossing time and walk against
    npe, jitter against the threshold, all from the model with the
    parameters that the model bench fitted at this corner."""
    run = os.path.join(sim, "spec", "model", corner)
    figs = log_figures(os.path.join(run, "command.log"))
    lines = [f"### {corner}", ""]
    if "tcross_err_ps" not in figs or \
            not os.path.isfile(os.path.join(run, "yantor_model_params.svh")):
        return lines + [f"FAILED: the model bench did not finish at {corner} "
                        f"(see {os.path.relpath(run, ROOT)}/command.log); no record.", ""]
    try:
        vvp = build_model(run)          # the model's sources, the corner's fit
    except BenchError as exc:
        return lines + [f"FAILED: {exc}", ""]
    dv = figs["dv_mv"] * 1e-3
    lines += [f"Model bench at {corner}: tcross_err_ps = {figs['tcross_err_ps']:.1f} "
              f"(model {figs['tcross_model_ns']:.3f} ns, transistors {figs['tcross_tr_ns']:.3f} ns "
              f"at dV = {dv * 1e3:.2f} mV); R_in {figs['rin_ohm']:.1f} ohm.", ""]
    # crossing time and walk against npe, at the bench's dV
    args = [f"+dv={dv:.9g}", f"+n={len(RECORD_NPE)}"] + \
        [f"+npe{k}={n}" for k, n in enumerate(RECORD_NPE)]
    try:
        rows = run_model(vvp, args)
    except BenchError as exc:
        return lines + [f"FAILED: the model's npe sweep: {exc}", ""]
    lines += ["| npe | photon to OUT (ns) | walk against 1000 pe (ps) | peak of VOUT - VREP (mV) "
              "| OUT pulses |", "|---|---|---|---|---|"]
    t_ref = rows[-1]["tout_ns"] if rows and rows[-1]["tout_ns"] > 0 else None
    for n, r in zip(RECORD_NPE, rows):
        if r["tout_ns"] < 0:
            lines.append(f"| {n} | FAILED: no OUT rise | - | {-r['peak_mv']:.2f} | 0 |")
            continue
        walk = f"{(r['tout_ns'] - t_ref) * 1e3:.0f}" if t_ref is not None else "-"
        lines.append(f"| {n} | {r['tout_ns']:.3f} | {walk} | {-r['peak_mv']:.1f} "
                     f"| {r['pulses']:.0f} |")
    lines.append("")
    # jitter against the threshold: the jitter bench's noise of VOUT - VTH
    # over the model's slope where VOUT passes each threshold
    jdir = os.path.join(sim, "spec", "jitter", corner)
    jfig = log_figures(os.path.join(jdir, "run.log"))
    jfig.update(log_figures(os.path.join(jdir, "post.log")))
    if "noise_uv" not in jfig:
        return lines + [f"FAILED: no noise_uv from the jitter bench at {corner}; "
                        "no jitter record.", ""]
    sig = jfig["noise_uv"] * 1e-6
    trace = os.path.join(run, "record_trace.txt")
    try:
        row = run_model(vvp, ["+dv=1.0", f"+trace={trace}"])[0]
        t, v = ym.load_xy(trace)
    except (BenchError, ym.MeasError) as exc:
        return lines + [f"FAILED: the model's 1-pe trace: {exc}", ""]
    peak = -row["peak_mv"] * 1e-3
    lines += [f"Jitter at VOUT against the threshold: the jitter bench's rms noise of "
              f"VOUT - VTH ({sig * 1e6:.0f} uV, 10 kHz-10 GHz, at its own threshold) over the "
              "model's 1-pe slope where VOUT passes VREP - dV (the discriminator's own "
              f"noise not counted; the row's figure at this corner: jitter_vout_ps "
              f"{jfig.get('jitter_vout_ps', float('nan')):.1f} ps, jitter_ps "
              f"{jfig.get('jitter_ps', float('nan')):.1f} ps).", "",
              "| dV (mV) | slope (mV/ns) | jitter (ps rms) |", "|---|---|---|"]
    for dvl in np.arange(0.5e-3, 0.96 * peak, 0.5e-3):
        try:
            sc = ym.slope_at_crossing(t, v, -dvl, "falling", None, 1e-12, 0.0)
        except ym.MeasError as exc:
            lines.append(f"| {dvl * 1e3:.1f} | FAILED: {exc} | - |")
            continue
        lines.append(f"| {dvl * 1e3:.1f} | {-sc['slope'] * 1e-6:.2f} | "
                     f"{ym.jitter(sig, sc['slope']) * 1e12:.1f} |")
    return lines + [""]


def records(sim: str, corners: list) -> str:
    out = ["# YANTOR model records", "",
           "Generated by tools/model_bench.py (make model-records): every figure below "
           "comes from the real-number model (model/yantor_model.sv) with the parameters "
           "that the model bench fitted at that corner (signoff sim, drawn rcg and tia), "
           "not from the transistors, except the noise named in the jitter tables. The "
           "model's front end is linear; only M1's current is clipped at I_B, so above "
           "about 100 pe, where the channel may saturate (specification), the walk is the "
           "model's and not the circuit's.", ""]
    for c in corners:
        out += record_corner(sim, c)
    return "\n".join(out) + "\n"


def main() -> int:
    if len(sys.argv) >= 2 and sys.argv[1] == "records":
        if len(sys.argv) < 4:
            print("usage: model_bench.py records SIM_DIR CORNER[,CORNER...]", file=sys.stderr)
            return 2
        text = records(sys.argv[2], sys.argv[3].split(","))
        sys.stdout.write(text)
        return 1 if "FAILED" in text else 0
    env = {k: os.environ.get(k) for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        print(f"model bench: error: {', '.join(missing)} not set (the bench runs under signoff)",
              file=sys.stderr)
        return 2
    try:
        vdd = spice_number(os.environ.get("SIGNOFF_VDD", ""))
        bench(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
              os.environ.get("SIGNOFF_CORNER", "?"), vdd)
    except NoFigure as exc:
        print(f"model bench: no tcross_err_ps: {exc}", file=sys.stderr)
        return 0
    except (BenchError, ym.MeasError, np.linalg.LinAlgError, OSError) as exc:
        print(f"model bench: error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
