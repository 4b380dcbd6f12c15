# Divider: eight rhigh units in common centroid, dummies at the ends, and Cff

from kit import ring, M1, M2, M5, TM1, place, rect, via_stack, pin, new_layout, write

UNIT = {"w": "2u", "l": "43u", "b": "0"}   # 30 kOhm rhigh unit
L = 43.0                  # unit length
PITCH = 3.0               # unit pitch: 2 um body, 1 um space
PAD = (0.02, 1.98)        # Metal1 head across a unit
TAP = 1.0                 # ptap1 width
RING = (-2.2, -6.0, 31.2, 47.0)    # ptap ring's outer Activ edges
CX, CY = 33.8, 2.0        # Cff's MIM origin, 2.6 um past the ring
RIGHT = CX + 27.0         # block's right edge, past Cff's Metal5 plate
TOP = 44.2                # Metal2 track above the row
TRACK_A, TRACK_B, TRACK_C = -1.6, -2.8, -4.0   # Metal2 tracks below, 0.8 um wide

# Positions 0 to 9: D U L L U U L L U D
#   upper, sense to fb: RU1 at 8, RU2 at 1, RU3 at 4, RU4 at 5
#   lower, fb to vss:   RL1 at 6, RL2 at 7, RL3 at 2, RL4 at 3


def x(p):
    """Left edge of the unit at position p."""
    return p * PITCH


def head(cell, p, y1, y2):
    """Metal1 from a unit's head to y2."""
    rect(cell, M1, x(p) + PAD[0], y1, x(p) + PAD[1], y2)


def bottom(cell, p, track):
    """Metal1 from a unit's bottom head down to a Metal2 track, with its vias."""
    head(cell, p, track, -0.15)
    via_stack(cell, x(p) + PAD[0], track, x(p) + PAD[1], track + 0.8, M1, M2)


def top(cell, p):
    """Metal1 from a unit's top head up to the Metal2 track above, with its vias."""
    head(cell, p, L + 0.15, TOP + 0.8)
    via_stack(cell, x(p) + PAD[0], TOP, x(p) + PAD[1], TOP + 0.8, M1, M2)



def draw(layout):
    cell = layout.create_cell("ldo_divider")
    pins = {}

    # units and dummies in one row
    for p in range(10):
        place(cell, "rhigh", UNIT, x(p), 0.0)

    # substrate ring on vss
    ring(cell, "ptap1", *RING)

    # sense: bottom of 8, Cff
    bottom(cell, 8, TRACK_A)
    rect(cell, M2, x(8), TRACK_A, RIGHT, TRACK_A + 0.8)
    rect(cell, M5, CX, TRACK_A, CX + 3.0, CY)
    via_stack(cell, CX, TRACK_A, CX + 3.0, TRACK_A + 0.8, M2, M5)
    pins["sense"] = (M2, pin(cell, M2, RIGHT - 1.0, TRACK_A, RIGHT, TRACK_A + 0.8, "sense"))

    # upper_1: tops of 8 and 1
    top(cell, 8)
    top(cell, 1)
    rect(cell, M2, x(1), TOP, x(8) + PAD[1], TOP + 0.8)

    # upper_2: bottoms of 1 and 4
    bottom(cell, 1, TRACK_A)
    bottom(cell, 4, TRACK_A)
    rect(cell, M2, x(1), TRACK_A, x(4) + PAD[1], TRACK_A + 0.8)

    # upper_3: tops of 4 and 5
    rect(cell, M1, x(4) + PAD[0], L + 0.15, x(5) + PAD[1], L + 0.41)

    # fb: bottoms of 5 and 6
    rect(cell, M1, x(5) + PAD[0], -0.41, x(6) + PAD[1], -0.15)
    bottom(cell, 5, TRACK_C)
    rect(cell, M2, x(5), TRACK_C, RIGHT, TRACK_C + 0.8)
    via_stack(cell, CX + 20.0, TRACK_C, CX + 24.0, TRACK_C + 2.0, M2, TM1)
    rect(cell, TM1, CX + 20.0, TRACK_C, CX + 24.0, CY + 1.0)
    pins["fb"] = (M2, pin(cell, M2, RIGHT - 1.0, TRACK_C, RIGHT, TRACK_C + 0.8, "fb"))

    # Cff: top fb, bottom sense
    place(cell, "cmim", {"w": "26u", "l": "26u"}, CX, CY)

    # lower_1: tops of 6 and 7
    rect(cell, M1, x(6) + PAD[0], L + 0.15, x(7) + PAD[1], L + 0.41)

    # lower_2: bottoms of 7 and 2
    bottom(cell, 7, TRACK_B)
    bottom(cell, 2, TRACK_B)
    rect(cell, M2, x(2), TRACK_B, x(7) + PAD[1], TRACK_B + 0.8)

    # lower_3: tops of 2 and 3
    rect(cell, M1, x(2) + PAD[0], L + 0.15, x(3) + PAD[1], L + 0.41)

    # vss: bottom of 3, dummies
    ring_bottom, ring_top = RING[1] + TAP - 0.08, RING[3] - TAP + 0.08
    head(cell, 3, ring_bottom, -0.15)
    for p in (0, 9):
        head(cell, p, ring_bottom, -0.15)
        head(cell, p, L + 0.15, ring_top)
    vy = L / 2
    via_stack(cell, RING[0] + 0.08, vy - 1.0, RING[0] + TAP - 0.08, vy + 1.0, M1, M2)
    pins["vss"] = (M2, pin(cell, M2, RING[0] + 0.08, vy - 1.0, RING[0] + TAP - 0.08, vy + 1.0, "vss"))
    return cell, pins


if __name__ == "__main__":
    layout = new_layout()
    cell, _ = draw(layout)
    write(layout, cell, "build/gds/ldo_divider.gds")
