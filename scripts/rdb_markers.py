#!/usr/bin/env python3
# Markers of a KLayout report database, one line each: CATEGORY, then the bounding box in um

import os
import sys
import xml.etree.ElementTree as ElementTree

# klayout.db binds the shape types that the report's values return
import klayout.db  # noqa: F401
import klayout.rdb as rdb


def fail(message):
    print(f"rdb_markers: {message}", file=sys.stderr)
    sys.exit(1)


def value_box(value):
    if value.is_polygon():
        return value.polygon().bbox()
    if value.is_box():
        return value.box()
    if value.is_edge_pair():
        return value.edge_pair().bbox()
    if value.is_edge():
        return value.edge().bbox()
    if value.is_path():
        return value.path().bbox()
    return None


def number(value):
    text = f"{value:.4f}"
    return "0.0000" if text == "-0.0000" else text


def main(arguments):
    if len(arguments) != 1:
        print("usage: rdb_markers.py LYRDB", file=sys.stderr)
        sys.exit(2)
    path = arguments[0]
    if not os.path.isfile(path):
        fail(f"no report database {path}")

    # KLayout reads some damaged files as an empty database, so the XML is read on its
    # own first and its item count is held against what KLayout loads
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        fail(f"{path} is not a report database ({error})")
    if root.tag != "report-database":
        fail(f"{path} is not a report database (its root is <{root.tag}>)")
    for section in ("top-cell", "categories", "cells", "items"):
        if root.find(section) is None:
            fail(f"{path} is not a report database (no <{section}> section)")
    items_in_file = len(root.find("items").findall("item"))

    database = rdb.ReportDatabase("")
    try:
        database.load(path)
    except Exception as error:
        fail(f"KLayout cannot read {path}: {str(error).splitlines()[0]}")
    top = database.top_cell_name
    if not top:
        fail(f"{path} names no top cell")
    if database.num_items() != items_in_file:
        fail(f"{path} holds {items_in_file} items, but KLayout read {database.num_items()}")

    markers = []
    for number_in_file, item in enumerate(database.each_item(), start=1):
        category = database.category_by_id(item.category_id())
        if category is None:
            fail(f"{path}: item {number_in_file} has no category")
        if category.parent() is not None:
            fail(f"{path}: item {number_in_file} is in the sub-category {category.path()}, which the study does not read")
        name = category.name()
        cell = database.cell_by_id(item.cell_id())
        if cell is None or cell.name() != top or cell.variant():
            where = "no cell" if cell is None else f"cell {cell.qname()}"
            fail(f"{path}: item {number_in_file} of {name} is in {where}, not in the top cell {top}")
        box = None
        for value in item.each_value():
            shape = value_box(value)
            if shape is None or shape.empty():
                continue
            box = shape if box is None else box + shape
        if box is None:
            fail(f"{path}: item {number_in_file} of {name} has no shape")
        markers.append((name, box.left, box.bottom, box.right, box.top))

    for name, x1, y1, x2, y2 in sorted(markers):
        print("\t".join([name, number(x1), number(y1), number(x2), number(y2)]))


if __name__ == "__main__":
    main(sys.argv[1:])
