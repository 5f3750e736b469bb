import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as kdb

LAYER_NAMES = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


class LayerError(Exception):
    pass


def layer_names(lyp: Path) -> dict:
    if not lyp.is_file():
        raise LayerError(f"{lyp}: no layer properties file")
    names = {}
    for name, layer, datatype in re.findall(
        r"<name>(\S+) - \d+/\d+</name>\s*<source>(\d+)/(\d+)@1</source>", lyp.read_text()
    ):
        names[(int(layer), int(datatype))] = name
    if not names:
        raise LayerError(f"{lyp}: no layer names read")
    return names


def cell_layers(gds: Path, cell_name: str, names: dict) -> list:
    """(layer name, GDS layer/datatype, merged area in um2, extent in um, label strings) per layer"""
    if not gds.is_file():
        raise LayerError(f"{gds}: no GDS")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LayerError(f"{gds}: unreadable GDS") from error
    if not layout.has_cell(cell_name):
        raise LayerError(f"{gds}: no cell {cell_name}")
    cell = layout.cell(cell_name)
    rows = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = kdb.Region(cell.begin_shapes_rec(index))
        texts = kdb.Texts(cell.begin_shapes_rec(index))
        if region.is_empty() and texts.is_empty():
            continue
        key = (info.layer, info.datatype)
        area = region.merged().area() * layout.dbu ** 2
        box = region.bbox().to_dtype(layout.dbu) if area > 0 else None
        labels = sorted({text.string for text in texts.each()})
        rows.append((names.get(key, "unnamed"), f"{info.layer}/{info.datatype}", area, box, labels))
    rows.sort(key=lambda row: row[1])
    return rows


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="cell_layers.py")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        rows = cell_layers(args.gds, args.cell, layer_names(LAYER_NAMES))
    except LayerError as error:
        print(f"cell_layers.py: {error}", file=sys.stderr)
        return 1
    print("| layer | GDS | area (um2) | extent (um) | labels |")
    print("|---|---|---|---|---|")
    for name, number, area, box, labels in rows:
        extent = f"{box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}" if box else ""
        print(f"| {name} | {number} | {area:.4f} | {extent} | {' '.join(labels)} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
