#!/usr/bin/env python3
"""Picture of the routed decoder."""

import os
import sys

import klayout.lay as lay

GDS = "build/flow/decoder/results/sky130hd/decoder/base/6_final.gds"


def main(argv):
    png = argv[1] if len(argv) > 1 else "doc/decoder_layout.png"
    if not os.path.isfile(GDS):
        print(f"picture: error: {GDS} is missing; run make flow first", file=sys.stderr)
        return 1
    # Show every level with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 700, 700)
    print(f"picture: wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
