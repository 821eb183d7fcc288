# ============================================================================
# plot_layout.py
# PNG picture of the drawn core from its GDS
# ============================================================================
# Run with the kit's KLayout Python: $PYTHON_EXE scripts/plot_layout.py GDS PNG

import os
import sys

import klayout.lay as lay

# ---------------------------------------------------------------- layers shown
# Wells, diffusion, poly and the first four metals; implants and markers
# only hide the devices at this scale.
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20)}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py GDS PNG")
    gds, png = sys.argv[1:]
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout: no layout at {gds}")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    layout = view.cellview(0).layout()
    for props in view.each_layer():
        info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
        props.visible = info is not None and (info.layer, info.datatype) in SHOWN

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, 1600, 700)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
