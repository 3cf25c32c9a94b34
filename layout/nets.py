#!/usr/bin/env python3
import argparse
import math
from dataclasses import dataclass
from pathlib import Path

GENERATOR = "layout/nets.py"

# Magic internal units with magscale 1 2 on the sky130A grid
UNIT = 0.005
WIDTH = 28
PAD = 28
SEGMENT = 4000

# links are drawn 0.01 um long because plain metal extracts without resistance,
# so they leave the segments carrying the whole length of the wire
LINK = 2

TRUNKS = {20: 5, 200: 20, 2000: 100}
# fan-out-1 trunks between the test nets' lengths, for the wire-share length sweep and the playback check, whose
# cells need loads between the 200 um and 2000 um nets
SWEEP = (50, 100, 500, 1000, 1500)
LAYERS = {"met1": ("metal1", "rmetal1"), "met2": ("metal2", "rmetal2")}
DIRECTIONS = {"east": (1, 0), "north": (0, 1), "south": (0, -1)}


@dataclass(frozen=True)
class Net:
    layer: str
    length: int
    fanout: int
    # branches of a net that the fan-out-1 and fan-out-3 forms cannot draw, in sink order, as (um along the trunk,
    # direction, length); the trunk's far pad is the last sink where no branch leaves it
    branches: tuple = ()
    form: str = ""

    @property
    def name(self):
        return f"{self.layer}_{self.length}_{self.form or f'fo{self.fanout}'}"

    @property
    def branch(self):
        return TRUNKS[self.length] if self.fanout > 1 and not self.branches else 0

    @property
    def ports(self):
        return ("DRV",) + tuple(f"SNK{index}" for index in range(1, self.fanout + 1))

    def tree(self):
        """Every branch in sink order, the fan-out-3 fork at the far pad included."""
        if self.branches or self.fanout == 1:
            return self.branches
        # fork at the trunk's far pad: one branch straight on, one each side
        return tuple((self.length, direction, self.branch) for direction in ("east", "north", "south"))

    def stops(self):
        """The places along the trunk where a pad is drawn, the far pad included, in um."""
        return sorted({at for at, _, _ in self.tree() if 0 < at < self.length} | {self.length})

    def runs(self):
        """The length of every run of segments: the trunk from pad to pad, then each branch."""
        stops = self.stops()
        return [end - start for start, end in zip([0] + stops, stops)] + [length for _, _, length in self.tree()]


# nets of other shapes: two sinks at the far pad; a branch point part-way along the trunk, unequal branches and five
# sinks; a short stub to a sink at the driver pad, with the trunk going on to the other sink
OTHERS = (
    Net("met2", 300, 2, ((300, "east", 30), (300, "north", 30))),
    Net("met1", 500, 5, ((200, "north", 80), (200, "south", 40), (500, "east", 20), (500, "north", 60),
                         (500, "south", 100))),
    Net("met1", 400, 2, ((0, "north", 5),), "near"),
)


def nets():
    drawn = [Net(layer, length, fanout) for layer in LAYERS for length in TRUNKS for fanout in (1, 3)]
    drawn += [Net(layer, length, 1) for layer in LAYERS for length in SWEEP]
    drawn += OTHERS
    return {net.name: net for net in drawn}


def sweep_trunks():
    """The names of the fan-out-1 trunks that are drawn for the length sweep alone."""
    return {Net(layer, length, 1).name for layer in LAYERS for length in SWEEP}


def split(length):
    """The fewest equal resistor segments of at most 20 um covering the length, in internal units."""
    total = round(length / UNIT)
    count = math.ceil(total / SEGMENT)
    while total % count:
        count += 1
    return [total // count] * count


def run(start, direction, length, metal, resistor, plain, rectangles):
    """Segments and links from a plain pad edge; returns the far pad (x1, y1, x2, y2)."""
    x, y = start
    dx, dy = direction
    segments = split(length)
    position = 0

    def box(begin, end):
        if dx:
            low, high = sorted((x + dx * begin, x + dx * end))
            return (low, y, high, y + WIDTH)
        low, high = sorted((y + dy * begin, y + dy * end))
        return (x, low, x + WIDTH, high)

    for index, segment in enumerate(segments):
        rectangles[metal if plain else resistor].append(box(position, position + segment))
        position += segment
        if index < len(segments) - 1:
            rectangles[metal].append(box(position, position + LINK))
            position += LINK
    pad = box(position, position + PAD)
    rectangles[metal].append(pad)
    return pad


def layout(net, plain=False):
    """Magic text of one net; plain draws the resistor segments as ordinary metal."""
    metal, resistor = LAYERS[net.layer]
    rectangles = {metal: [], resistor: []}
    driver = (0, 0, PAD, WIDTH)
    rectangles[metal].append(driver)
    pads = {0: driver}
    start = 0
    for stop in net.stops():
        pads[stop] = run((pads[start][2], 0), (1, 0), stop - start, metal, resistor, plain, rectangles)
        start = stop

    # a branch leaves its pad from the edge that faces its direction
    pins = [("DRV", driver)]
    for at, direction, length in net.tree():
        x1, y1, x2, y2 = pads[at]
        begin = {"east": (x2, y1), "north": (x1, y2), "south": (x1, y1)}[direction]
        pins.append((f"SNK{len(pins)}", run(begin, DIRECTIONS[direction], length, metal, resistor, plain, rectangles)))
    if len(pins) <= net.fanout:
        pins.append((f"SNK{len(pins)}", pads[net.length]))
    if plain:
        pins = pins[:1]

    lines = ["magic", f"# generated by ulv-netdelay nets: {GENERATOR}", "tech sky130A", "magscale 1 2",
             "timestamp 0"]
    for layer in (metal, resistor):
        if rectangles[layer]:
            lines.append(f"<< {layer} >>")
            lines.extend("rect {} {} {} {}".format(*box) for box in sorted(rectangles[layer], key=lambda box: (box[1], box[0])))
    lines.append("<< labels >>")
    for number, (pin, box) in enumerate(pins, start=1):
        lines.append("flabel {} s {} {} {} {} 0 FreeSans 100 0 0 0 {}".format(metal, *box, pin))
        lines.append(f"port {number} nsew signal {'input' if pin == 'DRV' else 'output'}")
    lines.append("<< end >>")
    return "\n".join(lines) + "\n"


def draw(folder, names=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = nets()
    written = []
    for name in names or table:
        base = name.removesuffix("_plain")
        target = folder / f"{name}.mag"
        target.write_text(layout(table[base], plain=name != base))
        written.append(target)
    return written


def main():
    parser = argparse.ArgumentParser(description="draw the test nets as Magic layouts")
    parser.add_argument("folder", type=Path)
    parser.add_argument("names", nargs="*")
    arguments = parser.parse_args()
    for path in draw(arguments.folder, arguments.names):
        print(path)


if __name__ == "__main__":
    main()
