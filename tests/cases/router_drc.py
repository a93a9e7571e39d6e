from sahmir.geometry import Box
from sahmir.primitives.router import Terminal
from sahmir.views import Canvas


def few_nets() -> tuple[Canvas, list[Terminal], Box]:
    """Four nets between drawn Metal2 and Metal3 boxes, around a Metal2 bar and a Metal3 column, with one
    Metal2 box off the row grid and one Metal3 pad under the minimum area."""
    canvas = Canvas("router_drc")
    area = Box(0, 0, 24000, 18000)
    terminals = [
        Terminal("a", "Metal2", Box(1000, 2850, 4000, 3150)),
        Terminal("a", "Metal2", Box(18000, 2850, 22000, 3150)),
        Terminal("a", "Metal3", Box(11850, 13000, 12150, 16000)),
        Terminal("b", "Metal3", Box(7050, 600, 7350, 2400)),
        Terminal("b", "Metal3", Box(7050, 14000, 7350, 17000)),
        Terminal("c", "Metal2", Box(1000, 9050, 5000, 9350)),
        Terminal("c", "Metal2", Box(17000, 9050, 23000, 9350)),
        Terminal("d", "Metal2", Box(1000, 6050, 3000, 6550)),
        Terminal("d", "Metal3", Box(20250, 12450, 20550, 12750)),
    ]
    for terminal in terminals:
        canvas.box(f"{terminal.layer}.drawing", terminal.box)

    canvas.box("Metal2.drawing", Box(9000, 2000, 10000, 11000))
    canvas.box("Metal3.drawing", Box(14850, 4000, 15150, 12000))
    return canvas, terminals, area


def faulty() -> Canvas:
    """Metal2 and Metal3 shapes that break the kit's rules: a Metal2 square under the minimum area, two Metal2
    strips closer than the spacing, and a Via2 in the corner of a Metal3 strip."""
    canvas = Canvas("router_faulty")
    canvas.box("Metal2.drawing", Box(0, 0, 300, 300))
    canvas.box("Metal2.drawing", Box(0, 1000, 3000, 1300))
    canvas.box("Metal2.drawing", Box(0, 1400, 3000, 1700))
    canvas.box("Metal3.drawing", Box(4850, 0, 5150, 3000))
    canvas.box("Metal2.drawing", Box(4400, 2500, 5600, 3000))
    canvas.box("Via2.drawing", Box(4955, 2805, 5145, 2995))
    return canvas
