"""Tests of tools/model_bench.py (the model bench's fits and block-run
plumbing).

Inputs: tests/cases/model/*.txt, made by tests/cases/model/make_model_cases.py
(exact synthetic block runs with known parameters), and
tests/cases/model/wake_tb.sv (the model's wake-up and release latch). The
model's own tests run Icarus (iverilog, vvp), as make rtl does.
Run: python3 -m pytest -q tests   (or: make test)
"""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "tools"))


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


mb = _load("model_bench", ROOT / "tools" / "model_bench.py")
mc = _load("make_model_cases", CASES / "make_model_cases.py")
ym = mb.ym


def test_cases_are_current(tmp_path, monkeypatch):
    """The committed inputs are what the generator writes."""
    monkeypatch.setattr(mc, "HERE", str(tmp_path))
    mc.main()
    for name in ("model_ac_known.txt", "model_disc_ramps.txt", "model_bias_known.txt"):
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


@pytest.mark.parametrize("tok,val", [("10k", 1e4), ("16.65p", 16.65e-12), ("1meg", 1e6),
                                     ("300k", 3e5), ("50f", 50e-15), ("667", 667.0),
                                     ("2.5e-3", 2.5e-3), ("10n", 1e-8)])
def test_spice_number(tok, val):
    assert mb.spice_number(tok) == pytest.approx(val, rel=1e-12)


@pytest.mark.parametrize("tok", ["abc", "10x", ""])
def test_spice_number_refuses(tok):
    with pytest.raises(mb.BenchError):
        mb.spice_number(tok)


def test_detector_values_from_the_bench_detector():
    det = mb.detector_values()
    assert det["n_cell"] == 667
    assert det["cg"] + det["n_cell"] * det["cd"] == pytest.approx(50e-12, rel=1e-3)
    assert det["rq"] * (det["cd"] + det["cq"]) == pytest.approx(18e-9, rel=1e-9)
    assert det["lser"] == pytest.approx(10e-9)
    assert det["cpad"] == pytest.approx(1e-12)


def _ac_case():
    d = ym.read_wrdata(str(CASES / "model_ac_known.txt"))
    return d[:, 0], d[:, 1] + 1j * d[:, 3], d[:, 5] + 1j * d[:, 7]


def test_fit_ac_recovers_known_responses():
    """An AC run made by the model's own equations is fitted to well within
    1%: Zin, the transimpedance and the whole response to VOUT, and R_in at
    10 MHz (the model_rin row's figure)."""
    f, z, h = _ac_case()
    det = mb.detector_values()
    pz, ph, zin_err, tia_err = mb.fit_ac(f, z, h, det)
    assert zin_err < 0.01 and tia_err < 0.01
    s = 2j * np.pi * f
    zk = 1.0 / mc.y_in(mc.AC_KNOWN[0], s)
    assert abs(1 / mb.y_in(pz, 2j * np.pi * 1e7)) == pytest.approx(
        abs(zk[np.argmin(abs(f - 1e7))]), rel=0.02)
    zm = 1.0 / mb.y_in(pz, s)
    tf = mb.to_vout(det, zm, mb.h_tia(ph, s) * (1 - s * pz[1] * zm), s)
    tk = mb.to_vout(det, z, h, s)
    band = (f > 3e6) & (f < 1.5e9)
    assert np.max(np.abs(tf / tk - 1)[band]) < 0.01


def test_fit_ac_high_rin_is_seen():
    """A front end whose loop no longer regulates (the swapped-inputs fault:
    Zin near the bare common gate at every frequency) gives a model R_in far
    above the 25 ohm row."""
    f, _, h = _ac_case()
    s = 2j * np.pi * f
    z = 1.0 / (4.2e-3 + s * 2.4e-12)
    pz, _, _, _ = mb.fit_ac(f, z, h, mb.detector_values())
    assert abs(1 / mb.y_in(pz, 2j * np.pi * 1e7)) > 100


def test_ramp_delay_slow_ramp_limit():
    """A ramp slow against TAU_PRE: y trails od by about slope*tau, so the
    delay is tau + V_X/slope + T_DD."""
    tau, vx, tdd, dv, slope = 0.3e-9, 1e-3, 1e-9, 4e-3, 0.2e6
    d = mb.ramp_delay(tau, vx, tdd, dv, slope, depth=0.03)
    assert d == pytest.approx(tau + vx / slope + tdd, rel=2e-3)


def test_ramp_delay_never_fires():
    assert mb.ramp_delay(0.3e-9, 5e-3, 1e-9, 4e-3, 16e6, depth=8e-3) is None


def test_disc_delays_from_a_run():
    rows = mb.disc_delays(str(CASES / "model_disc_ramps.txt"), 16e6, 0.0084)
    assert [r[0] for r in rows] == [r[1] for r in mc.DISC_RAMPS]
    for (slope, depth, delay, w), d in zip(rows, mc.DISC_DELAYS):
        assert delay == pytest.approx(d, abs=1e-13)
    assert rows[-1][3] == mb.W_PULSE_LIKE


def test_fit_disc_recovers_known_parameters():
    tau, vx, tdd, dv = 0.45e-9, 0.8e-3, 1.0e-9, 4.2e-3
    ramps = [(s_, dep, mb.ramp_delay(tau, vx, tdd, dv, s_, dep), w)
             for s_, dep, w in [(2e6, 0.03, 1), (8e6, 0.03, 1), (32e6, 0.03, 1),
                                (128e6, 0.03, 1), (16e6, 0.0084, 3)]]
    (t2, v2, d2), err = mb.fit_disc(ramps, dv)
    assert err < 1e-13
    assert t2 == pytest.approx(tau, rel=0.02)
    assert v2 == pytest.approx(vx, rel=0.02)
    assert d2 == pytest.approx(tdd, rel=0.01)


