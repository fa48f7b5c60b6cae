"""Routed controller picture

Generates doc/beard_ctrl_layout.png from the final GDS of flow/run.sh.
"""
import os
import pathlib
import sys

import klayout.lay as lay

GDS = pathlib.Path("build/flow/results/ihp-sg13g2/beard_ctrl/base/6_final.gds")
LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SIZE = 640
LIMIT_BYTES = 150_000


def main():
    gds = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else GDS
    output = pathlib.Path(sys.argv[2] if len(sys.argv) > 2 else "doc/beard_ctrl_layout.png")
    if not gds.is_file():
        raise SystemExit(f"{gds} is missing; run flow/run.sh first")
    if not LAYER_PROPERTIES.is_file():
        raise SystemExit(f"{LAYER_PROPERTIES} is missing")

    # Draw the block with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    print(f"drawing {gds.name}: {box.width():.1f} x {box.height():.1f} um", flush=True)

    # Save it small
    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(output), SIZE, SIZE)
    size = output.stat().st_size
    print(f"wrote {output} ({size // 1024} kB)", flush=True)
    if size > LIMIT_BYTES:
        raise SystemExit(f"{output} is {size // 1024} kB, over {LIMIT_BYTES // 1000} kB")


if __name__ == "__main__":
    main()
