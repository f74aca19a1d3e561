# Real-number model bench and the model itself

import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

import compression_figures
import edge_figures
import model_bench
import twotone_figures

ROOT = Path(__file__).resolve().parent.parent


# ---- parameters from the transistor runs -----------------------------------------------

def test_soft_limit_gives_the_compression_point():
    print("model: the fitted limit compresses the gain by 1 dB at the given amplitude, either sign of a3")
    a1, amplitude = 10.0, 0.02
    for a3 in (500.0, 0.0, -200.0):
        v_lim = model_bench.soft_limit(a1, a3, amplitude)
        gain = model_bench.tone_gain(amplitude, a1, a3, v_lim)
        assert 20 * math.log10(gain / a1) == pytest.approx(-1.0, abs=1e-3)
    # An expansive cubic needs a lower limit than a compressive one
    assert model_bench.soft_limit(a1, 500.0, amplitude) < model_bench.soft_limit(a1, -200.0, amplitude)


def test_soft_limit_keeps_the_small_signal_cubic():
    print("model: the limit leaves a3 as the small-signal cubic, so IM3 at low levels is a3's")
    a1, a3 = 10.0, 400.0
    v_lim = model_bench.soft_limit(a1, a3, 0.02)
    amplitude = 3e-4
    # The gain of a small tone is a1 + 3/4 a3 A^2 to first order
    gain = model_bench.tone_gain(amplitude, a1, a3, v_lim)
    assert (gain - a1) / (0.75 * a3 * amplitude ** 2) == pytest.approx(1.0, abs=0.02)


def test_soft_limit_is_monotonic():
    print("model: the transfer never folds back, whatever the sign of a3")
    x = np.linspace(0, 1.0, 20001)
    for a3 in (400.0, -2000.0):
        v_lim = model_bench.soft_limit(10.0, a3, 0.02)
        assert np.all(np.diff(model_bench.transfer(x, 10.0, a3, v_lim)) >= -1e-12)


def test_no_limit_where_the_cubic_compresses_enough():
    print("model: a cubic that already loses 1 dB needs no limit")
    assert model_bench.soft_limit(10.0, -20000.0, 0.02) is None


def test_iip3_of_a_pure_cubic():
    print("model: IIP3 of a known cubic from one two-tone run")
    a1, a3, port_to_in = 10.0, -2000.0, 0.5
    amplitude = model_bench.available_to_in(-50, port_to_in)
    tone = a1 * amplitude + 2.25 * a3 * amplitude ** 3
    im3 = 0.75 * abs(a3) * amplitude ** 3
    intercept = math.sqrt(4 / 3 * a1 / abs(a3)) / port_to_in
    iip3 = model_bench.iip3_dbm(abs(tone), im3, amplitude, port_to_in)
    assert iip3 == pytest.approx(10 * math.log10(intercept ** 2 / 400 / 1e-3), abs=0.02)


def test_iip3_needs_both_products():
    print("model: a two-tone run without its third-order product fails")
    with pytest.raises(model_bench.ModelError):
        model_bench.iip3_dbm(1.0, 0.0, 0.01, 0.5)
    with pytest.raises(model_bench.ModelError):
        model_bench.iip3_dbm(0.0, 1e-3, 0.01, 0.5)


def test_available_power_at_the_in_pin():
    print("model: -40 dBm from 50 ohm")
    # 100 nW available from 50 ohm is a 6.325 mV open-circuit amplitude
    assert model_bench.available_to_in(-40, 1.0) == pytest.approx(6.3246e-3, rel=1e-4)
    assert model_bench.available_to_in(-40, 0.5) == pytest.approx(3.1623e-3, rel=1e-4)


def test_amplitude_between_levels():
    print("model: IN amplitude interpolated on the dB scale")
    levels, amplitudes = [-40, -30, -20], [1e-3, 3.1623e-3, 1e-2]
    assert model_bench.amplitude_at(levels, amplitudes, -35) == pytest.approx(1.7783e-3, rel=1e-3)
    with pytest.raises(model_bench.ModelError):
        model_bench.amplitude_at(levels, amplitudes, -10)


