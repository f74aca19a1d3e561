# Datasheet plot figures

import math
import sys
from pathlib import Path

import pytest

import noise_figures
import plots

CASES = Path(__file__).resolve().parent / "cases" / "plots"
# Git ignores *.raw, so the case keeps its ASCII raw file under another name
NOISE_CASE = "plot_noise_raw.txt"
ROOT = Path(__file__).resolve().parent.parent
TONE = 500e6
VDD = 1.8


def test_matplotlib_not_needed():
    print("plots: the figures import without matplotlib")
    assert "matplotlib.pyplot" not in sys.modules


def test_flicker_corner_of_one_over_f():
    print("plots: 1/f corner of K/f over a white floor")
    frequency = [10 ** (4 + k / 10) for k in range(51)]
    white = [4e-18] * len(frequency)
    flicker = [4e-18 * 3.3e6 / f for f in frequency]
    assert plots.flicker_corner(frequency, flicker, white) == pytest.approx(3.3e6, rel=1e-9)


def test_flicker_corner_takes_the_highest_crossing():
    print("plots: 1/f corner above a dip of the 1/f part")
    frequency = [1e5, 1e6, 1e7, 1e8]
    white = [1.0, 1.0, 1.0, 1.0]
    flicker = [2.0, 0.5, 4.0, 0.25]
    # ln 4 down to ln 0.25 is halfway, so the corner is the geometric mean of 1e7 and 1e8
    assert plots.flicker_corner(frequency, flicker, white) == pytest.approx(math.sqrt(1e15), rel=1e-9)


def test_flicker_corner_absent_or_above():
    print("plots: no 1/f corner, and one above the sweep")
    frequency = [1e5, 1e6, 1e7]
    assert plots.flicker_corner(frequency, [0.1, 0.01, 0.001], [1.0, 1.0, 1.0]) is None
    with pytest.raises(plots.PlotError):
        plots.flicker_corner(frequency, [3.0, 2.0, 1.5], [1.0, 1.0, 1.0])
    with pytest.raises(plots.PlotError):
        plots.flicker_corner([1e6, 1e5, 1e7], [3.0, 2.0, 1.5], [1.0, 1.0, 1.0])


def test_noise_case():
    print("plots: parts, noise figures and 1/f corner of the noise case")
    data = plots.read_noise(CASES, NOISE_CASE)
    assert data["frequency"] == pytest.approx([1e5, 1e6, 1e7, 1e8, 1e9])
    assert data["white"] == pytest.approx([4e-18] * 5, rel=1e-9)
    assert data["flicker"][1] == pytest.approx(8e-18, rel=1e-9)
    assert data["corner_hz"] == pytest.approx(2e6, rel=1e-6)
    assert data["gain_db"][3] == pytest.approx(21.0)
    assert data["port_db"][1] == pytest.approx(-10.0)

    # The port's noise equals the added noise, so F = 2; without the 1/f part at 1 MHz, F = 1 + 1/3
    assert data["nf_db"] == pytest.approx([10 * math.log10(2)] * 5, abs=1e-6)
    assert data["nf_white_db"][1] == pytest.approx(10 * math.log10(4 / 3), abs=1e-6)
    assert data["nf_white_db"][4] == pytest.approx(10 * math.log10(1 + 1 / 1.002), abs=1e-6)


def test_noise_gain_on_another_grid(tmp_path):
    print("plots: a gain run on another grid than the noise run fails")
    (tmp_path / "plot_noise.raw").write_text((CASES / NOISE_CASE).read_text())
    lines = (CASES / "plot_noise_gain.txt").read_text().split("\n")
    (tmp_path / "plot_noise_gain.txt").write_text("\n".join(lines[:1] + lines[2:]))
    with pytest.raises(plots.PlotError, match="different frequencies"):
        plots.read_noise(tmp_path)
    (tmp_path / "plot_noise_gain.txt").unlink()
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_noise(tmp_path)


