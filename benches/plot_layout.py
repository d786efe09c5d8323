#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
ROUTING_LAYERS = ("M3", "M4", "M5", "M6", "M7")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder of a flow bench run (its SIGNOFF_DIR)")
    parser.add_argument("--plot", default=str(ROOT / "doc" / "plots" / "logic_layout.png"))
    parser.add_argument("--size", type=int, default=700, help="width and height in pixels")
    args = parser.parse_args()
    run = Path(args.run)
    gds = run / "results" / "asap7" / "vibrad" / "base" / "6_final.gds"
    record = run / "run.txt"
    if not gds.is_file() or not record.is_file():
        print(f"{run} holds no routed GDS or no run record", file=sys.stderr)
        return 1
    fields = dict(line.split(" = ", 1) for line in record.read_text().splitlines() if " = " in line)
    commit = fields.get("commit", "unknown")
    if commit == "unknown":
        print(f"{record} names no commit", file=sys.stderr)
        return 1
    label = commit[:12] + (" with local changes" if fields.get("modified") == "yes" else "")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    layer_properties = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/asap7/KLayout/asap7.lyp"
    if layer_properties.is_file():
        view.load_layer_props(str(layer_properties))

    # routing layers M3 to M7 only: M1, M2 and the vias fill the rows so densely that they hide the routes
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        words = properties.name.split()[-2:]
        properties.visible = len(words) == 2 and words[1] == "drawing" and words[0] in ROUTING_LAYERS
        layer.next()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()

    # TITLE
    # A text of its own below the die, on a layer that only the title uses.
    layout = view.cellview(0).layout()
    top = view.cellview(0).cell
    box = top.dbbox()
    title_layer = layout.layer(255, 0)
    title = f"vibrad_rx_logic, asap7, routed by ORFS, commit {label}"
    top.shapes(title_layer).insert(db.DText(title, box.left, box.bottom - 0.06 * box.height()))
    view.add_missing_layers()
    view.zoom_box(box.enlarged(0.04 * box.width(), 0.1 * box.height()))
    view.save_image(args.plot, args.size, args.size)
    print(f"{args.plot} from {gds}, commit {label}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