def test_gain_from_ac():
    print("model: a1 and the port's transfer from the ac figures")
    a1, port_to_in = model_bench.gain_from_ac({"gain_500m_db": 20.0, "in_500m_db": -6.0206})
    assert a1 == pytest.approx(10.0, rel=1e-6)
    assert port_to_in == pytest.approx(0.5, rel=1e-4)
    with pytest.raises(model_bench.ModelError):
        model_bench.gain_from_ac({"gain_500m_db": 20.0})
    with pytest.raises(model_bench.ModelError):
        model_bench.gain_from_ac({"gain_500m_db": 20.0, "in_500m_db": 1.0})


def test_low_gain_from_ac():
    print("model: the low-gain a1 and port transfer from their own figures, not the high-gain ones")
    figures = {"gain_500m_db": 20.0, "in_500m_db": -6.0206, "gain_lo_500m_db": 8.0, "in_lo_500m_db": -5.0}
    a1, port_to_in = model_bench.gain_from_ac(figures, "_lo")
    assert a1 == pytest.approx(10 ** 0.4, rel=1e-6)
    assert port_to_in == pytest.approx(10 ** -0.25, rel=1e-6)
    with pytest.raises(model_bench.ModelError):
        model_bench.gain_from_ac({"gain_500m_db": 20.0, "in_500m_db": -6.0, "gain_lo_500m_db": 8.0}, "_lo")


def test_ac_deck_prints_the_low_gain_port_transfer():
    print("model: the ac deck gets its low-gain IN figure once")
    text = model_bench.ac_deck(ROOT, "header.spice", "cells.spice")
    assert text.count("meas ac in_lo_500m_db find vdb(in) at=500meg") == 1
    assert text.index("gain_lo_500m_db") < text.index("in_lo_500m_db")


# ---- one mode's a3 and limit from synthetic transistor runs ----------------------------

def cubic_runs(folder, a1, a3, v_lim, port_to_in, tone_levels, compression_levels):
    """Two-tone and compression wrdata files of a transfer with known coefficients."""
    tones, compression = [], []
    for level in tone_levels:
        source = math.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))
        time = np.arange(0, 120e-9 + 1e-15, 20e-12)
        at_in = port_to_in * source * (np.sin(2 * math.pi * 500e6 * time) + np.sin(2 * math.pi * 510e6 * time))
        out = model_bench.transfer(at_in, a1, a3, v_lim)
        path = folder / f"twotone_{level:g}.txt"
        np.savetxt(path, np.column_stack([time, at_in, out]))
        tones.append((level, path))
    for level in compression_levels:
        source = math.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))
        time = np.arange(0, 40e-9 + 1e-15, 20e-12)
        at_in = port_to_in * source * np.sin(2 * math.pi * 500e6 * time)
        out = model_bench.transfer(at_in, a1, a3, v_lim)
        path = folder / f"compression_{level}.txt"
        np.savetxt(path, np.column_stack([time, at_in, out]))
        compression.append(path)
    return tones, compression


LOW_TONES = (-30, -25, -20)
LOW_LEVELS = (-30, -12, -9, -6)


@pytest.mark.parametrize("a3", [-15.0, 15.0])
def test_fit_mode_recovers_a_known_transfer(tmp_path, a3):
    print(f"model: a3 = {a3:g} and the limit of one mode recovered from its runs")
    a1, v_lim, port_to_in = 2.5, 0.3, 0.5
    tones, compression = cubic_runs(tmp_path, a1, a3, v_lim, port_to_in, LOW_TONES, LOW_LEVELS)
    fitted_a3, fitted_limit, run = model_bench.fit_mode(a1, tones, compression, LOW_LEVELS)
    assert fitted_a3 == pytest.approx(a3, rel=0.05)
    # P1dB falls between -9 and -6 dBm and is interpolated in dB, so the limit is found within 10 %
    assert -9 < run["p1db"] < -6
    assert fitted_limit == pytest.approx(v_lim, rel=0.1)
    assert run["tran_gain_db"] == pytest.approx(20 * math.log10(a1), abs=0.05)
    assert [reading["level"] for reading in run["twotone"]] == list(LOW_TONES)


