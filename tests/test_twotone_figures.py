# Two-tone script

import math

import numpy as np
import pytest

import twotone_figures

STEP = 10e-12


def write_level(path, level, a1=10.0, a3=200.0, delay=0.3e-9, tones=(500e6, 510e6), im_tilt=1.0, swap=False):
    """One level through y = a1 x + a3 x^3 after a delay, the IN pin at half the source as in a match.

    im_tilt scales the product at 2 f2 - f1 against the one at 2 f1 - f2, as a circuit's slope would.
    """
    source = math.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))
    amplitude = source / 2
    time = np.arange(0, 200e-9 + STEP / 2, STEP)
    low, high = sorted(tones)

    def drive(t):
        return amplitude * (np.cos(2 * math.pi * tones[0] * t) + np.cos(2 * math.pi * tones[1] * t + 0.7))

    x = drive(time - delay)
    y = a1 * x + a3 * x ** 3
    if im_tilt != 1.0:
        # Add the extra upper product as its own cosine, in phase with the cubic's
        extra = (im_tilt - 1) * 0.75 * a3 * amplitude ** 3
        phase = 2 * (0.7 if tones[1] == high else 0.0) - (0.0 if tones[1] == high else 0.7)
        y = y + extra * np.cos(2 * math.pi * (2 * high - low) * (time - delay) + phase)
    columns = (time, y, drive(time)) if swap else (time, drive(time), y)
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def expected_iip3(a1, a3):
    """Available power of the source whose IN-pin amplitude is sqrt(4/3 |a1 / a3|), in dBm."""
    amplitude = math.sqrt(4 / 3 * abs(a1 / a3))
    return 10 * math.log10((2 * amplitude) ** 2 / (8 * 50) / 1e-3)


def run(tmp_path, capsys, **kwargs):
    for level in twotone_figures.LEVELS:
        write_level(tmp_path / f"twotone_{level:g}.txt", level, **kwargs)
    status = twotone_figures.main(["--dir", str(tmp_path)])
    return status, read_figures(capsys.readouterr().out)


def read_figures(out):
    """The script's printed figures, {name: value}."""
    return {name: float(value) for name, value in (line.split(" = ") for line in out.split("\n") if " = " in line)}


def test_known_cubic(tmp_path, capsys):
    print("twotone: a cubic of known IIP3")
    status, figures = run(tmp_path, capsys, a3=200.0)
    assert status == 0
    assert figures["iip3_dbm"] == pytest.approx(expected_iip3(10.0, 200.0), abs=0.1)
    assert figures["im3_slope"] == pytest.approx(2.0, abs=0.05)
    assert figures["a3_sign"] == 1
    assert figures["iip3_level_dbm"] == -50


def test_four_times_the_cubic_reads_6_db_lower(tmp_path, capsys):
    print("twotone: a3 four times larger, IIP3 6 dB lower")
    status, figures = run(tmp_path, capsys, a3=800.0)
    assert status == 0
    assert figures["iip3_dbm"] == pytest.approx(expected_iip3(10.0, 200.0) - 6.02, abs=0.1)


def test_compressive_cubic_has_its_sign(tmp_path, capsys):
    print("twotone: a compressive cubic reads the same IIP3 with a3_sign -1")
    status, figures = run(tmp_path, capsys, a3=-200.0)
    assert status == 0
    assert figures["a3_sign"] == -1
    assert figures["iip3_dbm"] == pytest.approx(expected_iip3(10.0, 200.0), abs=0.1)


def test_inverting_gain_keeps_the_sign(tmp_path, capsys):
    print("twotone: an inverting amplifier with a3 of a1's sign reads expansive")
    status, figures = run(tmp_path, capsys, a1=-10.0, a3=-200.0)
    assert status == 0
    assert figures["a3_sign"] == 1


def test_tones_in_either_order(tmp_path, capsys):
    print("twotone: the tones given the other way round")
    status, figures = run(tmp_path, capsys, tones=(510e6, 500e6))
    assert status == 0
    assert figures["iip3_dbm"] == pytest.approx(expected_iip3(10.0, 200.0), abs=0.1)


@pytest.mark.parametrize("tilt", [0.5, 1.5])
def test_unequal_products_are_averaged(tmp_path, capsys, tilt):
    print(f"twotone: upper product {tilt} times the lower")
    status, figures = run(tmp_path, capsys, im_tilt=tilt)
    assert status == 0
    mean = (1 + tilt) / 2
    assert figures["iip3_dbm"] == pytest.approx(expected_iip3(10.0, 200.0) - 10 * math.log10(mean), abs=0.1)


def test_no_cubic_region_fails(tmp_path, capsys):
    print("twotone: IM3 that rises 1 dB per dB is refused")
    for level in twotone_figures.LEVELS:
        # Scale a3 with the level so that IM3 / tone rises only 1 dB per dB
        a3 = 200.0 * 10 ** (-(level + 50) / 20)
        write_level(tmp_path / f"twotone_{level:g}.txt", level, a3=a3)
    assert twotone_figures.main(["--dir", str(tmp_path)]) == 1


def test_a_null_at_the_low_levels_reads_higher(tmp_path, capsys):
    print("twotone: IM3 off its slope between -50 and -45 dBm, read from -45 and -40 dBm")
    for level in twotone_figures.LEVELS:
        a3 = 200.0 * (3.0 if level == -50 else 1.0)
        write_level(tmp_path / f"twotone_{level:g}.txt", level, a3=a3)
    assert twotone_figures.main(["--dir", str(tmp_path)]) == 0
    output = capsys.readouterr()
    assert "iip3_level_dbm = -45.0" in output.out
    assert "passed over -50 to -45 dBm" in output.err


