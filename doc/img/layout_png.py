# Writes doc/img/doric_buffer_layout.png from build/layout/doric_buffer.gds.
import os
import sys
from pathlib import Path

import klayout.lay as lay

root = Path(__file__).resolve().parents[2]
gds = Path(sys.argv[1]) if len(sys.argv) > 1 else root / "build/layout/doric_buffer.gds"
png = Path(sys.argv[2]) if len(sys.argv) > 2 else root / "doc/img/doric_buffer_layout.png"
styles = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

view = lay.LayoutView()
view.load_layout(str(gds), True)
view.load_layer_props(str(styles))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(str(png), 1200, 1040)
print(f"wrote {png}")