def test_falls_below_of_a_high_pass():
    print("plots: 3 dB point of a first-order high pass read from 100 MHz down")
    frequency = [10 ** (5 + k / 40) for k in range(161)]
    corner = 10e6
    values = [-10 * math.log10(1 + (corner / f) ** 2) for f in frequency]
    target = values[120] - 3
    expected = corner / math.sqrt(10 ** (-target / 10) - 1)
    assert plots.falls_below(frequency, values, 100e6, 3) == pytest.approx(expected, rel=0.01)
    assert plots.falls_below(frequency, [0.0] * len(frequency), 100e6, 3) is None
    with pytest.raises(plots.PlotError, match="no point"):
        plots.falls_below(frequency, values, 2e9, 3)


def test_noise_without_device_terms(tmp_path):
    print("plots: a noise run without device terms fails")
    text = (CASES / NOISE_CASE).read_text().replace("1overf", "2overf")
    (tmp_path / "plot_noise.raw").write_text(text)
    with pytest.raises(noise_figures.NoiseError, match="no device noise"):
        plots.read_noise(tmp_path)


def test_noise_garbled(tmp_path):
    print("plots: a cut or missing noise run fails")
    text = (CASES / NOISE_CASE).read_text()
    (tmp_path / "plot_noise.raw").write_text(text[: len(text) * 3 // 4])
    with pytest.raises(plots.noise_figures.NoiseError):
        plots.read_noise(tmp_path)
    with pytest.raises(plots.noise_figures.NoiseError, match="no such file"):
        plots.read_noise(tmp_path / "absent")


def test_flicker_above_total(tmp_path):
    print("plots: 1/f terms above the total fail")
    lines = (CASES / NOISE_CASE).read_text().split("\n")
    # The last value of the first point is its total output noise
    first = lines.index("Values:") + 9
    lines[first] = "\t1.0e-10"
    (tmp_path / "plot_noise.raw").write_text("\n".join(lines))
    with pytest.raises(noise_figures.NoiseError, match="more than the total"):
        plots.read_noise(tmp_path)


def test_ac_case():
    print("plots: gain and S11 table")
    data = plots.read_ac(CASES / "plot_ac.txt")
    assert len(data["frequency"]) == 10
    assert data["gain"][4] == pytest.approx(19.0)
    assert data["s11"][-1] == pytest.approx(-9.0)
    assert plots.band_worst(data["frequency"], data["s11"]) == pytest.approx((1e9, -9.0))


def test_ac_garbled(tmp_path):
    print("plots: a gain table with a wrong header, a short row or no file fails")
    lines = (CASES / "plot_ac.txt").read_text().split("\n")
    (tmp_path / "header.txt").write_text("\n".join([" frequency gain"] + lines[1:]))
    with pytest.raises(plots.PlotError, match="columns"):
        plots.read_ac(tmp_path / "header.txt")
    (tmp_path / "short.txt").write_text("\n".join(lines[:4] + [lines[4].rsplit(None, 1)[0]] + lines[5:]))
    with pytest.raises(plots.PlotError, match="expected 3 columns"):
        plots.read_ac(tmp_path / "short.txt")
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_ac(tmp_path / "absent.txt")


def write_compression(folder, small_db=20.0, knee_mv=20.0, levels=plots.compression_figures.PLOT_LEVELS):
    """Tone at IN and a tanh-limited tone at OUT for each level of the compression bench."""
    gain = 10 ** (small_db / 20)
    for level in levels:
        peak = math.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10)) / 2
        rows, step = [], 20e-12
        for n in range(2001):
            t = n * step
            at_in = peak * math.sin(2 * math.pi * TONE * t)
            at_out = knee_mv * 1e-3 * gain * math.tanh(at_in / (knee_mv * 1e-3))
            rows.append(f" {t:.10e}  {at_in:.10e}  {at_out:.10e}")
        (folder / f"compression_{level}.txt").write_text("\n".join(rows) + "\n")


def tanh_p1db(knee_mv):
    """Input level of the tanh stage whose fundamental has fallen by 1 dB, by bisection."""
    def fundamental_ratio(amplitude):
        count = 4000
        total = sum(math.tanh(amplitude * math.sin(2 * math.pi * k / count)) * math.sin(2 * math.pi * k / count)
                    for k in range(count))
        return 2 * total / count / amplitude

    low, high = 0.01, 10.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if fundamental_ratio(middle) > 10 ** (-1 / 20) else (low, middle)
    peak_at_in = low * knee_mv * 1e-3
    return 10 * math.log10((2 * peak_at_in) ** 2 / (8 * 50) / 1e-3)