def test_swapped_columns_fail(tmp_path, capsys):
    print("twotone: IN and OUT swapped")
    status, _ = run(tmp_path, capsys, swap=True)
    assert status == 1


def test_missing_file_fails(tmp_path):
    print("twotone: a level's file missing")
    write_level(tmp_path / "twotone_-50.txt", -50)
    write_level(tmp_path / "twotone_-45.txt", -45)
    assert twotone_figures.main(["--dir", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    print("twotone: a garbled file")
    for level in twotone_figures.LEVELS:
        write_level(tmp_path / f"twotone_{level:g}.txt", level)
    path = tmp_path / "twotone_-45.txt"
    path.write_text(path.read_text().replace("e-", "x-", 5))
    assert twotone_figures.main(["--dir", str(tmp_path)]) == 1


def test_one_tone_missing_fails(tmp_path, capsys):
    print("twotone: the upper tone missing")
    for level in twotone_figures.LEVELS:
        write_level(tmp_path / f"twotone_{level:g}.txt", level, tones=(500e6, 600e6))
    assert twotone_figures.main(["--dir", str(tmp_path)]) == 1


def write_fifth(path, level, a1, a3, a5, delay=0.3e-9, tones=(500e6, 510e6)):
    """One level through y = a1 x + a3 x^3 + a5 x^5, the IN pin at half the source."""
    amplitude = math.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10)) / 2
    time = np.arange(0, 200e-9 + STEP / 2, STEP)
    x = amplitude * (np.cos(2 * math.pi * tones[0] * (time - delay)) + np.cos(2 * math.pi * tones[1] * (time - delay) + 0.7))
    drive = amplitude * (np.cos(2 * math.pi * tones[0] * time) + np.cos(2 * math.pi * tones[1] * time + 0.7))
    np.savetxt(path, np.column_stack((time, drive, a1 * x + a3 * x ** 3 + a5 * x ** 5)), fmt="%.12e")


def test_a_cubic_null_reads_the_lowest_intercept(tmp_path, capsys):
    print("twotone: a3 against a5 of the other sign, so IM3's sign flips within the sweep")
    # IM3's cubic and fifth-order parts cancel near 1.3 mV at IN, between -48 and -46 dBm a tone
    for level in twotone_figures.LEVELS:
        write_fifth(tmp_path / f"twotone_{level:g}.txt", level, a1=10.0, a3=20.0, a5=-2.0e6)
    assert twotone_figures.main(["--dir", str(tmp_path)]) == 0
    output = capsys.readouterr()
    figures = read_figures(output.out)
    assert figures["a3_null"] == 1
    intercepts = [figures[f"iip3_at_{abs(level):g}_dbm"] for level in twotone_figures.LEVELS]
    assert figures["iip3_dbm"] == pytest.approx(min(intercepts), abs=1e-3)
    assert figures["iip3_level_dbm"] == -40
    assert "changes sign" in output.err


def test_a_plain_cubic_is_no_null(tmp_path, capsys):
    print("twotone: a plain cubic reports no null")
    status, figures = run(tmp_path, capsys)
    assert status == 0
    assert figures["a3_null"] == 0


def test_a_steep_rise_reads_the_lowest_intercept(tmp_path, capsys):
    print("twotone: a small a3 with a5 of its sign, so IM3 rises faster than 3:1 at every pair")
    # The cubic and fifth-order parts of IM3 are equal near 1.55 mV at IN, about -47 dBm a tone
    for level in twotone_figures.LEVELS:
        write_fifth(tmp_path / f"twotone_{level:g}.txt", level, a1=10.0, a3=-20.0, a5=-2.0e6)
    assert twotone_figures.main(["--dir", str(tmp_path)]) == 0
    output = capsys.readouterr()
    figures = read_figures(output.out)
    assert figures["a3_null"] == 1
    assert figures["a3_sign"] == -1
    assert figures["im3_slope"] > 2.3
    intercepts = [figures[f"iip3_at_{abs(level):g}_dbm"] for level in twotone_figures.LEVELS]
    assert figures["iip3_dbm"] == pytest.approx(min(intercepts), abs=1e-3)
    assert figures["iip3_dbm"] < max(intercepts) - 1
    assert figures["iip3_level_dbm"] == -40
    assert "faster than 3:1" in output.err


def test_a_steep_rise_with_the_levels_listed_high_first(tmp_path, capsys):
    print("twotone: the same steep rise, levels given from the highest down")
    for level in twotone_figures.LEVELS:
        write_fifth(tmp_path / f"twotone_{level:g}.txt", level, a1=10.0, a3=-20.0, a5=-2.0e6)
    levels = [f"{level:g}" for level in sorted(twotone_figures.LEVELS, reverse=True)]
    assert twotone_figures.main(["--dir", str(tmp_path), "--levels", *levels]) == 0
    figures = read_figures(capsys.readouterr().out)
    assert figures["iip3_level_dbm"] == -40
    assert figures["a3_null"] == 1


def test_a_rise_steep_at_one_pair_only_fails(tmp_path, capsys):
    print("twotone: IM3 steep at one pair and shallow at the other is refused")
    for level in twotone_figures.LEVELS:
        # IM3 / tone rises 3 dB per dB from -50 to -45 dBm and 0.5 dB per dB above
        scale = {-50: 10 ** (-5 / 20), -45: 1.0, -40: 10 ** (-7.5 / 20)}[level]
        write_level(tmp_path / f"twotone_{level:g}.txt", level, a3=-200.0 * scale)
    assert twotone_figures.main(["--dir", str(tmp_path)]) == 1
