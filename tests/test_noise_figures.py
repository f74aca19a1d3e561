# Noise figure and share script

import math
import shutil
import subprocess
from pathlib import Path

import pytest

import noise_figures

CASES = Path(__file__).parent / "cases"
CORE = "xdut.xcore"
NFET = "sky130_fd_pr__nfet_01v8"


def write_raw(path, frequency, vectors):
    names = ["frequency", *vectors]
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    for i, f in enumerate(frequency):
        lines.append(f" {i}\t{f:.10e}")
        lines += [f"\t{values[i]:.10e}" for values in vectors.values()]
    path.write_text("\n".join(lines) + "\n")


def sweep():
    return [1e8 * 10 ** (k / 20) for k in range(21)]


def device(instance):
    return f"onoise.m.{CORE}.{instance}.m{NFET}".lower()


NETLIST = f"""* test cell
.subckt jw_core VDD VSS IN P G1 G2 G3 G4 S2 Q G5 OUTI VBQ
X0 P G1 IN VSS {NFET} L=0.15 W=55 nf=11
X7 X G2 VSS VSS {NFET} L=0.3 W=5 nf=1
X8 X G2 VSS VSS {NFET} L=0.3 W=5 nf=1
X9 X G3 VSS VSS {NFET} L=0.3 W=5 nf=1
X10 OUTI G4 VSS VSS {NFET} L=0.3 W=5 nf=1
.ends
"""


def bench_folder(tmp_path, m1_p=0.5, m1_out=0.05, m2_q=0.4, m2_out=0.2):
    """Three runs whose shares are known: each device has a flat density, the rest is 'other'."""
    frequency = sweep()
    for name, m1, m2 in (("out", m1_out, m2_out), ("p", m1_p, 0.01), ("q", 0.01, m2_q)):
        total = 1e-16
        vectors = {
            "inoise_spectrum": [1e-9] * len(frequency),
            "onoise_spectrum": [math.sqrt(total)] * len(frequency),
            device("x0"): [math.sqrt(m1 * total)] * len(frequency),
            device("x7"): [math.sqrt(m2 * total / 2)] * len(frequency),
            device("x8"): [math.sqrt(m2 * total / 2)] * len(frequency),
        }
        write_raw(tmp_path / f"noise_{name}.raw", frequency, vectors)
    (tmp_path / "cells.spice").write_text(NETLIST)
    return tmp_path


def figures(capsys, *argv):
    code = noise_figures.main([str(word) for word in argv])
    printed = capsys.readouterr().out
    values = dict(line.split(" = ") for line in printed.strip().split("\n") if " = " in line)
    return code, {name: float(value) for name, value in values.items()}


