"""Per-metre R, L, G and C of the tile's feed line, a TopMetal2 microstrip over a Metal1 ground plane.

Z0 and the effective permittivity follow Hammerstad and Jensen ("Accurate Models for Microstrip
Computer-Aided Design", IEEE MTT-S International Microwave Symposium Digest, 1980), with their
correction for the strip's thickness. The conductor loss follows Wheeler's incremental inductance
rule ("Formulas for the Skin Effect", Proceedings of the IRE, 1942): every surface of a conductor
is receded by a small step, and the change of the per-metre inductance, times the surface
resistance over mu0, is that conductor's per-metre resistance.
"""
import argparse
import cmath
import math
import os
import re
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
LAYER_TABLE = os.path.join(KIT, "libs.tech", "parasitics", "itf", "sg13g2_typ.itf")

STRIP = "TopMetal2"
GROUND = "Metal1"
CARRIER_HZ = 110e9
TARGET_OHMS = 50.0

# drawn width, on the 0.5 um grid nearest to 50 ohm
WIDTH_UM = 17.5

MU0 = 4e-7 * math.pi
LIGHT = 299792458.0
ETA0 = MU0 * LIGHT
NEPER_DB = 20 / math.log(10)

# recession step of the incremental inductance rule, in um
RECESSION_UM = 1e-3


class LayerError(Exception):
    pass


def read_stack(path=LAYER_TABLE):
    """Dielectrics and conductors of the kit's layer table, listed top down as the table gives them.

    Each entry is (kind, name, fields) with THICKNESS in um, ER for a dielectric and RPSQ in ohm
    for a conductor.
    """
    if not os.path.isfile(path):
        raise LayerError(f"no layer table at {path}; set PDK_ROOT")
    stack = []
    with open(path) as handle:
        for line in handle:
            found = re.match(r"\s*(DIELECTRIC|CONDUCTOR)\s+(\w+)\s*\{(.*)\}", line)
            if not found:
                continue
            kind, name, body = found.groups()
            fields = {key.upper(): float(value) for key, value in re.findall(r"(\w+)\s*=\s*([-+.\deE]+)", body)}
            if "THICKNESS" not in fields:
                raise LayerError(f"{path}: {name} has no THICKNESS")
            stack.append((kind, name, fields))
    if not stack:
        raise LayerError(f"{path}: no layers")
    return stack


def heights(stack):
    """Bottom and top of every conductor in um above the bottom of the table, and the dielectrics' stack.

    The table lists layers top down. Each dielectric sits on the one below it, and each conductor
    sits on the dielectric below it, embedded in the one it is listed under.
    """
    conductors = {}
    dielectrics = []
    level = 0.0
    for kind, name, fields in reversed(stack):
        thickness = fields["THICKNESS"]
        if kind == "DIELECTRIC":
            dielectrics.append((name, level, level + thickness, fields.get("ER"), fields.get("TAND")))
            level += thickness
        else:
            conductors[name] = (level, level + thickness, fields)
    return conductors, dielectrics


def line_stack(path=LAYER_TABLE):
    """Height of the strip over the ground, thicknesses, conductivities and the permittivity between."""
    conductors, dielectrics = heights(read_stack(path))
    for name in (STRIP, GROUND):
        if name not in conductors:
            raise LayerError(f"{path}: no conductor {name}")
        if "RPSQ" not in conductors[name][2]:
            raise LayerError(f"{path}: {name} has no RPSQ")
    strip_bottom, strip_top, strip = conductors[STRIP]
    ground_bottom, ground_top, ground = conductors[GROUND]

    # every dielectric between the ground's top and the strip's bottom
    between = [layer for layer in dielectrics if layer[2] > ground_top and layer[1] < strip_bottom]
    if not between:
        raise LayerError(f"{path}: no dielectric between {GROUND} and {STRIP}")
    permittivities = {layer[3] for layer in between}
    if None in permittivities or len(permittivities) != 1:
        raise LayerError(f"{path}: the oxide between {GROUND} and {STRIP} has ER {sorted(map(str, permittivities))}")
    tangents = {layer[4] for layer in between}
    return {
        "height_um": strip_bottom - ground_top,
        "strip_um": strip["THICKNESS"],
        "ground_um": ground["THICKNESS"],
        "strip_siemens": 1 / (strip["RPSQ"] * strip["THICKNESS"] * 1e-6),
        "ground_siemens": 1 / (ground["RPSQ"] * ground["THICKNESS"] * 1e-6),
        "permittivity": permittivities.pop(),
        "loss_tangent": None if None in tangents else max(tangents),
    }


def air_impedance(u):
    """Z0 of the strip in air at width over height u."""
    shape = 6 + (2 * math.pi - 6) * math.exp(-((30.666 / u) ** 0.7528))
    return ETA0 / (2 * math.pi) * math.log(shape / u + math.sqrt(1 + (2 / u) ** 2))


def effective_permittivity(u, permittivity):
    """Effective permittivity of a zero-thickness strip at width over height u."""
    a = 1 + math.log((u**4 + (u / 52) ** 2) / (u**4 + 0.432)) / 49 + math.log(1 + (u / 18.1) ** 3) / 18.7
    b = 0.564 * ((permittivity - 0.9) / (permittivity + 3)) ** 0.053
    return (permittivity + 1) / 2 + (permittivity - 1) / 2 * (1 + 10 / u) ** (-a * b)


