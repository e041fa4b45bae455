"""Pictures of the primitives, drawn with KLayout from the built GDS (make pictures)"""

import argparse
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from .layout.kit import kit_root

GENERATOR = "crosstrip.pictures (make pictures)"
# One cell a primitive, at the detector's sizes, and the smallest cap array, whose units stay legible
CELLS = {
    "pair_nmos": "Pair",
    "quad_nmos": "Quad",
    "mirror_nmos": "Cascode mirror in a substrate ring",
    "mirror_pmos": "Source pair in an n-well ring",
    "ratioed_nmos": "Ratioed pair with its cascodes in a substrate ring",
    "cap_bias": "Cap array",
    "cap_min": "Cap array, smallest",
    "resistor_bias": "Resistor: the bias resistor in seven segments",
    "comparator_inv1": "Short-gate cell: the comparator's INV1",
    "comparator_switches": "Short-gate cell: the comparator's power-down switches",
    "comparator": "The comparator drawn whole",
    "bias": "The bias generator drawn whole",
    "gate_flip_flop": "Gate row cell: the six-NAND flip-flop with clear",
    "logic": "The enable and blanking logic drawn whole: the powered gates, the counter on VDDC and its header",
    "detector": "The detector drawn whole: comparators A and B mirrored about the bias generator, the logic above it",
    "gate_driver": "The gate driver drawn whole: GP's chain, the NOR pair with its delay stages, and GN's chain",
}
WIDTH = 800
MARGIN = 0.05


def comment(png, text):
    """The PNG with a tEXt chunk naming its generator, placed after the header chunk."""
    data = png.read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise RuntimeError(f"{png} is not a PNG")
    header_end = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4
    body = b"Comment\x00" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    png.write_bytes(data[:header_end] + chunk + data[header_end:])


def draw(gds, png, width=WIDTH):
    """Render the top cell of gds with the kit's layer colours, as wide as width pixels."""
    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"{gds}: no such file; run make layout first")
    layout = db.Layout()
    layout.read(str(gds))
    bbox = layout.top_cells()[0].dbbox()
    height = max(120, round(width * bbox.height() / bbox.width()))
    # Narrow a tall cell's picture, such as a resistor of one long segment, so it stays as tall as a wide one's
    if height > width:
        width, height = max(120, round(width * bbox.width() / bbox.height())), width
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(kit_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_box(bbox.enlarged(bbox.width() * MARGIN, bbox.height() * MARGIN))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.save_image(str(png), width, height)
    comment(Path(png), f"Drawn from {gds.name} by {GENERATOR}; do not edit")
    return png


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds", type=Path)
    parser.add_argument("--out", default="doc/pictures", type=Path)
    parser.add_argument("cells", nargs="*", help="cells to draw (default: one a primitive)")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    for cell in args.cells or CELLS:
        png = draw(args.gds / f"{cell}.gds", args.out / f"{cell}.png")
        print(f"pictures: {cell}: {png} ({png.stat().st_size} bytes)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
