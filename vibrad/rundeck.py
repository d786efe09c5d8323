"""Run a bench deck at one corner outside sign-off, with sign-off's header and the leaf cells."""

import argparse
import re
import sys
from pathlib import Path

from vibrad import spice


def compose(deck_text, corner, wire_cmp=None):
    title, _, body = deck_text.partition("\n")
    body = body.replace("$ROOT", str(spice.ROOT))
    return title + "\n" + spice.header(corner, wire_cmp) + spice.cell_text(used_cells(body)) + body


def used_cells(text):
    """Leaf cells named in a deck or in the parents that it includes."""
    seen = text
    for include in re.findall(r"(?im)^\s*\.include\s+(\S+)", text):
        path = Path(include.strip("'\""))
        if path.exists() and path.parent == spice.ROOT / "circuits":
            seen += used_cells_text(path)
    return [cell for cell in spice.LEAF_CELLS if re.search(rf"\b{cell}\b", seen)]


def used_cells_text(path, depth=0):
    text = path.read_text()
    if depth < 4:
        for include in re.findall(r"(?im)^\s*\.include\s+(\S+)", text):
            child = Path(include.replace("$ROOT", str(spice.ROOT)).strip("'\""))
            if child.exists():
                text += used_cells_text(child, depth + 1)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire-cmp", type=float)
    parser.add_argument("--folder")
    args = parser.parse_args(argv)

    deck = Path(args.deck)
    folder = Path(args.folder or spice.ROOT / "build" / "run" / f"{deck.stem}_{args.corner}")
    log = spice.run(compose(deck.read_text(), args.corner, args.wire_cmp), folder, deck.stem)
    for name, value in spice.measures(log).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
