import argparse
import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[2]
GDS = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "pg_logic" / "base" / "6_final.gds"
OUTPUT = ROOT / "doc" / "img" / "logic_routed.png"
SIZE = 900
LIMIT_BYTES = 300_000

# fill, pads and text layers crowd a picture of the routing, so only these are drawn
SHOWN = {f"{name}.drawing" for name in ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
                                         "TopMetal1", "TopMetal2")}


def main():
    parser = argparse.ArgumentParser(description="picture of the routed logic from the flow's GDS")
    parser.add_argument("gds", nargs="?", default=str(GDS))
    parser.add_argument("--out", default=str(OUTPUT))
    arguments = parser.parse_args()
    gds = pathlib.Path(arguments.gds)
    if not gds.is_file():
        print(f"logic_routed: no {gds}, run make flow first", file=sys.stderr)
        return 1
    properties = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "sg13g2.lyp"
    if not properties.is_file():
        print(f"logic_routed: no layer properties {properties}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    for layer in view.each_layer():
        layer.visible = layer.name in SHOWN
    view.max_hier()
    view.zoom_fit()

    output = pathlib.Path(arguments.out)
    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(output), SIZE, SIZE)
    size = output.stat().st_size
    print(f"logic_routed: {output.relative_to(ROOT) if output.is_relative_to(ROOT) else output}, {size // 1000} kB")
    if size > LIMIT_BYTES:
        print(f"logic_routed: the picture exceeds {LIMIT_BYTES // 1000} kB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
