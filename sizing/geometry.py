"""Junction areas and perimeters of a multi-finger sg13_lv device.

These follow the defaults of the kit's subcircuit (source and drain strip
lengths z1 = 0.34 um at the ends, z2 = 0.38 um between fingers), so a device
with explicit areas sees the same junctions as one that left them to the kit.
"""

Z_END_UM = 0.34
Z_INNER_UM = 0.38


def junctions(width_um, fingers):
    """Return (as, ad, ps, pd) in um^2 and um."""
    finger = width_um / fingers
    if fingers % 2:
        inner = (fingers - 1) / 2.0
        area = finger * (Z_END_UM + inner * Z_INNER_UM)
        perimeter = 2.0 * (finger * (inner + 1.0) + Z_END_UM + inner * Z_INNER_UM)
        return area, area, perimeter, perimeter
    inner = max(fingers - 2, 0) / 2.0
    source_area = finger * (2.0 * Z_END_UM + inner * Z_INNER_UM)
    drain_area = finger * Z_INNER_UM / 2.0 * fingers
    source_perimeter = 2.0 * (finger * (2.0 + inner) + 2.0 * Z_END_UM + inner * Z_INNER_UM)
    drain_perimeter = (finger + Z_INNER_UM) * fingers
    return source_area, drain_area, source_perimeter, drain_perimeter


def spice_text(area):
    source_area, drain_area, source_perimeter, drain_perimeter = area
    return "as=%.4gp ad=%.4gp ps=%.4gu pd=%.4gu" % (
        source_area, drain_area, source_perimeter, drain_perimeter)
