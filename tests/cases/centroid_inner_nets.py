from cases.check_layouts import FINGER_LENGTH, Sketch, contact_metal, finger, pmos_well

# All coordinates are in nm (dbu 1 nm), mirrored about x = 0.

WIDTH = 1000
PRESET_X = 1000  # inner gate edge of each preset finger
ASSIST_X = 3000
INPUT_X = 5000
DRIVER_Y = 4000  # bottom of the clk driver's active
CLKB_BAR = (1400, 1700)  # Metal1, over the preset gate pads
INNER_BAR = (2000, 2300)  # Metal2, one for X on the left and one for Y on the right


def gate_x(inner, dx, side):
    """Left edge of the gate whose inner edge lies inner from the axis, the right one moved by dx."""
    return -inner - FINGER_LENGTH if side == "left" else inner + dx


def inner_net_layout(path, preset_dx=0, assist_dx=0, cell="inner"):
    """A StrongARM's inner nets, none of them labelled.

    PMOS inputs on inp and inn drive X and Y from their inner drains. The NMOS preset
    fingers have their gates on clkb and their outer drains on X and Y. The NMOS assist
    fingers have their gates on X and Y. clkb is the drain of a PMOS finger on clk above
    the row. The right preset finger moves by preset_dx and the right assist finger by
    assist_dx.
    """
    sketch = Sketch(cell)
    points = {"X": [], "Y": []}
    for side, net, outer in (("left", "X", "left"), ("right", "Y", "right")):
        inner = "right" if side == "left" else "left"

        # inputs
        x = gate_x(INPUT_X, 0, side)
        pad = finger(sketch, x, 0, WIDTH, "bottom")
        pmos_well(sketch, x - 300, 0, x + FINGER_LENGTH + 300, WIDTH)
        label = "inp" if side == "left" else "inn"
        sketch.label("Metal1", label, (pad[0] + pad[2]) // 2, (pad[1] + pad[3]) // 2)
        points[net].append(contact_metal(x, 0, WIDTH, inner))

        # assist
        x = gate_x(ASSIST_X, assist_dx, side)
        points[net].append(finger(sketch, x, 0, WIDTH, "top"))

        # preset
        x = gate_x(PRESET_X, preset_dx, side)
        finger(sketch, x, 0, WIDTH, "top")
        points[net].append(contact_metal(x, 0, WIDTH, outer))

    # clkb joins the preset gate pads on Metal1 and rises to the driver's right contact
    driver_x = -FINGER_LENGTH // 2
    pad = finger(sketch, driver_x, DRIVER_Y, WIDTH, "top")
    pmos_well(sketch, driver_x - 300, DRIVER_Y, driver_x + FINGER_LENGTH + 300, DRIVER_Y + WIDTH)
    sketch.label("Metal1", "clk", (pad[0] + pad[2]) // 2, (pad[1] + pad[3]) // 2)
    sketch.box("Metal1", -PRESET_X - 100, CLKB_BAR[0], PRESET_X + 100 + max(preset_dx, 0), CLKB_BAR[1])
    drain = contact_metal(driver_x, DRIVER_Y, WIDTH, "right")
    sketch.box("Metal1", drain[0], CLKB_BAR[0], drain[2], drain[3])

    # X and Y rise from each point to their own Metal2 bar
    for boxes in points.values():
        middles = []
        for left, bottom, right, top in boxes:
            middle_x = (left + right) // 2
            middle_y = (bottom + top) // 2
            sketch.box("Via1", middle_x - 95, middle_y - 95, middle_x + 95, middle_y + 95)
            sketch.box("Metal2", left, bottom, right, top)
            sketch.box("Metal2", middle_x - 90, middle_y, middle_x + 90, INNER_BAR[1])
            middles.append(middle_x)
        sketch.box("Metal2", min(middles) - 150, INNER_BAR[0], max(middles) + 150, INNER_BAR[1])
    return sketch.write(path)