def test_fit_bias_recovers_start_and_tau():
    t, i = ym.load_xy(str(CASES / "model_bias_known.txt"))
    t_start, tau, i_end = mb.fit_bias(t, i)
    assert i_end == pytest.approx(mc.BIAS_I, rel=1e-6)
    assert tau == pytest.approx(mc.BIAS_TAU, rel=0.05)
    assert t_start == pytest.approx(mc.BIAS_START, abs=3e-9)


def test_fit_bias_unsettled_run_fails():
    """A supply current still drifting at the run's end has no settled value
    to fit against: the fit fails rather than give a time constant."""
    t, _ = ym.load_xy(str(CASES / "model_bias_known.txt"))
    drifting = np.linspace(1e-6, 1e-4, t.size)
    with pytest.raises(mb.BenchError):
        mb.fit_bias(t, drifting)


def test_missing_block_run_fails():
    with pytest.raises(ym.MeasError):
        mb.disc_delays(str(CASES / "no_such_file.txt"), 16e6, 0.008)


def test_make_deck(tmp_path):
    """As signoff makes a deck: the .lib line and the blocks' includes go,
    the header and netlist come in, the header's and the bench's .params are
    taken out of the deck's own, other includes become absolute."""
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.62\n.temp 125\n")
    dst = tmp_path / "deck.sp"
    mb.make_deck(str(ROOT / "benches" / "model" / "disc.sp"), str(dst), str(header),
                 "/x/cells.spice", {"dv": 0.0042, "vrep": 0.28})
    text = dst.read_text().splitlines()
    assert text[0].startswith("YANTOR model")
    assert text[1] == f".include {header}" and text[2] == ".include /x/cells.spice"
    assert ".param dv=0.0042 vrep=0.28" in text
    assert not any(l.startswith(".lib") for l in text)
    assert not any(l.startswith(".include") and "/ip/" in l for l in text)
    # the deck's own vdd, vrep and dv are gone (its other .params stay)
    assert not any("vdd=1.8" in l or "vrep=0.2845" in l or "dv=0.0039" in l for l in text)
    assert any(l.startswith(".param sa=0.002") for l in text)
    inc = [l for l in text if l.startswith(".include") and "vthdac" in l]
    assert inc and os.path.isabs(inc[0].split()[1]) and os.path.isfile(inc[0].split()[1])


def test_write_params(tmp_path):
    p = tmp_path / "yantor_model_params.svh"
    mb.write_params(str(p), {"g_hf": 12.8e-3, "k_r": 880.0, "dv": 4.2e-3}, "tt")
    text = p.read_text()
    assert "Generated by tools/model_bench.py" in text
    assert "`define YANTOR_MODEL_PARAMS #(" in text
    assert ".G_HF(0.0128)" in text and ".K_R(880)" in text and ".DV(0.0042)" in text


def _model_vvp(tmp_path):
    """The model and its photon bench on the model's own defaults."""
    (tmp_path / "yantor_model_params.svh").write_text("`define YANTOR_MODEL_PARAMS\n")
    return mb.build_model(str(tmp_path))


def test_model_fires_once_at_its_threshold(tmp_path):
    """The model's 1-pe photon at its own maximum-slope level gives one OUT
    pulse 1.5-3 ns after the photon (the transistors: 1.9-2.7 ns over the
    corners); with the threshold far below, none."""
    vvp = _model_vvp(tmp_path)
    row = mb.run_model(vvp, [])[0]
    assert 1.5 < row["tout_ns"] < 3.0 and row["pulses"] == 1
    assert row["edge_level_mv"] < 0 < -row["peak_mv"]
    far = mb.run_model(vvp, ["+dv=1.0"])[0]
    assert far["tout_ns"] == -1 and far["pulses"] == 0
    # the maximum-slope level is where the default threshold sits
    assert -far["edge_level_mv"] == pytest.approx(row["edge_level_mv"] * -1, rel=1e-6)


def test_model_walk_is_monotonic(tmp_path):
    vvp = _model_vvp(tmp_path)
    rows = mb.run_model(vvp, ["+n=4", "+npe0=1", "+npe1=3", "+npe2=10", "+npe3=30"])
    t = [r["tout_ns"] for r in rows]
    assert all(a > b > 0 for a, b in zip(t, t[1:]))


def test_model_wake_and_release_latch(tmp_path):
    """pd high: off, bias error 100%, no crossing; after pd falls the error
    falls below 1% within 1 us; a photon whose HIT is high when mask falls
    makes no OUT edge (D9), a later one does; pd high again: off."""
    vvp = tmp_path / "wake.vvp"
    p = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(CASES / "wake_tb.sv"),
                        str(ROOT / "model" / "yantor_model.sv")], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    p = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=120)
    assert p.returncode == 0, p.stderr
    got = {l.split()[0]: float(l.split()[1]) for l in p.stdout.splitlines()
           if len(l.split()) == 2 and not l.startswith("wake_tb")}
    assert got["err_pd"] == 100 and got["shift_pd"] >= 1e6
    assert got["err_start"] == 100
    assert got["err_1us"] < 1 and abs(got["shift_1us"]) < 50
    assert got["rises_before"] == 0
    assert got["rises_across_mask"] == 0
    assert got["rises_after"] == 1
    assert got["err_off"] == 100 and got["out_off"] == 0