def test_fit_mode_needs_every_run(tmp_path):
    print("model: a missing or garbled run of one mode fails the fit")
    tones, compression = cubic_runs(tmp_path, 2.5, -15.0, 0.3, 0.5, LOW_TONES, LOW_LEVELS)
    compression[2].unlink()
    with pytest.raises(compression_figures.CompressionError):
        model_bench.fit_mode(2.5, tones, compression, LOW_LEVELS)
    tones, compression = cubic_runs(tmp_path, 2.5, -15.0, 0.3, 0.5, LOW_TONES, LOW_LEVELS)
    tones[0][1].write_text("0 1e-3\n")
    with pytest.raises(twotone_figures.TwoToneError):
        model_bench.fit_mode(2.5, tones, compression, LOW_LEVELS)


# ---- switching time from the gain_edge runs --------------------------------------------

def write_edge(path, before, after, tau, rising, vdd=1.8, edge=200e-9, end=400e-9, step=40e-12):
    """A 500 MHz tone whose amplitude moves from before to after with time constant tau at the edge."""
    time = np.arange(0, end + 1e-15, step)
    envelope = np.where(time < edge, before, after + (before - after) * np.exp(-(time - edge) / tau))
    control = np.where((time >= edge) == rising, vdd, 0.0)
    np.savetxt(path, np.column_stack([time, envelope * np.sin(2 * math.pi * 500e6 * time), control]))


def test_switching_time_is_the_longer_edge(tmp_path):
    print("model: t_switch is the longer of the two settlings, with each step's sign")
    down, up = tmp_path / "edge_down.txt", tmp_path / "edge_up.txt"
    write_edge(down, 0.4, 0.1, 5e-9, rising=True)
    write_edge(up, 0.1, 0.4, 10e-9, rising=False)
    up_ns, _ = edge_figures.settling(up, lower=False)
    t_switch, step_down, step_up = model_bench.switching_time(down, up)
    # Up: within 1 dB once 0.3 exp(-t / tau) < 0.4 (1 - 10^(-1/20)), about 3.3 time constants
    assert t_switch == pytest.approx(up_ns)
    assert t_switch == pytest.approx(10 * math.log(0.3 / (0.4 * (1 - 10 ** (-1 / 20)))), abs=2.5)
    assert step_down == pytest.approx(12.04, abs=0.1)
    assert step_up == pytest.approx(12.04, abs=0.1)
    # Twice the slower time constant reads about twice the time
    write_edge(up, 0.1, 0.4, 20e-9, rising=False)
    assert model_bench.switching_time(down, up)[0] == pytest.approx(2 * t_switch, abs=4)
    # The down edge is taken when it is the slower one
    write_edge(down, 0.4, 0.1, 30e-9, rising=True)
    assert model_bench.switching_time(down, up)[0] == pytest.approx(edge_figures.settling(down, lower=True)[0])


def test_switching_time_refuses_swapped_or_missing_runs(tmp_path):
    print("model: swapped edge files and a missing one fail")
    down, up = tmp_path / "edge_down.txt", tmp_path / "edge_up.txt"
    write_edge(down, 0.4, 0.1, 5e-9, rising=True)
    write_edge(up, 0.1, 0.4, 10e-9, rising=False)
    with pytest.raises(edge_figures.EdgeError):
        model_bench.switching_time(up, down)
    with pytest.raises(edge_figures.EdgeError):
        model_bench.switching_time(down, tmp_path / "none.txt")
    up.write_text("0 0.1\n")
    with pytest.raises(edge_figures.EdgeError):
        model_bench.switching_time(down, up)


# ---- levels of the swept decks ----------------------------------------------------------

def test_deck_levels(tmp_path):
    print("model: levels read from a deck's foreach line")
    assert model_bench.deck_levels("bench/twotone_lo.sp", ROOT) == [-30, -25]
    assert set(model_bench.LOW_GAIN_LIMIT_LEVELS) <= set(model_bench.deck_levels("bench/compression_lo.sp", ROOT))
    deck = tmp_path / "bench.sp"
    deck.write_text("* title\n.control\nforeach dbm -30 -25.5 -20\nend\n.endc\n")
    assert model_bench.deck_levels(deck.name, tmp_path) == [-30, -25.5, -20]
    for text in ("* title\ntran 1n 10n\n", "* title\nforeach dbm -30 -20\nforeach dbm -10\n",
                 "* title\nforeach dbm -20 -30\n", "* title\nforeach dbm -30 -2.0.5\n"):
        deck.write_text(text)
        with pytest.raises(model_bench.ModelError):
            model_bench.deck_levels(deck.name, tmp_path)
    with pytest.raises(model_bench.ModelError):
        model_bench.deck_levels("missing.sp", tmp_path)