def test_compression_curve(tmp_path):
    print("plots: gain against level and P1dB of a tanh stage")
    write_compression(tmp_path, small_db=20.0, knee_mv=40.0)
    data = plots.compression_curve(tmp_path)
    assert data["small_db"] == pytest.approx(20.0, abs=0.02)
    assert data["gains"][0] == pytest.approx(20.0, abs=0.02)
    assert data["gains"][-1] < 18.0
    # The sweep's steps are 3 dB near the knee, so the interpolation holds P1dB to a few tenths
    assert data["p1db_dbm"] == pytest.approx(tanh_p1db(40.0), abs=0.3)


def test_compression_missing_level(tmp_path):
    print("plots: a compression run without one level fails")
    write_compression(tmp_path)
    (tmp_path / "compression_-21.txt").unlink()
    with pytest.raises(plots.compression_figures.CompressionError, match="no such file"):
        plots.compression_curve(tmp_path)


def test_compression_curve_low_gain(tmp_path):
    print("plots: low-gain sweep to 0 dBm of a tanh stage")
    levels = plots.LOW_GAIN_PLOT_LEVELS
    assert levels == (-30, -18, -12, -9, -6, -3, 0)
    write_compression(tmp_path, small_db=8.0, knee_mv=150.0, levels=levels)
    data = plots.compression_curve(tmp_path, levels)
    assert data["levels"] == list(levels)
    assert data["small_db"] == pytest.approx(8.0, abs=0.02)
    assert data["p1db_dbm"] == pytest.approx(tanh_p1db(150.0), abs=0.3)

    # The high-gain levels are not the low-gain run's
    with pytest.raises(plots.compression_figures.CompressionError, match="no such file"):
        plots.compression_curve(tmp_path)
    (tmp_path / "compression_0.txt").write_text(" 0.0 1.0\n")
    with pytest.raises(plots.compression_figures.CompressionError, match="expected 3 columns"):
        plots.compression_curve(tmp_path, levels)


def write_wake(path, columns=plots.WAKE_COLUMNS, en_ns=100.0, ready_ns=450.0, out_peak=0.3, in_peak=0.03):
    """A tone at OUT that appears at READY, with EN, BIAS_EN and CLAMP as steps."""
    edges = {"en": en_ns, "bias_en": en_ns + 20, "ready": ready_ns}
    rows, t = [], 0.0
    while t <= 1300e-9:
        ns = t * 1e9
        tone = math.sin(2 * math.pi * TONE * t)
        values = {
            "out": out_peak * tone * (ns >= ready_ns),
            "in": in_peak * tone,
            "clamp": VDD * (en_ns + 20 <= ns < ready_ns),
            **{name: VDD * (ns >= at) for name, at in edges.items()},
        }
        rows.append(" ".join(f"{t:.6e} {values[name]:.6e}" for name in columns))
        t += 50e-12
    path.write_text("\n".join(rows) + "\n")


def test_wake_figures(tmp_path):
    print("plots: wake figures from the six-column run")
    folder = tmp_path
    write_wake(folder / "plot_wake.txt")
    time, values, figures, en = plots.read_wake(folder, VDD)
    assert en == pytest.approx(100e-9, abs=0.1e-9)
    assert figures["ready_ns"] == pytest.approx(350.0, abs=0.1)
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.05)
    assert max(values["clamp"]) == pytest.approx(VDD)


def test_wake_four_columns(tmp_path):
    print("plots: a wake run without CLAMP and BIAS_EN fails")
    write_wake(tmp_path / "plot_wake.txt", columns=("out", "in", "en", "ready"))
    with pytest.raises(plots.wake_figures.WakeError, match="expected 12 columns"):
        plots.read_wake(tmp_path, VDD)


