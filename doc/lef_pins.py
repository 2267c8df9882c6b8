"""Prints the macro's size and a pin table (side, metal and direction of each pin) from its LEF, as Markdown."""
import re
import sys


def shapes_of(body):
    shapes = []
    layer = None
    for line in body.splitlines():
        words = line.replace(";", " ").split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            shapes.append((layer, *map(float, words[1:5])))
    return shapes


def parse(text):
    """Size, pins as (name, direction, use, shapes), and obstruction shapes."""
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    if size is None:
        raise ValueError("no SIZE in the LEF")
    width, height = float(size.group(1)), float(size.group(2))
    pins = []
    for match in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        name, body = match.group(1), match.group(2)
        direction = re.search(r"^\s*DIRECTION\s+(\w+)\s*;", body, re.M)
        use = re.search(r"^\s*USE\s+(\w+)\s*;", body, re.M)
        shapes = shapes_of(body)
        if not shapes:
            raise ValueError(f"pin {name} has no shape")
        pins.append((name, direction and direction.group(1), use and use.group(1), shapes))
    if not pins:
        raise ValueError("no PIN in the LEF")
    obstruction = re.search(r"^\s*OBS\s*$(.*?)^\s*END\s*$", text, re.M | re.S)
    return width, height, pins, shapes_of(obstruction.group(1)) if obstruction else []


def edge_of(shape, width, height):
    """The side of the cell that a shape touches, or None."""
    _, x1, y1, x2, y2 = shape
    for side, touches in (("left", x1 <= 0), ("right", x2 >= width), ("bottom", y1 <= 0), ("top", y2 >= height)):
        if touches:
            return side
    return None


def main():
    with open(sys.argv[1]) as lef:
        width, height, pins, _ = parse(lef.read())
    print(f"Size {width:.3f} um x {height:.3f} um ({width * height:.0f} um2).\n")
    print("| pin | direction | side | metal | width on the edge (um) |")
    print("|---|---|---|---|---|")
    for name, direction, use, shapes in pins:
        if direction is None:
            sys.exit(f"error: pin {name} has no direction")
        if use in ("POWER", "GROUND"):
            metals = ", ".join(sorted({shape[0] for shape in shapes if shape[0] in ("met4", "met5")}))
            print(f"| {name} | {use.lower()} | ring | {metals} | |")
            continue
        on_edge = [(shape, edge_of(shape, width, height)) for shape in shapes]
        on_edge = [(shape, side) for shape, side in on_edge if side]
        if not on_edge:
            sys.exit(f"error: pin {name} does not reach the cell's edge")
        shape, side = max(on_edge, key=lambda item: max(item[0][3] - item[0][1], item[0][4] - item[0][2]))
        layer, x1, y1, x2, y2 = shape
        span = (y2 - y1) if side in ("left", "right") else (x2 - x1)
        print(f"| {name} | {direction.lower()} | {side} | {layer} | {span:.2f} |")


if __name__ == "__main__":
    main()
