import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--out", required=True)
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"no GDS at {args.gds}")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    layer_file = os.path.join(pdk_root, "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(layer_file):
        sys.exit(f"no layer properties at {layer_file}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds)
    view.load_layer_props(layer_file)
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image_with_options(args.out, args.width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
