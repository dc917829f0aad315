"""Picture of the drawn first integrator, from its GDS, as a PNG."""

import argparse
import os
import tempfile
from pathlib import Path

import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    options = parser.parse_args()
    if not Path(options.gds).exists():
        raise SystemExit(f"plot_layout: {options.gds} is missing (make layout)")

    # Draw with the kit's layer colours, every level of the hierarchy
    print(f"reading {options.gds}", flush=True)
    view = lay.LayoutView()
    view.load_layout(options.gds)
    colours = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if colours.exists():
        view.load_layer_props(str(colours))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    with tempfile.TemporaryDirectory() as folder:
        picture = Path(folder) / "layout.png"
        view.save_image(str(picture), 600, 680)
        image = mpimg.imread(picture)

    figure = plt.figure(figsize=(6.0, 7.1), dpi=100)
    axis = figure.add_axes((0, 0, 1, 0.95))
    axis.imshow(image)
    axis.axis("off")
    figure.suptitle(options.title, fontsize=9)
    figure.savefig(options.png)
    print(f"wrote {options.png}", flush=True)


if __name__ == "__main__":
    main()
