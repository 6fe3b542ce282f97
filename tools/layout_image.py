"""Layout picture"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH, HEIGHT = 420, 1000


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()

    # draw the picture, then check its size
    view.save_image(png, WIDTH, HEIGHT)
    size = Path(png).stat().st_size
    print(f"wrote {png}: {WIDTH} x {HEIGHT} pixels, {size // 1024} kB")
    if size > 200 * 1024:
        sys.exit(f"{png} is over 200 kB")


if __name__ == "__main__":
    main(*sys.argv[1:3])
