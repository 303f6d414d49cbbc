# ---------------------------------------------------------------------------
# picture.py: image of the routed logic from its GDS
# ---------------------------------------------------------------------------
# Run with the flow's $PYTHON_EXE, which has the klayout module.
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "flow" / "results" / "asap7" / "qpll_logic" / "base" / "6_final.gds"
OUTPUT = ROOT / "doc" / "plots" / "flow_routed.png"
PIXELS = 700


# metal layers of the asap7 GDS with their colours, lowest first
METALS = [
    ("M1", 19, "#9a9a9a"),
    ("M2", 20, "#1f77b4"),
    ("M3", 30, "#d62728"),
    ("M4", 40, "#2ca02c"),
    ("M5", 50, "#ff7f0e"),
    ("M6", 60, "#9467bd"),
    ("M7", 70, "#8c564b"),
]


def main():
    if not GDS.is_file():
        sys.exit(f"picture failed: missing {GDS}")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.clear_layers()
    for name, layer, colour in METALS:
        properties = lay.LayerProperties()
        properties.source = f"{layer}/0@1"
        properties.name = name
        properties.fill_color = int(colour[1:], 16)
        properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = 0
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(OUTPUT), PIXELS, PIXELS)
    print(f"made {OUTPUT.relative_to(ROOT)} from {GDS.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
