# Run as: klayout -zz -r layout/draw.py -rd cells=input_pair,cf_bank,demodulator
# with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout (make layout does both).
import importlib
import os
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
ROOT = os.path.dirname(HERE)
LEAVES = ["input_pair", "cf_bank", "demodulator"]
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def picture(gds, png, width=800):
    """A small PNG of one leaf for the datasheet, all layers as the kit shows them."""
    view = pya.LayoutView()
    view.load_layout(gds, False)
    if os.path.exists(PROPERTIES):
        view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-3)))
    view.save_image(png, width, min(height, 2000))


def main():
    cells = [name for name in (globals().get("cells") or ",".join(LEAVES)).split(",") if name]
    gds_folder = os.path.join(ROOT, "build", "gds")
    os.makedirs(gds_folder, exist_ok=True)
    for name in cells:
        if name not in LEAVES:
            raise SystemExit(f"draw.py: {name} is not a drawn leaf ({', '.join(LEAVES)})")
        module = importlib.import_module(name)
        leaf = module.draw()
        gds = os.path.join(gds_folder, f"{name}.gds")
        leaf.write(gds)
        if globals().get("pictures", "1") != "0":
            picture(gds, os.path.join(ROOT, "doc", f"layout_{name}.png"))
        print(f"draw.py: {gds}")


main()
