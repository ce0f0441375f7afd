"""Small pictures of a GDS in the kit's layer colours, with a provenance note in the PNG.

    $PYTHON_EXE layout/picture.py LAYOUT.gds OUTPUT.png WIDTH NOTE
"""

import os
import struct
import sys
import zlib
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"


def picture(gds, png, note, width=1200, margin=2):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("grid-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds))
    view.load_layer_props(str(KIT / "tech/sg13g2.lyp"))
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(margin, margin)
    height = round(width * box.height() / box.width())
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)

    # provenance in a text chunk
    chunk = b"tEXt" + b"Comment\0" + note.encode()
    data = Path(png).read_bytes()
    Path(png).write_bytes(data[:33] + struct.pack(">I", len(chunk) - 4) + chunk + struct.pack(">I", zlib.crc32(chunk)) + data[33:])


if __name__ == "__main__":
    if len(sys.argv) != 5:
        print("error: usage: layout/picture.py LAYOUT.gds OUTPUT.png WIDTH NOTE")
        sys.exit(2)
    gds = Path(sys.argv[1])
    if not gds.is_file():
        print(f"error: {gds} is missing")
        sys.exit(1)
    picture(gds, Path(sys.argv[2]), sys.argv[4], width=int(sys.argv[3]), margin=1)