def test_limits_of_the_project():
    print("plots: limits drawn come from the sign-off files")
    bars = plots.limits(ROOT / "signoff/jacana_wake.limits.toml", ROOT / "signoff/jacana_wake.toml")
    assert bars["ac.gain_min_db"] == {"min": 14}
    assert bars["ac.s11_max_db"] == {"max": -8}
    # The stretch row of 3.5 dB is not drawn
    assert bars["noise.nf_max_db"] == {"max": 4.5}
    # The project's -20 dBm row is tighter than the -34 dBm one
    assert bars["compression.p1db_in_dbm"] == {"min": -20}
    every = plots.corners(ROOT / "signoff/jacana_wake.limits.toml")
    assert list(every) == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert every["tt"]["vdd"] == 1.8


@pytest.mark.parametrize("first, second", [(-34, -20), (-20, -34)])
def test_tighter_limit_either_order(tmp_path, first, second):
    print(f"plots: rows at {first} and {second} dBm draw the tighter")
    path = tmp_path / "rows.toml"
    path.write_text(f'[[spec]]\nfigure = "x.p1db"\nmin = {first}\nmax = 5\n\n'
                    f'[[spec]]\nfigure = "x.p1db"\nmin = {second}\nmax = 3\n')
    assert plots.limits(path)["x.p1db"] == {"min": -20, "max": 3}


def test_run_record(tmp_path):
    print("plots: a run without its record fails")
    with pytest.raises(plots.PlotError, match="no record"):
        plots.read_stamp(tmp_path)
    (tmp_path / "run.txt").write_text("run 1b2c606-dirty, 2026-12-23 09:40\n")
    assert plots.read_stamp(tmp_path) == "run 1b2c606-dirty, 2026-12-23 09:40"


def test_ac_low_gain_case():
    print("plots: gain step at 500 MHz from the two modes' tables")
    high = plots.read_ac(CASES / "plot_ac.txt")
    low = plots.read_ac(CASES / "plot_ac_lo.txt")
    assert plots.gain_step(high, low) == pytest.approx(12.4)
    assert plots.gain_step(high, low, 1e9) == pytest.approx(10.9)
    steps = plots.gain_steps({"tt": high, "ss_hot": high}, {"tt": low, "ss_hot": low})
    assert list(steps) == ["tt", "ss_hot"]
    assert steps["ss_hot"] == pytest.approx(12.4)


def test_gain_step_garbled():
    print("plots: a step on different grids, off the grid or at a missing corner fails")
    high = plots.read_ac(CASES / "plot_ac.txt")
    low = plots.read_ac(CASES / "plot_ac_lo.txt")
    shifted = dict(low, frequency=[f + 1e6 for f in low["frequency"]])
    with pytest.raises(plots.PlotError, match="different frequencies"):
        plots.gain_step(high, shifted)
    with pytest.raises(plots.PlotError, match="different frequencies"):
        plots.gain_step(high, {name: values[:-1] for name, values in low.items()})
    with pytest.raises(plots.PlotError, match="no point"):
        plots.gain_step(high, low, 550e6)
    with pytest.raises(plots.PlotError, match="low gain at tt"):
        plots.gain_steps({"tt": high, "ss_hot": high}, {"tt": low})


def test_step_text():
    print("plots: the step's text on the gain plot")
    text = plots.step_text({"tt": 12.44, "ss_cold": 12.85}, (10, 14))
    assert text == "gain step at 500 MHz, high less low gain, limit 10 to 14 dB:\ntt 12.4, ss_cold 12.8 dB"
    assert "limit" not in plots.step_text({"tt": 12.44}, None)


def write_noise_low(folder, step="step_db = 1.2448e+01\n"):
    (folder / "plot_noise_lo.raw").write_text((CASES / NOISE_CASE).read_text())
    (folder / "plot_noise_gain_lo.txt").write_text((CASES / "plot_noise_gain.txt").read_text())
    if step is not None:
        (folder / "step.txt").write_text(step)


def test_noise_low_case(tmp_path):
    print("plots: low-gain noise figure less the step")
    write_noise_low(tmp_path)
    data = plots.read_noise_low(tmp_path)
    assert data["step_db"] == pytest.approx(12.448)
    assert data["nf_db"] == pytest.approx([10 * math.log10(2)] * 5, abs=1e-6)
    assert data["nf_less_step_db"] == pytest.approx([10 * math.log10(2) - 12.448] * 5, abs=1e-6)
    assert data["gain_db"][3] == pytest.approx(21.0)