def microstrip(width, thickness, height, permittivity):
    """Z0, effective permittivity and per-metre inductance of a strip of finite thickness (um)."""
    u = width / height
    step = thickness / height
    air_step = step / math.pi * math.log(1 + 4 * math.e / (step / math.tanh(math.sqrt(6.517 * u)) ** 2))
    dielectric_step = air_step * (1 + 1 / math.cosh(math.sqrt(permittivity - 1))) / 2
    u_air = u + air_step
    u_dielectric = u + dielectric_step
    impedance = air_impedance(u_dielectric) / math.sqrt(effective_permittivity(u_dielectric, permittivity))
    effective = effective_permittivity(u_dielectric, permittivity) * (
        air_impedance(u_air) / air_impedance(u_dielectric)) ** 2
    return impedance, effective, air_impedance(u_air) / LIGHT


def surface_resistance(conductivity, thickness_um, hertz):
    """Real part of the surface impedance of a conductor of finite thickness fed from one side."""
    depth = math.sqrt(1 / (math.pi * hertz * MU0 * conductivity))
    k = (1 + 1j) * thickness_um * 1e-6 / depth
    return ((1 + 1j) / (conductivity * depth) / cmath.tanh(k)).real, depth


def line(width=WIDTH_UM, hertz=CARRIER_HZ, path=LAYER_TABLE):
    """Per-metre R, L, G and C of the feed line at hertz, with Z0, effective permittivity and loss."""
    stack = line_stack(path)
    height, thickness = stack["height_um"], stack["strip_um"]
    impedance, effective, inductance = microstrip(width, thickness, height, stack["permittivity"])
    capacitance = math.sqrt(effective) / (impedance * LIGHT)

    strip_rs, strip_depth = surface_resistance(stack["strip_siemens"], thickness, hertz)
    ground_rs, ground_depth = surface_resistance(stack["ground_siemens"], stack["ground_um"], hertz)

    # the strip's faces recede: narrower, thinner and further from the ground; the ground's face only drops away
    step = RECESSION_UM
    strip_change = (microstrip(width - 2 * step, thickness - 2 * step, height + step, stack["permittivity"])[2]
                    - inductance) / (step * 1e-6)
    ground_change = (microstrip(width, thickness, height + step, stack["permittivity"])[2]
                     - inductance) / (step * 1e-6)
    resistance = (strip_rs * strip_change + ground_rs * ground_change) / MU0

    tangent = stack["loss_tangent"]
    omega = 2 * math.pi * hertz
    conductance = omega * capacitance * tangent * (effective - 1) / effective * stack["permittivity"] / (
        stack["permittivity"] - 1) if tangent else 0.0

    gamma = cmath.sqrt((resistance + 1j * omega * inductance) * (conductance + 1j * omega * capacitance))
    return {
        "width_um": width,
        "height_um": height,
        "strip_um": thickness,
        "ground_um": stack["ground_um"],
        "permittivity": stack["permittivity"],
        "loss_tangent": tangent,
        "strip_depth_um": strip_depth * 1e6,
        "ground_depth_um": ground_depth * 1e6,
        "strip_rs": strip_rs,
        "ground_rs": ground_rs,
        "r": resistance,
        "l": inductance,
        "g": conductance,
        "c": capacitance,
        "z0": impedance,
        "effective_permittivity": effective,
        "db_per_mm": gamma.real * NEPER_DB * 1e-3,
        "degrees_per_mm": math.degrees(gamma.imag) * 1e-3,
    }


def width_for(ohms=TARGET_OHMS, path=LAYER_TABLE):
    """Strip width in um that gives ohms, by bisection."""
    stack = line_stack(path)
    low, high = 0.1, 20 * stack["height_um"]
    while high - low > 1e-4:
        middle = (low + high) / 2
        if microstrip(middle, stack["strip_um"], stack["height_um"], stack["permittivity"])[0] > ohms:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--width", type=float, default=WIDTH_UM, help="strip width in um")
    parser.add_argument("--hertz", type=float, default=CARRIER_HZ)
    arguments = parser.parse_args(argv)
    try:
        figures = line(arguments.width, arguments.hertz)
        exact = width_for()
    except LayerError as error:
        print(f"feed_line: {error}", file=sys.stderr)
        return 1

    tangent = figures["loss_tangent"]
    print(f"layer table = {LAYER_TABLE}")
    print(f"strip = {STRIP}, {figures['strip_um']:g} um thick, {figures['width_um']:g} um wide "
          f"({exact:.2f} um for {TARGET_OHMS:g} ohm)")
    print(f"ground = {GROUND}, {figures['ground_um']:g} um thick, {figures['height_um']:.3f} um below the strip")
    print(f"oxide er = {figures['permittivity']:g}, loss tangent = {'none given' if tangent is None else tangent}")
    print(f"skin depth = {figures['strip_depth_um']:.3f} um strip, {figures['ground_depth_um']:.3f} um ground "
          f"at {arguments.hertz / 1e9:g} GHz")
    print(f"surface resistance = {figures['strip_rs']:.5f} ohm strip, {figures['ground_rs']:.5f} ohm ground")
    print(f"r = {figures['r']:.5g} ohm/m")
    print(f"l = {figures['l']:.5g} H/m")
    print(f"g = {figures['g']:.5g} S/m")
    print(f"c = {figures['c']:.5g} F/m")
    print(f"z0 = {figures['z0']:.4g} ohm")
    print(f"effective_permittivity = {figures['effective_permittivity']:.4g}")
    print(f"loss = {figures['db_per_mm']:.4g} dB/mm")
    print(f"phase = {figures['degrees_per_mm']:.4g} deg/mm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
