import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYERS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (19, 0), (31, 0), (8, 25), (10, 25)}
OUTLINED = {(14, 0), (31, 0)}
METAL2 = (10, 0)


def main(gds=ROOT / "build/layout/div4.gds", png=ROOT / "doc/div4_layout.png", width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.set_config("default-text-size", "0.25")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    layout = view.active_cellview().layout()
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
        key = (info.layer, info.datatype) if info is not None else None
        props.visible = key in SHOWN
        if key in OUTLINED:
            props.dither_pattern = 1
        if key == METAL2:
            props.fill_color = props.frame_color = 0x3050d0
            props.dither_pattern = 5
        view.set_layer_properties(node, props)
        node.next()
    view.max_hier()
    box = layout.top_cell().dbbox().enlarged(0.9, 0.3)
    height = round(width * box.height() / box.width())
    view.save_image_with_options(str(png), width, height, 0, 1, 0, box, False)
    print(f"{png}: {width} x {height} px, {png.stat().st_size // 1024} kB")


if __name__ == "__main__":
    arguments = sys.argv[1:]
    paths = [pathlib.Path(arg) for arg in arguments[:2]]
    main(*paths, *(int(arg) for arg in arguments[2:3]))
