import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

CELLS = ["enkir_loop", "enkir_mirror", "enkir_replica", "enkir_input_pair", "enkir_z", "enkir_vx", "enkir_dac"]


def default_layer_file():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def render(gds, png, layer_file, width):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_file), True)
    view.max_hier()

    layout = view.cellview(0).layout()
    box = view.cellview(0).cell.dbbox()
    if box.empty():
        raise RuntimeError(f"{gds}: top cell is empty")
    box = box.enlarged(0.02 * max(box.width(), box.height()))
    height = round(width * box.height() / box.width())
    view.save_image_with_options(str(png), width, height, 0, 1, 0, box, False)
    return layout.top_cell().name, width, height


def main(argv=None):
    parser = argparse.ArgumentParser(description="Small PNG pictures of the drawn cells.")
    parser.add_argument("gds", nargs="*", type=Path,
                        default=[Path("build/layout") / f"{cell}.gds" for cell in CELLS])
    parser.add_argument("--output", type=Path, default=Path("doc/layout"))
    parser.add_argument("--layers", type=Path, default=default_layer_file(),
                        help="the kit's layer properties (.lyp)")
    parser.add_argument("--width", type=int, default=400)
    arguments = parser.parse_args(argv)

    if not arguments.layers.is_file():
        print(f"render: no layer properties at {arguments.layers}", file=sys.stderr)
        return 1
    arguments.output.mkdir(parents=True, exist_ok=True)
    for gds in arguments.gds:
        png = arguments.output / (gds.stem + ".png")
        try:
            name, width, height = render(gds, png, arguments.layers, arguments.width)
        except RuntimeError as error:
            print(f"render: {error}", file=sys.stderr)
            return 1
        print(f"{name}: {png} {width} x {height}, {png.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
