# Picture of the drawn core
# Generates doc/layout.png from the GDS that `make gds` writes, for `make layout-png`.

import os
import sys

import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH, HEIGHT, CAPTION = 1600, 640, 40


def main():
    source, target = sys.argv[1], sys.argv[2]
    scratch = target + ".view.png"

    # render every layer with the kit's colours
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(scratch, WIDTH, HEIGHT)
    box = view.active_cellview().cell.dbbox()

    # add the caption that names the source
    image = plt.imread(scratch)
    figure = plt.figure(figsize=(WIDTH / 100, (HEIGHT + CAPTION) / 100), dpi=100)
    axes = figure.add_axes([0, 0, 1, HEIGHT / (HEIGHT + CAPTION)])
    axes.imshow(image, interpolation="nearest")
    axes.axis("off")
    figure.suptitle("saruwb_core as drawn: %s (make gds), %.0f x %.0f um" % (source, box.width(), box.height()),
                    fontsize=11)
    figure.savefig(target, dpi=100, pil_kwargs=dict(optimize=True))
    os.remove(scratch)
    print("wrote", target)


if __name__ == "__main__":
    main()
