# AGC switch level

import math

import pytest

import agc_point


def sndr(level, noise, iip3):
    snr = 10 ** ((level - noise) / 10)
    sir = 10 ** (2 * (iip3 - level) / 10)
    return 10 * math.log10(1 / (1 / snr + 1 / sir))


def test_crossing_of_two_modes_12_db_apart():
    print("agc: modes 12 dB apart in noise floor and IIP3")
    level = agc_point.crossing(-110, -10, -98, 2)
    # asymptotes: IM3 of high gain, -20 - 2P, meets the noise of low gain, P + 98
    assert level == pytest.approx(-118 / 3, abs=0.5)
    assert sndr(level, -110, -10) == pytest.approx(sndr(level, -98, 2), abs=0.01)


def test_crossing_moves_with_the_high_gain_iip3():
    print("agc: 6 dB more IIP3 in high gain moves the crossing by 4 dB")
    assert agc_point.crossing(-110, -4, -98, 8) - agc_point.crossing(-110, -10, -98, 2) == pytest.approx(4.0, abs=0.3)


def test_modes_swapped_fail():
    with pytest.raises(agc_point.AgcError):
        agc_point.crossing(-98, 2, -110, -10)


def write_values(path, drop=None, garble=None):
    values = {"nf": 3.3, "iip3_transistors": -9.0, "nf_lo": -4.5, "gain_step": 12.0, "iip3_lo": 2.5,
              "p1db": -20.0, "p1db_lo": -8.7}
    lines = ["row,where,value,unit,netlist", "gain,tt,20.0,dB,schematic"]
    for row, value in values.items():
        for corner in agc_point.CORNERS:
            if (row, corner) == drop:
                continue
            text = "n/a" if (row, corner) == garble else f"{value}"
            lines.append(f"{row},{corner},{text},dB,schematic")
    path.write_text("\n".join(lines) + "\n")


def test_table_from_values(tmp_path, capsys):
    print("agc: a whole values.csv")
    write_values(tmp_path / "values.csv")
    assert agc_point.main([str(tmp_path / "values.csv")]) == 0
    table = capsys.readouterr().out
    tt = [line for line in table.split("\n") if line.startswith("| tt ")][0]
    cells = [cell.strip() for cell in tt.strip("|").split("|")]
    assert cells[1] == "3.30 / 7.50"
    floor = agc_point.KT_DBM_HZ + 60
    assert float(cells[4]) == pytest.approx(agc_point.crossing(floor + 3.3, -9.0, floor + 7.5, 2.5), abs=0.06)


def test_missing_corner_fails(tmp_path):
    write_values(tmp_path / "values.csv", drop=("iip3_lo", "ff_hot"))
    assert agc_point.main([str(tmp_path / "values.csv")]) == 1


def test_garbled_value_fails(tmp_path):
    write_values(tmp_path / "values.csv", garble=("nf", "ss_hot"))
    assert agc_point.main([str(tmp_path / "values.csv")]) == 1


def test_missing_file_fails(tmp_path):
    assert agc_point.main([str(tmp_path / "values.csv")]) == 1