# ---- noise at the IN pin ---------------------------------------------------------------

def test_noise_reference_at_the_in_pin():
    print("model: noise densities referred to the IN pin")
    port = math.sqrt(4 * model_bench.BOLTZMANN * model_bench.T0 * 50)
    a1, port_gain = 10.0, 5.0            # IN to OUT, and the port's open-circuit voltage to OUT
    onoise = 2 * port * port_gain         # amplifier's own output noise: twice the port's share
    inoise = onoise / port_gain
    vn_in, port_at_in, total = model_bench.noise_reference(onoise, inoise, a1)
    assert vn_in == pytest.approx(onoise / a1, rel=1e-9)
    assert port_at_in == pytest.approx(port * port_gain / a1, rel=1e-9)
    assert total == pytest.approx(math.sqrt(5) * port * port_gain, rel=1e-9)
    # The model's output from these densities is .noise's total
    assert a1 * math.hypot(vn_in, port_at_in) == pytest.approx(total, rel=1e-9)


def test_a_factor_of_two_in_the_reference_reads_6_db():
    print("model: noise referred through half the gain is caught")
    port = math.sqrt(4 * model_bench.BOLTZMANN * model_bench.T0 * 50)
    a1, port_gain = 10.0, 5.0
    onoise = 2 * port * port_gain
    vn_in, port_at_in, total = model_bench.noise_reference(onoise, onoise / port_gain, a1)
    # Both densities referred through a1 / 2 double the model's output noise
    wrong = a1 * math.hypot(2 * vn_in, 2 * port_at_in)
    difference = model_bench.noise_difference_db(wrong, total)
    assert difference == pytest.approx(6.0206, abs=1e-3)
    assert difference > 0.5
    assert model_bench.noise_difference_db(total, 2 * total) == pytest.approx(6.0206, abs=1e-3)


def test_density_of_white_noise():
    print("model: density of a sampled white sequence")
    step = 50e-12
    sigma = 1e-3
    samples = np.random.default_rng(7).normal(0, sigma, 1 << 20)
    expected = sigma * math.sqrt(2 * step)      # one-sided, spread over 0 to 1 / (2 step)
    assert model_bench.psd_at(samples, step, 500e6, 400e6) == pytest.approx(expected, rel=0.03)
    assert model_bench.psd_at(2 * samples, step, 500e6, 400e6) == pytest.approx(2 * expected, rel=0.03)


def test_density_needs_a_long_record():
    print("model: a short noise record fails")
    with pytest.raises(model_bench.ModelError):
        model_bench.psd_at(np.zeros(1000), 50e-12, 500e6, 100e6)