@pytest.mark.parametrize("temperature, expected", [(-40, 5.33), (27, 6.13), (85, 6.73)])
def test_matched_6db_pad(tmp_path, capsys, temperature, expected):
    print(f"pad at {temperature} C")
    assert shutil.which("ngspice"), "ngspice is not installed"
    deck = (CASES / "pad_6db.sp").read_text().replace(".param temperature=27", f".param temperature={temperature}")
    (tmp_path / "pad.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "pad.sp"], cwd=tmp_path, check=True, capture_output=True)
    code, values = figures(capsys, "--dir", tmp_path, "--netlist", "none", "--temp", temperature, "--nf-only")
    assert code == 0
    assert values["nf_max_db"] == pytest.approx(expected, abs=0.01)


def test_source_share_uses_290_kelvin(tmp_path):
    frequency = sweep()
    gain = 3.0
    added = 4 * noise_figures.BOLTZMANN * 290 * 50
    raw = {"frequency": frequency, "inoise_spectrum": [math.sqrt(added)] * 21,
           "onoise_spectrum": [gain * math.sqrt(added)] * 21}
    assert noise_figures.noise_figure_db(raw, 50)[0] == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert noise_figures.share(dict(raw, dev=[gain * math.sqrt(added)] * 21), ["dev"], 50) == pytest.approx(0.5)


def test_shares_and_drops(tmp_path, capsys):
    folder = bench_folder(tmp_path)
    code, values = figures(capsys, "--dir", folder, "--netlist", folder / "cells.spice", "--temp", 27, "--m1-width", 55, "--m2-width", 10)
    assert code == 0
    assert values["m1_drop_db"] == pytest.approx(10 * math.log10(0.5 / 0.05), abs=0.01)
    assert values["m2_drop_db"] == pytest.approx(10 * math.log10(0.4 / 0.2), abs=0.01)


def test_noise_figure_without_flicker(tmp_path, capsys):
    print("noise: half of the added noise at 100 MHz is 1/f, so its white noise figure is known")
    frequency = sweep()
    added = 4 * noise_figures.BOLTZMANN * 290 * 50
    gain = 3.0
    # Added noise equal to the source's: NF 3.01 dB; without its 1/f half, 10 log10(1.5)
    flicker = [gain * math.sqrt(added / 2) * (1e8 / f) ** 0.5 for f in frequency]
    vectors = {
        "inoise_spectrum": [math.sqrt(added)] * len(frequency),
        "onoise_spectrum": [gain * math.sqrt(added)] * len(frequency),
        device("x7") + ".1overf": flicker,
    }
    write_raw(tmp_path / "noise_out.raw", frequency, vectors)
    code, values = figures(capsys, "--dir", tmp_path, "--netlist", "none", "--temp", 27, "--nf-only", "--flicker")
    assert code == 0
    assert values["nf_100m_db"] == pytest.approx(10 * math.log10(2), abs=1e-3)
    assert values["nf_100m_white_db"] == pytest.approx(10 * math.log10(1.5), abs=1e-3)


def test_flicker_needs_device_terms(tmp_path, capsys):
    print("noise: --flicker on a run without device terms fails")
    folder = bench_folder(tmp_path)
    code, _ = figures(capsys, "--dir", folder, "--netlist", "none", "--temp", 27, "--nf-only", "--flicker")
    assert code == 1


def test_drop_keeps_its_sign(tmp_path, capsys):
    folder = bench_folder(tmp_path, m1_p=0.05, m1_out=0.5, m2_q=0.2, m2_out=0.4)
    code, values = figures(capsys, "--dir", folder, "--netlist", folder / "cells.spice", "--temp", 27, "--m1-width", 55, "--m2-width", 10)
    assert code == 0
    assert values["m1_drop_db"] == pytest.approx(-10.0, abs=0.01)
    assert values["m2_drop_db"] == pytest.approx(-3.01, abs=0.01)


def test_devices_found_by_terminals(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    assert noise_figures.find_devices(path, "jw_core", gate="G1", ends=("P", "IN")) == [("X0", 55.0)]
    assert noise_figures.find_devices(path, "jw_core", gate="G2", ends=("X", "VSS")) == [("X7", 5.0), ("X8", 5.0)]


EXTRACTED = f"""* extracted test cell
.subckt jw_core VDD VSS IN P G1 G2 G3 G4 S2 Q G5 OUTI VBQ
X0 P G1 IN VSS {NFET} ad=0.725 pd=5.29 as=0.725 ps=5.29 w=27.5 l=0.15
X1 IN G1 P VSS {NFET} ad=0.725 pd=5.29 as=0.725 ps=5.29 w=27.5 l=0.15
X2 x G2 VSS VSS {NFET} ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X3 VSS G2 x VSS {NFET} ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X4 x x x VSS {NFET} ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X5 VSS G3 x VSS {NFET} ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
.ends
"""


def test_extracted_fingers_either_way_round(tmp_path):
    print("noise: extracted fingers with drain and source either way round")
    path = tmp_path / "extracted.spice"
    path.write_text(EXTRACTED)
    m1 = noise_figures.find_devices(path, "jw_core", gate="G1", ends=("P", "IN"))
    m2 = noise_figures.find_devices(path, "jw_core", gate="G2", ends=("X", "VSS"))
    assert noise_figures.total_width(m1, 55, "M1") == ["X0", "X1"]
    assert noise_figures.total_width(m2, 10, "M2") == ["X2", "X3"]
    with pytest.raises(noise_figures.NoiseError):
        noise_figures.total_width(m2, 20, "M2")


def test_wrong_finger_count_fails(tmp_path, capsys):
    folder = bench_folder(tmp_path)
    code, _ = figures(capsys, "--dir", folder, "--netlist", folder / "cells.spice", "--temp", 27, "--m1-width", 55, "--m2-width", 15)
    assert code == 1


def test_second_m1_fails(tmp_path, capsys):
    folder = bench_folder(tmp_path)
    (folder / "cells.spice").write_text(NETLIST.replace("X10 OUTI G4", "X11 P G1 IN VSS sky130_fd_pr__nfet_01v8 W=5\nX10 OUTI G4"))
    code, _ = figures(capsys, "--dir", folder, "--netlist", folder / "cells.spice", "--temp", 27, "--m1-width", 55, "--m2-width", 10)
    assert code == 1


def test_missing_run_fails(tmp_path, capsys):
    folder = bench_folder(tmp_path)
    (folder / "noise_q.raw").unlink()
    code, _ = figures(capsys, "--dir", folder, "--netlist", folder / "cells.spice", "--temp", 27, "--m1-width", 55, "--m2-width", 10)
    assert code == 1


def test_garbled_raw_fails(tmp_path, capsys):
    folder = bench_folder(tmp_path)
    text = (folder / "noise_out.raw").read_text()
    (folder / "noise_out.raw").write_text(text[: len(text) // 2])
    code, _ = figures(capsys, "--dir", folder, "--netlist", folder / "cells.spice", "--temp", 27, "--m1-width", 55, "--m2-width", 10)
    assert code == 1


def test_short_sweep_fails(tmp_path):
    raw = {"frequency": [1e8, 2e8, 3e8, 4e8, 5e8, 6e8]}
    with pytest.raises(noise_figures.NoiseError):
        noise_figures.band_indices(raw["frequency"])


def labelled_run(folder, label, added):
    """A run whose input-referred noise is `added` times the 50 ohm port's own, at each frequency."""
    frequency = [1e8 + 1e7 * k for k in range(91)]
    port = math.sqrt(4 * noise_figures.BOLTZMANN * noise_figures.T0 * 50)
    vectors = {"inoise_spectrum": [port * math.sqrt(a) for a in added],
               "onoise_spectrum": [10 * port * math.sqrt(a) for a in added]}
    write_raw(folder / f"noise_{label}.raw", frequency, vectors)


@pytest.mark.parametrize("rising", [True, False])
def test_labelled_runs(tmp_path, capsys, rising):
    print(f"labelled runs, worst at the {'top' if rising else 'bottom'} of the band")
    ramp = [1 + k / 90 for k in range(91)]
    labelled_run(tmp_path, "minesd", ramp if rising else ramp[::-1])
    labelled_run(tmp_path, "esd", [3.0] * 91)
    code, values = figures(capsys, "--dir", tmp_path, "--netlist", "none", "--temp", 27,
                           "--label", "minesd", "--label", "esd")
    assert code == 0
    assert values["nf_max_db_minesd"] == pytest.approx(10 * math.log10(3), abs=1e-3)
    assert values["nf_worst_mhz_minesd"] == (1000 if rising else 100)
    assert values["nf_max_db_esd"] == pytest.approx(6.0206, abs=1e-3)
    assert "nf_max_db" not in values


def test_missing_labelled_run_fails(tmp_path, capsys):
    print("a labelled run that is not there")
    labelled_run(tmp_path, "minesd", [1.0] * 91)
    code, _ = figures(capsys, "--dir", tmp_path, "--netlist", "none", "--temp", 27,
                      "--label", "minesd", "--label", "esd")
    assert code == 1


def test_garbled_labelled_run_fails(tmp_path, capsys):
    print("a labelled run cut off")
    labelled_run(tmp_path, "esd", [1.0] * 91)
    text = (tmp_path / "noise_esd.raw").read_text()
    (tmp_path / "noise_esd.raw").write_text(text[: len(text) // 2])
    code, _ = figures(capsys, "--dir", tmp_path, "--netlist", "none", "--temp", 27, "--label", "esd")
    assert code == 1


def test_noise_figure_less_the_step(tmp_path, capsys):
    print("low-gain run with a 12 dB step beside it")
    labelled_run(tmp_path, "lo", [7.0] * 91)
    (tmp_path / "step.txt").write_text("step_db = 1.200000e+01\n")
    code, values = figures(capsys, "--dir", tmp_path, "--netlist", "none", "--temp", 27,
                           "--label", "lo", "--minus-step", tmp_path / "step.txt")
    assert code == 0
    assert values["nf_max_db_lo"] == pytest.approx(9.0309, abs=1e-3)
    assert values["nf_minus_step_db_lo"] == pytest.approx(9.0309 - 12.0, abs=1e-3)


@pytest.mark.parametrize("text", ["", "step_db = twelve\n", "step_db = 12\nstep_db = 11\n",
                                  "gain_db = 12\n", "step_db = -12\n"])
def test_step_file_garbled_fails(tmp_path, capsys, text):
    print(f"garbled step file, case {len(text)}")
    labelled_run(tmp_path, "lo", [7.0] * 91)
    (tmp_path / "step.txt").write_text(text)
    code, _ = figures(capsys, "--dir", tmp_path, "--netlist", "none", "--temp", 27,
                      "--label", "lo", "--minus-step", tmp_path / "step.txt")
    assert code == 1


def test_step_file_missing_fails(tmp_path, capsys):
    print("no step file")
    labelled_run(tmp_path, "lo", [7.0] * 91)
    code, _ = figures(capsys, "--dir", tmp_path, "--netlist", "none", "--temp", 27,
                      "--label", "lo", "--minus-step", tmp_path / "step.txt")
    assert code == 1
