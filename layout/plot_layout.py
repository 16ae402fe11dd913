# Picture of a drawn layout for the documents
import os
import sys
from pathlib import Path

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/mixer_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/img/mixer_core_layout.png"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 700, 1000)