def test_samples_missing_or_garbled(tmp_path):
    print("model: missing and garbled sample files fail")
    with pytest.raises(model_bench.ModelError):
        model_bench.read_samples(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1.0e-3\nnan\n2.0e-3\n")
    with pytest.raises(model_bench.ModelError):
        model_bench.read_samples(garbled)
    words = tmp_path / "words.txt"
    words.write_text("1.0e-3\nnoise\n")
    with pytest.raises(model_bench.ModelError):
        model_bench.read_samples(words)


# ---- wake timing from the hold sweep ---------------------------------------------------

def hold(hold_ns, settled_after_clamp_ns):
    """(hold, CLAMP fall, READY, settled) in seconds, BIAS_EN at 100 ns, READY 2 ns after CLAMP."""
    clamp = (100 + hold_ns) * 1e-9
    settled = None if settled_after_clamp_ns is None else clamp + settled_after_clamp_ns * 1e-9
    return (hold_ns * 1e-9, clamp, clamp + 2e-9, settled)


def test_settled_in_time_at_one_period():
    print("model: a tone settled one period after READY, with rounding either way")
    ready = 531.38e-9
    assert model_bench.settled_in_time(ready, ready + 2e-9 + 1.4e-21)
    assert model_bench.settled_in_time(ready, ready + 2e-9 - 1.4e-21)
    assert not model_bench.settled_in_time(ready, ready + 4e-9)
    assert not model_bench.settled_in_time(ready, None)


def test_wake_timing_in_both_orders():
    print("model: settle and release times from a sweep, in either order")
    sweep = [hold(31.25, 300), hold(62.52, 1.5), hold(218.75, 2.0), hold(312.5, 1.0)]
    for holds in (sweep, sweep[::-1]):
        settle, release, early, good = model_bench.wake_timing(holds)
        # The hold as the sequencer sets it, two whole cycles
        assert settle == pytest.approx(62.5e-9)
        assert release == pytest.approx(2.0e-9)
        assert early == pytest.approx(331.25e-9)
        assert good == [False, True, True, True]


def test_wake_timing_takes_the_last_unsettled_hold():
    print("model: a settled short hold below an unsettled one does not count")
    holds = [hold(31.25, 1.0), hold(62.5, 200), hold(218.75, 1.5), hold(312.5, 1.0)]
    settle, release, early, _ = model_bench.wake_timing(holds)
    assert settle == pytest.approx(218.75e-9)
    assert release == pytest.approx(1.5e-9)
    assert early == pytest.approx(262.5e-9)


def test_wake_timing_when_every_hold_is_early():
    print("model: the settle time from the longest hold when every hold is released early")
    holds = [hold(31.25, 600), hold(468.75, 86)]
    for order in (holds, holds[::-1]):
        settle, release, early, good = model_bench.wake_timing(order)
        # BIAS_EN to the settled tone, less one tone period of release
        assert settle == pytest.approx((468.75 + 86 - 2) * 1e-9)
        assert release == pytest.approx(2e-9)
        assert early == pytest.approx(631.25e-9)
        assert good == [False, False]


def test_early_time_never_below_settle_and_release():
    print("model: with no early hold the early time is the settle time plus the release")
    settle, release, early, _ = model_bench.wake_timing([hold(62.5, 1.5), hold(312.5, 1.0)])
    assert early == pytest.approx(settle + release)


def test_wake_timing_fails_when_the_longest_hold_never_settles():
    print("model: a tone that never settles fails")
    with pytest.raises(model_bench.ModelError):
        model_bench.wake_timing([hold(31.25, 1.0), hold(312.5, None)])
    with pytest.raises(model_bench.ModelError):
        model_bench.wake_timing([hold(312.5, 1.0)])


# ---- decks -----------------------------------------------------------------------------

def test_deck_edits_must_match_once(tmp_path):
    print("model: a deck edit that misses fails")
    deck = tmp_path / "bench.sp"
    deck.write_text("* title\n.include $ROOT/build/netlist/x.spice\nr1 a 0 1k\ntran 10p 1.3u 0 20p\n")
    text = model_bench.make_deck(deck.name, tmp_path, "header.spice", "cells.spice",
                                 [(r"^tran 10p 1\.3u 0 20p$", "tran 10p 800n 0 20p")])
    assert "tran 10p 800n 0 20p" in text
    assert "build/netlist" not in text
    assert text.index("header.spice") < text.index("r1 a 0 1k")
    with pytest.raises(model_bench.ModelError):
        model_bench.make_deck(deck.name, tmp_path, "header.spice", "cells.spice", [(r"^ac lin", "ac dec")])
    with pytest.raises(model_bench.ModelError):
        model_bench.make_deck("missing.sp", tmp_path, "header.spice", "cells.spice")


def test_level_decks_one_level_each(tmp_path):
    print("model: a swept deck split into one run a level")
    deck = tmp_path / "bench.sp"
    deck.write_text("* title\n.control\nforeach dbm -40 -34 -30\n  tran 40p 150n\nend\n.endc\n")
    runs = model_bench.level_decks(deck.name, tmp_path, "header.spice", "cells.spice", (-40, -30), "compression", tmp_path)
    assert [folder.name for folder, _ in runs] == ["compression_-40", "compression_-30"]
    assert "foreach dbm -30\n" in runs[1][1] and "-34" not in runs[1][1]
    deck.write_text("* title\n.control\ntran 40p 150n\n.endc\n")
    with pytest.raises(model_bench.ModelError):
        model_bench.level_decks(deck.name, tmp_path, "header.spice", "cells.spice", (-40,), "compression", tmp_path)


def test_wake_deck_stop_edit(tmp_path):
    print("model: the wake decks' stop time is edited once")
    for name in model_bench.MODEL_WAKES:
        deck, library, count = model_bench.WAKE_RUNS[name]
        text = model_bench.make_deck(deck, ROOT, "header.spice", "cells.spice",
                                     model_bench.wake_edits(ROOT, library, count, "800n"))
        assert "\ntran 10p 800n 0 40p\n" in text
    assert set(model_bench.SEQ_WAKES) <= set(model_bench.MODEL_WAKES)


def fake_ngspice(folder, monkeypatch):
    """An ngspice on PATH that fails in a folder named bad, and otherwise logs and exits 0."""
    tool = folder / "bin"
    tool.mkdir()
    script = tool / "ngspice"
    script.write_text('#!/bin/sh\ncase "$PWD" in */bad) echo "run failed"; exit 3;; esac\necho "run ok"\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool}:{os.environ['PATH']}")


def test_run_decks_runs_every_deck(tmp_path, monkeypatch):
    print("model: every deck runs once, two at a time")
    fake_ngspice(tmp_path, monkeypatch)
    runs = [(tmp_path / f"run{k}", f"* deck {k}\n") for k in range(5)]
    model_bench.run_decks(runs, 2)
    for folder, deck in runs:
        assert (folder / "run.sp").read_text() == deck
        assert (folder / "run.log").read_text() == "run ok\n"


def test_run_decks_fails_on_a_failed_run(tmp_path, monkeypatch):
    print("model: a run that exits with an error fails the bench, whichever slot it held")
    fake_ngspice(tmp_path, monkeypatch)
    runs = [(tmp_path / "first", "* a\n"), (tmp_path / "bad", "* b\n"), (tmp_path / "last", "* c\n")]
    with pytest.raises(model_bench.ModelError, match="status 3"):
        model_bench.run_decks(runs, 2)


def test_printed_figures():
    print("model: figures printed by ngspice")
    figures = model_bench.printed("gain_500m_db        =  2.056700e+01\nnoise at 500 MHz\nsleep_ua = 1.5e-03\n")
    assert figures == {"gain_500m_db": 20.567, "sleep_ua": 1.5e-3}
    with pytest.raises(model_bench.ModelError):
        model_bench.figure(figures, "active_ma", "supply")


# ---- the model in Icarus ---------------------------------------------------------------

PARAMS = {"a1": 10.0, "a3": -2000.0, "v_lim_v": 1e3, "a1_lo": 2.5, "a3_lo": -50.0, "v_lim_lo_v": 1e3, "t_switch_ns": 30.0,
          "vn_in_v_rthz": 1e-9, "i_on_a": 12e-3, "i_off_a": 2e-9, "t_settle_ns": 62.5, "t_release_ns": 2.0, "t_early_ns": 400.0}


@pytest.fixture(scope="module")
def programs(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    folder = tmp_path_factory.mktemp("model")
    return folder, model_bench.build_model(folder, ROOT, noise=True), model_bench.build_model(folder, ROOT, noise=False)


def write(folder, params):
    model_bench.write_params(folder / "jw_lna_rnm.params", params, {name: "test" for name in params})


def test_model_gain_and_iip3(programs):
    print("model: gain and IIP3 of the model against its equation")
    folder, _, quiet = programs
    write(folder, PARAMS)
    gain = model_bench.run_model(folder, quiet, mode="gain", amp_v=1e-3, clamp_ns=80, start_ns=120)
    assert gain["out_500m_v"] / gain["in_amplitude_v"] == pytest.approx(10.0, rel=1e-3)
    assert gain["supply_a"] == pytest.approx(12e-3)
    amplitude = 5e-3
    tones = model_bench.run_model(folder, quiet, mode="twotone", amp_v=amplitude, clamp_ns=80, start_ns=120)
    im3 = 0.75 * 2000 * amplitude ** 3
    assert tones["out_490m_v"] == pytest.approx(im3, rel=0.02)
    assert tones["out_520m_v"] == pytest.approx(im3, rel=0.02)
    intercept = math.sqrt(4 / 3 * 10 / 2000)
    iip3 = model_bench.iip3_dbm((tones["out_500m_v"] + tones["out_510m_v"]) / 2,
                                (tones["out_490m_v"] + tones["out_520m_v"]) / 2, amplitude, 1.0)
    assert iip3 == pytest.approx(10 * math.log10(intercept ** 2 / 400 / 1e-3), abs=0.1)


def test_model_low_gain_and_iip3(programs):
    print("model: in low gain the model follows a1_lo and a3_lo")
    folder, _, quiet = programs
    write(folder, PARAMS)
    gain = model_bench.run_model(folder, quiet, mode="gain", gain_lo=1, amp_v=1e-3, clamp_ns=80, start_ns=120)
    assert gain["out_500m_v"] / gain["in_amplitude_v"] == pytest.approx(2.5, rel=1e-3)
    amplitude = 20e-3
    tones = model_bench.run_model(folder, quiet, mode="twotone", gain_lo=1, amp_v=amplitude, clamp_ns=80, start_ns=120)
    assert tones["out_490m_v"] == pytest.approx(0.75 * 50 * amplitude ** 3, rel=0.02)
    iip3 = model_bench.iip3_dbm((tones["out_500m_v"] + tones["out_510m_v"]) / 2,
                                (tones["out_490m_v"] + tones["out_520m_v"]) / 2, amplitude, 1.0)
    assert iip3 == pytest.approx(10 * math.log10(4 / 3 * 2.5 / 50 / 400 / 1e-3), abs=0.1)


@pytest.mark.parametrize("lo_before", [0, 1])
def test_model_gain_follows_gain_lo_after_t_switch(programs, lo_before):
    print(f"model: a GAIN_LO edge from {lo_before} moves the gain t_switch later, not before")
    folder, _, quiet = programs
    amplitude, old, new = 1e-3, (10.0, 2.5)[lo_before], (2.5, 10.0)[lo_before]
    for t_switch in (30.0, 60.0):
        write(folder, dict(PARAMS, t_switch_ns=t_switch))
        result = model_bench.run_model(folder, quiet, mode="switch", gain_lo=lo_before, amp_v=amplitude,
                                       clamp_ns=80, edge_ns=600, stop_ns=800)
        assert result["out_before_v"] == pytest.approx(old * amplitude, rel=1e-3)
        assert result["out_after_v"] == pytest.approx(new * amplitude, rel=1e-3)
        # Amplitudes are read on whole 2 ns periods from the edge
        assert t_switch <= result["switch_ns"] < t_switch + 2.0 + 1e-6
    write(folder, dict(PARAMS, t_switch_ns=0.0))
    result = model_bench.run_model(folder, quiet, mode="switch", gain_lo=lo_before, amp_v=amplitude,
                                   clamp_ns=80, edge_ns=600, stop_ns=700)
    assert result["switch_ns"] == pytest.approx(0.0)


def test_model_noise_density(programs):
    print("model: output noise density is a1 vn_in")
    folder, noisy, _ = programs
    write(folder, PARAMS)
    model_bench.run_model(folder, noisy, mode="noise", noise_v=0.0, seed=3, samples=1 << 16,
                          out="noise.txt", clamp_ns=80, start_ns=120)
    density = model_bench.psd_at(model_bench.read_samples(folder / "noise.txt"), 50e-12, 500e6, 400e6)
    assert density == pytest.approx(10.0 * 1e-9, rel=0.05)


def test_model_flags_an_early_release(programs):
    print("model: CLAMP released before the settle time, then after it")
    folder, _, quiet = programs
    write(folder, PARAMS)
    early = model_bench.run_model(folder, quiet, mode="edges", bias_ns=100, clamp_ns=131.25, stop_ns=600)
    assert early["early"] == 1
    assert early["ok_ns"] == pytest.approx(100 + 400, abs=0.1)
    before = model_bench.run_model(folder, quiet, mode="edges", bias_ns=100, clamp_ns=50, stop_ns=600)
    assert before["early"] == 1
    assert before["ok_ns"] == pytest.approx(100 + 400, abs=0.1)
    late = model_bench.run_model(folder, quiet, mode="edges", bias_ns=100, clamp_ns=200, stop_ns=400)
    assert late["early"] == 0
    assert late["ok_ns"] == pytest.approx(202.0, abs=0.1)


def test_model_output_saturates(programs):
    print("model: a large input saturates the output and does not fold it back")
    folder, _, quiet = programs
    write(folder, PARAMS)
    peak = math.sqrt(10.0 / (3 * 2000.0))
    large = model_bench.run_model(folder, quiet, mode="gain", amp_v=10 * peak, clamp_ns=80, start_ns=120)
    # A clipped sine of peak 2/3 a1 v_peak has a fundamental near 0.85 a1 v_peak
    assert 0.7 * 10 * peak < large["out_500m_v"] < 10 * peak


def test_model_limit_matches_its_equation(programs):
    print("model: the Icarus model loses 1 dB at the amplitude its limit was fitted to")
    folder, _, quiet = programs
    a1, a3, amplitude = 10.0, 400.0, 0.02
    write(folder, dict(PARAMS, a3=a3, v_lim_v=model_bench.soft_limit(a1, a3, amplitude)))
    tone = model_bench.run_model(folder, quiet, mode="gain", amp_v=amplitude, clamp_ns=80, start_ns=120)
    assert 20 * math.log10(tone["out_500m_v"] / tone["in_amplitude_v"] / a1) == pytest.approx(-1.0, abs=0.05)


def test_early_disagreements():
    print("model: disagreements on an early release, each way")
    settled = {"ready": 300e-9, "settled": 302e-9}
    late = {"ready": 100e-9, "settled": 460e-9}
    assert not model_bench.early_disagrees("settled", settled, False, 302e-9)
    assert model_bench.early_disagrees("settled", settled, True, 302e-9)
    assert not model_bench.early_disagrees("late", late, True, 460e-9)
    assert model_bench.early_disagrees("late", late, False, 460e-9)
    # Flagged, but the model's gain comes 100 ns before the transistors'
    assert model_bench.early_disagrees("late", late, True, 360e-9)


def test_model_refuses_a_bad_parameter_file(programs):
    print("model: missing, unknown and garbled parameters stop the model")
    folder, _, quiet = programs
    short = dict(PARAMS)
    del short["a3"]
    write(folder, short)
    with pytest.raises(model_bench.ModelError):
        model_bench.run_model(folder, quiet, mode="gain", amp_v=1e-3, clamp_ns=80, start_ns=120)
    write(folder, {name: value for name, value in PARAMS.items() if name != "v_lim_v"})
    with pytest.raises(model_bench.ModelError):
        model_bench.run_model(folder, quiet, mode="gain", amp_v=1e-3, clamp_ns=80, start_ns=120)
    write(folder, dict(PARAMS, nf_db=3.0))
    with pytest.raises(model_bench.ModelError):
        model_bench.run_model(folder, quiet, mode="gain", amp_v=1e-3, clamp_ns=80, start_ns=120)
    write(folder, dict(PARAMS, t_early_ns=10.0))
    with pytest.raises(model_bench.ModelError):
        model_bench.run_model(folder, quiet, mode="gain", amp_v=1e-3, clamp_ns=80, start_ns=120)
    for name in ("a1_lo", "a3_lo", "v_lim_lo_v", "t_switch_ns"):
        write(folder, {key: value for key, value in PARAMS.items() if key != name})
        with pytest.raises(model_bench.ModelError):
            model_bench.run_model(folder, quiet, mode="gain", gain_lo=1, amp_v=1e-3, clamp_ns=80, start_ns=120)
    for bad in ({"a1_lo": 0.0}, {"v_lim_lo_v": -1.0}, {"t_switch_ns": -5.0}):
        write(folder, dict(PARAMS, **bad))
        with pytest.raises(model_bench.ModelError):
            model_bench.run_model(folder, quiet, mode="gain", gain_lo=1, amp_v=1e-3, clamp_ns=80, start_ns=120)
    (folder / "jw_lna_rnm.params").write_text("a1 ten\n")
    with pytest.raises(model_bench.ModelError):
        model_bench.run_model(folder, quiet, mode="gain", amp_v=1e-3, clamp_ns=80, start_ns=120)
    (folder / "jw_lna_rnm.params").unlink()
    with pytest.raises(model_bench.ModelError):
        model_bench.run_model(folder, quiet, mode="gain", amp_v=1e-3, clamp_ns=80, start_ns=120)
