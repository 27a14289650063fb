"""Slice cells, each drawn from the frame, the driver and its core-side logic"""

import sys
from pathlib import Path

from . import core
from .driver import driver
from .receiver import receiver
from . import supply
from .frame import HEIGHT, PAD_METAL, RAIL_NOTCH, RAILS, WIDTH, box, frame, rail
from .pcells import Canvas, LayoutError, write_gds


def labels(canvas, pins):
    """Pins on Metal2, PAD and the rails on TopMetal2"""
    for name, pin in pins.items():
        canvas.label("Metal2", name, pin)
    canvas.label("TopMetal2", "PAD", PAD_METAL)
    for net, (low, high) in RAILS.items():
        if net != "IOVSS":
            canvas.label("TopMetal2", net, box(0, low, WIDTH, high))
            continue
        canvas.label("TopMetal2", net, box(0, low, RAIL_NOTCH.left, high))
        canvas.label("TopMetal2", net, box(RAIL_NOTCH.left, RAIL_NOTCH.top, RAIL_NOTCH.right, high))
        canvas.label("TopMetal2", net, box(RAIL_NOTCH.right, low, WIDTH, high))


def out_std():
    canvas = Canvas("adbank_out_std")
    frame(canvas)
    labels(canvas, driver(canvas, core.buffer()))
    return canvas


def tri_std():
    canvas = Canvas("adbank_tri_std")
    frame(canvas)
    labels(canvas, driver(canvas, core.enable()))
    return canvas


def input_buffer():
    canvas = Canvas("adbank_in")
    frame(canvas)
    labels(canvas, receiver(canvas))
    return canvas


def supply_labels(canvas, pad_net):
    """The pad as part of its rail's net, and the four whole rails, on TopMetal2"""
    canvas.label("TopMetal2", pad_net, PAD_METAL)
    for net, (low, high) in RAILS.items():
        canvas.label("TopMetal2", net, box(0, low, WIDTH, high))


def supply_frame(canvas):
    for net in RAILS:
        rail(canvas, net)
    canvas.add("prBoundary", box(0, 0, WIDTH, HEIGHT))


def driver_ground():
    canvas = Canvas("adbank_dvss")
    supply_frame(canvas)
    supply.ground_pad(canvas)
    rings, _ = supply.cap_rows(canvas)
    supply.lanes(canvas, rings)
    supply.mim_plate(canvas, "IOVSS")
    supply.mim_plate(canvas, "IOVDD")
    supply_labels(canvas, "IOVSS")
    return canvas


def driver_power():
    canvas = Canvas("adbank_dvdd")
    supply_frame(canvas)
    supply.power_pad(canvas)
    rings, _ = supply.cap_rows(canvas)
    supply.lanes(canvas, rings)
    for strip in supply.CROSSING_X:
        supply.mim_plate(canvas, "IOVSS", strip, link=False)
    supply_labels(canvas, "IOVDD")
    return canvas


def core_ground():
    canvas = Canvas("adbank_vss")
    supply_frame(canvas)
    supply.core_pad(canvas, "VSS")
    supply.core_mim(canvas)
    supply.core_caps(canvas)
    supply_labels(canvas, "VSS")
    return canvas


def core_power():
    canvas = Canvas("adbank_vdd")
    supply_frame(canvas)
    supply.core_pad(canvas, "VDD")
    supply.core_caps(canvas)
    supply_labels(canvas, "VDD")
    return canvas


CELLS = {
    "adbank_out_std": out_std,
    "adbank_tri_std": tri_std,
    "adbank_in": input_buffer,
    "adbank_dvss": driver_ground,
    "adbank_dvdd": driver_power,
    "adbank_vss": core_ground,
    "adbank_vdd": core_power,
}


def write(name, folder):
    if name not in CELLS:
        raise LayoutError(f"no generator for {name}")
    canvas = CELLS[name]()
    layout, cell = canvas.layout()
    bounds = cell.bbox()
    if bounds.left < 0 or bounds.bottom < 0 or bounds.right > WIDTH or bounds.top > HEIGHT:
        raise LayoutError(f"{name} spills out of its frame: {bounds}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.gds"
    write_gds(layout, path)
    return path


def main(argv):
    folder = argv[1] if len(argv) > 1 else "build/gds"
    names = argv[2:] or list(CELLS)
    for name in names:
        print(f"layout: {write(name, folder)}")


if __name__ == "__main__":
    main(sys.argv)
