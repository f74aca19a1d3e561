# Drawing of the datasheet plots, run by `make plots-test` in the plots venv, where matplotlib is

from test_plots import ac_curves, compression_curves, noise_curves
import plots


def test_draw_both_modes(tmp_path):
    print("plots: the three plots of both modes are drawn at their sizes")
    from PIL import Image

    high, low = ac_curves()
    plots.draw_ac(high, low, 14, -8, (10, 14), "caption", tmp_path / "gain_s11.png")
    high, low = noise_curves(tmp_path)
    plots.draw_noise(high, low, 4.5, 4.5, "caption\nsecond line", tmp_path / "noise_figure.png")
    high, low = compression_curves(tmp_path)
    plots.draw_compression(high, low, -20, -18, "caption", tmp_path / "compression.png")
    for name, size in (("gain_s11", (750, 650)), ("noise_figure", (750, 1200)), ("compression", (750, 550))):
        with Image.open(tmp_path / f"{name}.png") as image:
            assert image.size == size
            assert image.mode == "P"
