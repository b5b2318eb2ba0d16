"""Outline and port labels of a drawn cell."""

import sys

import klayout.db as db

# SKY130 GDS layers that carry labels (datatype 5) and pins (datatype 16)
LAYERS = {66: "poly", 67: "li1", 68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}
DATATYPES = (5, 16, 20)


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: core_pins.py GDS CELL OUTPUT")
    gds, name, output = sys.argv[1:]
    print("reading the outline and ports of " + name + " from " + gds)

    # Load the cell
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        sys.exit("core_pins.py: cannot read " + gds + ": " + str(error))
    if not layout.has_cell(name):
        sys.exit("core_pins.py: " + gds + " holds no cell " + name)
    cell = layout.cell(name)
    box = cell.dbbox()
    if box.empty():
        sys.exit("core_pins.py: cell " + name + " is empty")

    # Collect the top-level labels
    ports = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            if info.layer not in LAYERS or info.datatype not in DATATYPES:
                sys.exit("core_pins.py: label " + shape.text.string + " is on layer " + str(info) + ", which has no metal name")
            text = shape.dtext
            ports.append((text.string, text.x, text.y, LAYERS[info.layer]))
    if not ports:
        sys.exit("core_pins.py: cell " + name + " has no port label")

    # Write one line a fact
    lines = ["cell " + name, "gds " + gds, "box %.3f %.3f %.3f %.3f" % (box.left, box.bottom, box.right, box.top)]
    for port, x, y, layer in sorted(ports):
        lines.append("port %s %.3f %.3f %s" % (port, x, y, layer))
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("wrote " + output + " with " + str(len(ports)) + " ports")


if __name__ == "__main__":
    main()
