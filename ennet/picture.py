# Layout picture
import argparse
import os
import struct
import sys
import zlib
from pathlib import Path

# Vmim draws some 30,000 cuts over the capacitor array, which hide its plates
HIDDEN = {(129, 0)}

# purposes of pins, labels and text
HIDDEN_PURPOSES = {1, 2, 25}


class PictureError(ValueError):
    pass


def layer_properties():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def label(png, text):
    """Insert a PNG text chunk that names the generator, just after the header chunk."""
    data = png.read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n" or data[12:16] != b"IHDR":
        raise PictureError(f"{png} is not a PNG")
    end = 8 + 12 + struct.unpack(">I", data[8:12])[0]
    body = b"tEXt" + b"Comment\x00" + text.encode("latin-1", "replace")
    chunk = struct.pack(">I", len(body) - 4) + body + struct.pack(">I", zlib.crc32(body))
    png.write_bytes(data[:end] + chunk + data[end:])


def render(gds, lyp, png, width=1000):
    gds, lyp, png = Path(gds), Path(lyp), Path(png)
    if not gds.is_file():
        raise PictureError(f"no layout at {gds}: run make build first")
    if not lyp.is_file():
        raise PictureError(f"no layer properties file at {lyp}")

    # load the layout and the kit's colours
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    try:
        index = view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise PictureError(f"{gds} is not a layout: {error}") from None
    try:
        view.load_layer_props(str(lyp))
    except RuntimeError as error:
        raise PictureError(f"{lyp} is not a layer properties file: {error}") from None
    view.max_hier()

    # hide the layers that only clutter
    layout = view.cellview(index).layout()
    if layout.top_cell() is None:
        raise PictureError(f"{gds} holds no cell")
    shown = 0
    for node in view.each_layer():
        key = (node.source_layer, node.source_datatype)
        hide = key in HIDDEN or node.source_datatype in HIDDEN_PURPOSES
        node.visible = not hide
        shown += not hide
    if shown == 0:
        raise PictureError(f"{lyp} shows no layer")

    # save a picture of the whole cell
    box = layout.top_cell().dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PictureError(f"{gds} has an empty top cell")
    frame = box.enlarged(box.width() * 0.01, box.height() * 0.01)
    height = max(1, round(width * frame.height() / frame.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    png.unlink(missing_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 1, 0, frame, False)
    if not png.is_file():
        raise PictureError(f"KLayout wrote no picture to {png}")
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(description="render a layout with the kit's layer colours")
    parser.add_argument("--gds", default="build/gds/khn_biquad.gds")
    parser.add_argument("--lyp", default=None, help="layer properties file (default: the kit's)")
    parser.add_argument("--output", default="doc/khn_biquad.png")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args(argv)
    lyp = args.lyp or layer_properties()
    print(f"picture: rendering {args.gds} with {lyp}", flush=True)
    try:
        width, height = render(args.gds, lyp, args.output, args.width)
    except PictureError as error:
        print(f"picture: {error}", flush=True)
        return 1
    try:
        from .reports import commit
        revision = commit()
    except ValueError as error:
        revision = f"no commit ({error})"
    label(Path(args.output), f"Written by python3 -m ennet.picture from {args.gds} at commit {revision}")
    size = Path(args.output).stat().st_size
    print(f"picture: wrote {args.output}, {width} x {height} px, {size // 1024} kB", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
