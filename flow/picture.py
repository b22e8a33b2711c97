"""A picture of the routed logic in the platform's colours, from the flow's final GDS.

    picture.py FINAL_GDS PNG
"""

import os
import sys
from pathlib import Path


def render(gds, png, width=600, height=600):
    import klayout.lay as lay

    layers = Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hd" / "sky130hd.lyp"
    if not Path(gds).exists():
        raise SystemExit(f"no routed layout at {gds}: run make flow first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    # the cells' own text and frames hide the wiring at this size
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    render(sys.argv[1], sys.argv[2])
    print(f"wrote {sys.argv[2]}")
