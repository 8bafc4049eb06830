import os
import sys
from pathlib import Path

import klayout.db as kdb
import klayout.lay as klay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/doolatch_datapath.gds"
    out = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/img/datapath_layout.png")
    out.parent.mkdir(parents=True, exist_ok=True)
    view = klay.LayoutView()
    view.load_layout(gds, False)
    if LAYERS.is_file():
        view.load_layer_props(str(LAYERS))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    height = 1200
    width = max(160, int(height * box.width() / box.height()))
    view.save_image(str(out), width, height)


if __name__ == "__main__":
    main()
