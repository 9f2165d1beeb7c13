import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1100, 580)
size = os.path.getsize(png)
if size > 200_000:
    sys.exit(f"{png}: {size} bytes, over the 200 kB kept in doc/")
print(f"wrote {png} from {gds} ({size} bytes)")
