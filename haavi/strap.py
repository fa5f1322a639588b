import math

# sheet resistance (ohm/sq) and thickness (um) of the metals, from the kit's typical ITF stack
METALS = {
    "Metal1": (0.110, 0.42), "Metal2": (0.088, 0.49), "Metal3": (0.088, 0.49),
    "Metal4": (0.088, 0.49), "Metal5": (0.088, 0.49),
    "TopMetal1": (0.018, 2.0), "TopMetal2": (0.011, 3.0),
}


def bar_inductance(length_um, width_um, thickness_um):
    """Partial self-inductance in henries of a straight rectangular bar, by Grover's formula
    L = (mu0 / 2 pi) l (ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l)."""
    if min(length_um, width_um, thickness_um) <= 0:
        raise ValueError("a strap needs a positive length, width and thickness")
    length, perimeter = length_um * 1e-6, (width_um + thickness_um) * 1e-6
    return 2e-7 * length * (math.log(2 * length / perimeter) + 0.5 + 0.2235 * perimeter / length)


def strap(length_um, width_um, metals):
    """Inductance (H) and resistance (ohm) of a strap drawn on stacked metals tied by vias.
    The stack carries the current as one bar as thick as its metals together, and its
    metals conduct in parallel."""
    if not metals:
        raise ValueError("a strap needs at least one metal")
    if min(length_um, width_um) <= 0:
        raise ValueError("a strap needs a positive length and width")
    thickness = sum(METALS[metal][1] for metal in metals)
    conductance = sum(width_um / (METALS[metal][0] * length_um) for metal in metals)
    return bar_inductance(length_um, width_um, thickness), 1.0 / conductance
