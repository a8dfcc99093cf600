import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/gb_core.gds"
PNG = "doc/plots/gb_core_layout.png"
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 900


def add_text_chunk(path, key, text):
    """Insert a PNG tEXt chunk ahead of IEND."""
    with open(path, "rb") as handle:
        data = handle.read()
    end = data.rfind(b"IEND") - 4
    if end < 8:
        raise SystemExit(f"{path}: not a PNG file")
    body = key.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    with open(path, "wb") as handle:
        handle.write(data[:end] + chunk + data[end:])


def main():
    for path in (GDS, LAYER_PROPERTIES):
        if not os.path.isfile(path):
            raise SystemExit(f"missing {path}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(GDS)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()

    cell = view.active_cellview().layout().top_cell()
    box = cell.dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.zoom_box(box.enlarged(db.DVector(2.0, 2.0)))
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    view.save_image(PNG, WIDTH, height)
    add_text_chunk(PNG, "Software", f"layout/plot.py from {GDS}")
    print(f"layout/plot.py wrote {PNG} from {GDS} "
          f"({box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    sys.exit(main())