@pytest.mark.parametrize("step, message", [(None, "no such file"), ("step_db = twelve\n", "not a number"),
                                           ("step_db = 12\nstep_db = 13\n", "expected one"),
                                           ("step_db = -3\n", "not a gain step")])
def test_noise_low_step_garbled(tmp_path, step, message):
    print(f"plots: a low-gain noise run whose step file fails: {message}")
    write_noise_low(tmp_path, step)
    with pytest.raises(noise_figures.NoiseError, match=message):
        plots.read_noise_low(tmp_path)


def test_noise_low_without_its_run(tmp_path):
    print("plots: a low-gain noise run without its raw file or its gain fails")
    write_noise_low(tmp_path)
    (tmp_path / "plot_noise_gain_lo.txt").unlink()
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_noise_low(tmp_path)
    (tmp_path / "plot_noise_lo.raw").unlink()
    with pytest.raises(noise_figures.NoiseError, match="no such file"):
        plots.read_noise_low(tmp_path)


def test_limits_of_the_gain_step():
    print("plots: the low-gain limits drawn come from the sign-off files")
    bars = plots.limits(ROOT / "signoff/jacana_wake.limits.toml", ROOT / "signoff/jacana_wake.toml")
    assert bars["ac.step_db"] == {"min": 10, "max": 14}
    assert bars["ac.s11_lo_max_db"] == {"max": -8}
    assert bars["noise_lo.nf_minus_step_db_lo"] == {"max": 4.5}
    assert bars["compression_lo.p1db_in_dbm"] == {"min": -18}


# ---- drawing: the missing or mismatched inputs fail before matplotlib is loaded, the rest needs it

def ac_curves():
    high = plots.read_ac(CASES / "plot_ac.txt")
    low = plots.read_ac(CASES / "plot_ac_lo.txt")
    return {"tt": high, "ss_hot": high}, {"tt": low, "ss_hot": low}


def noise_curves(tmp_path):
    write_noise_low(tmp_path)
    high = plots.read_noise(CASES, NOISE_CASE)
    low = plots.read_noise_low(tmp_path)
    return {"tt": high, "ss_hot": high}, {"tt": low, "ss_hot": low}


def compression_curves(tmp_path):
    (tmp_path / "high").mkdir()
    (tmp_path / "low").mkdir()
    write_compression(tmp_path / "high", small_db=20.0, knee_mv=40.0)
    write_compression(tmp_path / "low", small_db=8.0, knee_mv=150.0, levels=plots.LOW_GAIN_PLOT_LEVELS)
    high = plots.compression_curve(tmp_path / "high")
    low = plots.compression_curve(tmp_path / "low", plots.LOW_GAIN_PLOT_LEVELS)
    return {"tt": high, "ss_hot": high}, {"tt": low, "ss_hot": low}


def test_draw_missing_mode(tmp_path):
    print("plots: a drawing with a corner missing in one mode fails")
    high, low = ac_curves()
    with pytest.raises(plots.PlotError, match="low gain at tt"):
        plots.draw_ac(high, {"tt": low["tt"]}, 14, -8, (10, 14), "caption", tmp_path / "ac.png")
    high, low = noise_curves(tmp_path)
    with pytest.raises(plots.PlotError, match="high gain at tt, ss_hot"):
        plots.draw_noise(high, {"ss_hot": low["ss_hot"]}, 4.5, 4.5, "caption", tmp_path / "noise.png")
    high, low = compression_curves(tmp_path)
    with pytest.raises(plots.PlotError, match="which high gain does not cover"):
        plots.draw_compression({"tt": high["tt"]}, low, -20, -18, "caption", tmp_path / "compression.png")
    with pytest.raises(plots.PlotError, match="no corner"):
        plots.draw_compression(high, {}, -20, -18, "caption", tmp_path / "compression.png")
    assert not list(tmp_path.glob("*.png"))
    assert "matplotlib.pyplot" not in sys.modules


def test_draw_noise_without_the_step(tmp_path):
    print("plots: a noise drawing given the high-gain run as its low gain fails")
    high, _ = noise_curves(tmp_path)
    with pytest.raises(plots.PlotError, match="without its gain step"):
        plots.draw_noise(high, high, 4.5, 4.5, "caption", tmp_path / "noise.png")
