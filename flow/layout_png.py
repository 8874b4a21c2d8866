"""Draw the routed rx_logic from the flow's GDS into a PNG (docs/plots/layout.png).

    $PYTHON_EXE flow/layout_png.py [GDS] [PNG]

GDS defaults to build/flow/results/asap7/rx_logic/base/6_final.gds (the layout that `make flow`
leaves), PNG to docs/plots/layout.png. Run it with the Python that has the klayout module
($PYTHON_EXE here). It draws the whole die with every cell expanded, but only the routing:
metals M1 to M7 of the kit's GDS numbering (19, 20, 30, 40, 50, 60, 70, datatype 0), each a
colour of its own, upper layers over lower, and the die's outline; the cells' inner layers
(fins, gates, diffusion) would hide the wires at this scale.
"""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
DEFAULT_GDS = ROOT / "build/flow/results/asap7/rx_logic/base/6_final.gds"
DEFAULT_PNG = ROOT / "docs/plots/layout.png"
SIZE = 800
# (GDS layer, name, colour): lower metals pale, upper ones strong, so the tree and the power grid
# on M5 to M7 read over the cells' M1 and the signal routing on M2 to M4.
METALS = [(19, "M1", 0xd0d0d0), (20, "M2", 0x7fb2e5), (30, "M3", 0x8fd18f), (40, "M4", 0xf2b26b),
          (50, "M5", 0xd65f5f), (60, "M6", 0x9b59b6), (70, "M7", 0x404040)]


def main(argv):
    gds = pathlib.Path(argv[1]) if len(argv) > 1 else DEFAULT_GDS
    png = pathlib.Path(argv[2]) if len(argv) > 2 else DEFAULT_PNG
    if not gds.is_file():
        sys.exit(f"error: no GDS at {gds} (run `make flow` first)")
    try:
        import klayout.lay as lay
    except ImportError:
        sys.exit("error: this Python has no klayout module (use $PYTHON_EXE)")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    idx = view.load_layout(str(gds), True)
    layout = view.cellview(idx).layout()
    if layout.top_cell() is None:
        sys.exit(f"error: {gds} has no top cell")
    view.clear_layers()
    present = {(layout.get_info(i).layer, layout.get_info(i).datatype) for i in layout.layer_indexes()}
    drawn = []
    for layer, name, colour in METALS:
        if (layer, 0) not in present:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/0@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0          # solid
        props.width = 0
        view.insert_layer(view.end_layers(), props)
        drawn.append(name)
    if not drawn:
        sys.exit(f"error: {gds} has none of the metals M1 to M7")
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), SIZE, SIZE)
    bbox = layout.top_cell().dbbox()
    print(f"{png}: {layout.top_cell().name}, {bbox.width():.2f} x {bbox.height():.2f} um, "
          f"layers {' '.join(drawn)}, from {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
