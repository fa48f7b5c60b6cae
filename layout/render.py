"""Gain-core layout picture"""
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ("gain_divider", "gain_ota", "trim_dac")
LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SPACING = 10.0
WIDTH, HEIGHT = 1400, 900


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    output = pathlib.Path(sys.argv[2] if len(sys.argv) > 2 else "doc/gain_core.png")

    # Stack the three cells under one top cell
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("gain_core")
    y = 0.0
    for name in CELLS:
        path = folder / f"{name}.gds"
        if not path.is_file():
            raise SystemExit(f"{path} is missing; run make layout first")
        part = db.Layout()
        part.read(str(path))
        cell = layout.create_cell(name)
        cell.copy_tree(part.cell(name))
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(-box.left, y - box.bottom)))
        print(f"placed {name}: {box.width():.1f} x {box.height():.1f} um", flush=True)
        y += box.height() + SPACING

    # Draw it with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    joined = folder / "gain_core_view.gds"
    layout.write(str(joined))
    view.load_layout(str(joined), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(output), WIDTH, HEIGHT)
    print(f"wrote {output} ({output.stat().st_size // 1024} kB)", flush=True)


if __name__ == "__main__":
    main()
