"""Ring layout plot with KLayout in batch."""

import argparse
import os
import sys

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args(argv)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    for path in (args.gds, lyp):
        if not os.path.isfile(path):
            print(f"missing file: {path}", file=sys.stderr)
            return 1
    # Draw every level in the kit's own colours on white
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(1, int(args.width * box.height() / box.width()))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(args.png, args.width, height)
    print(f"wrote {args.png}: {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
