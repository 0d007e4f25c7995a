"""MOSFET instance lines for the netlist writers"""

import pathlib


def device(name, drain, gate, source, bulk, model, width, length, units=1):
    """One kit MOSFET with its junction areas and perimeters for a single finger.

    units > 1 writes so many equal devices in parallel as one instance: m repeats the
    device, and the kit's mult divides its mismatch by the root of the count, as for
    that many separate units."""
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    line = (f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} "
            f"w={width:g} l={length:g} ad={area:.4g} as={area:.4g} "
            f"pd={perimeter:.4g} ps={perimeter:.4g}")
    return line if units == 1 else f"{line} mult={units} m={units}"


def write_beside(script, text):
    """Write a netlist next to the script that makes it, with the script's stem"""
    target = pathlib.Path(script).with_suffix(".spice")
    target.write_text(text)
    print(f"wrote {target}")
