import argparse
import os

import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds", nargs="?", default="build/gds/kf_core.gds")
parser.add_argument("-o", "--output", default="doc/plots/kf_core_layout.png")
parser.add_argument("--width", type=int, default=1400)
args = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(args.gds, True)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()

# pin and label layers only clutter the picture
hidden = {2, 25}
iterator = view.begin_layers()
while not iterator.at_end():
    props = iterator.current()
    if props.source_datatype in hidden or props.source_layer in (51, 52, 63, 40, 32):
        props.visible = False
        view.set_layer_properties(iterator, props)
    iterator.next()

view.zoom_fit()
box = view.box()
height = int(args.width * box.height() / box.width())
os.makedirs(os.path.dirname(args.output), exist_ok=True)
view.save_image(args.output, args.width, height)
