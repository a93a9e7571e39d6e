import random

from sahmir.geometry import Box
from sahmir.primitives.router import Terminal
from sahmir.views import Canvas

GROUP_WIDTH = 21000
GROUP_HEIGHT = 15000
GROUP_PITCH_X = 36000
GROUP_PITCH_Y = 38400
TRACK = 300
TRACK_PITCH = 600
PIN_LENGTH = 2400


def group(canvas: Canvas, left: int, bottom: int, nets: list[str]) -> list[Terminal]:
    """A stand-in device group: Metal2 tracks across it, two Metal3 columns inside it, four of its tracks
    leaving through a side as Metal2 pins and four Metal3 pins over its top."""
    terminals = []
    tracks = range(bottom + 600, bottom + GROUP_HEIGHT - 300, TRACK_PITCH)
    for y in tracks:
        canvas.box("Metal2.drawing", Box(left, y - TRACK // 2, left + GROUP_WIDTH, y + TRACK // 2))
    for x in (left + 3000, left + GROUP_WIDTH - 3000):
        canvas.box("Metal3.drawing", Box(x - TRACK // 2, bottom, x + TRACK // 2, bottom + GROUP_HEIGHT))

    # side pins continue the second and fifth tracks from each end, out of the group
    sides = [(tracks[1], left - PIN_LENGTH, left), (tracks[4], left - PIN_LENGTH, left),
             (tracks[-2], left + GROUP_WIDTH, left + GROUP_WIDTH + PIN_LENGTH),
             (tracks[-5], left + GROUP_WIDTH, left + GROUP_WIDTH + PIN_LENGTH)]
    for net, (y, low, high) in zip(nets[:4], sides):
        terminals.append(Terminal(net, "Metal2", Box(low, y - TRACK // 2, high, y + TRACK // 2)))

    top = bottom + GROUP_HEIGHT
    for net, x in zip(nets[4:], range(left + 6000, left + GROUP_WIDTH - 5000, 3000)):
        terminals.append(Terminal(net, "Metal3", Box(x - TRACK // 2, top + 600, x + TRACK // 2,
                                                     top + 600 + PIN_LENGTH)))
    return terminals


def block(net_count: int = 20, seed: int = 7) -> tuple[Canvas, list[Terminal], Box]:
    """About 150 um by 120 um of stand-in groups, four by three, whose 96 pins share out among the nets."""
    canvas = Canvas("router_block")
    area = Box(0, 0, 150000, 120000)
    draw = random.Random(seed)
    names = [f"n{index}" for index in range(net_count)]
    terminals = []
    for row in range(3):
        for column in range(4):
            left = 3600 + column * GROUP_PITCH_X
            bottom = 3600 + row * GROUP_PITCH_Y
            terminals += group(canvas, left, bottom, draw.sample(names, 8))
    return canvas, terminals, area
