#!/usr/bin/env python3
"""Trim array netlist writer"""

from mosfet_line import device, write_beside

DIODE_UNITS = 3
P_UNIT = (5.0, 1.25)
N_UNIT = (4.0, 1.0)
MIN_WIDTH_UM = 2.0
K3_STEP = 3 * 0.44 / 31
BITS = 5
SPLIT_UNITS = 1.1


def slice_size(units, unit):
    """Width and length of a slice of so many units, keeping W/L under the minimum width"""
    width, length = units * unit[0], unit[1]
    if width < MIN_WIDTH_UM:
        length *= MIN_WIDTH_UM / width
        width = MIN_WIDTH_UM
    return round(width, 3), round(length, 3)


def bit_lines(bit):
    width = round(DIODE_UNITS * K3_STEP * 2 ** bit, 3)
    pieces = max(1, round(width / SPLIT_UNITS))
    piece = round(width / pieces, 3)
    lines = [f"* bit {bit}, {width:g} units against the {DIODE_UNITS} units of the stage-3 diodes"]
    for index in range(pieces):
        tag = "" if pieces == 1 else chr(ord("a") + index)
        p_width, p_length = slice_size(piece, P_UNIT)
        n_width, n_length = slice_size(piece, N_UNIT)
        lines += [
            device(f"xp{bit}{tag}", f"tp{bit}", "g3p", "vdd", "vdd", "pfet_01v8_lvt", p_width, p_length),
            device(f"xpc{bit}{tag}", "vx", f"pg{bit}", f"tp{bit}", "vdd", "pfet_01v8_lvt", round(16 * piece, 3), 2),
            device(f"xn{bit}{tag}", f"tn{bit}", "g3n", "vss", "vss", "nfet_01v8", n_width, n_length),
            device(f"xnc{bit}{tag}", "vx", f"ng{bit}", f"tn{bit}", "vss", "nfet_01v8", max(MIN_WIDTH_UM, round(4 * piece, 3)), 1),
        ]
    lines += [
        f"* bit {bit} cascode gate switches",
        device(f"xin{bit}", f"bb{bit}", f"b{bit}", "vss", "vss", "nfet_01v8", 0.42, 0.15),
        device(f"xip{bit}", f"bb{bit}", f"b{bit}", "vdd", "vdd", "pfet_01v8", 0.84, 0.15),
        device(f"xgn{bit}", "ncas", f"b{bit}", f"ng{bit}", "vss", "nfet_01v8", 0.42, 0.15),
        device(f"xgnp{bit}", "ncas", f"bb{bit}", f"ng{bit}", "vdd", "pfet_01v8", 0.84, 0.15),
        device(f"xgno{bit}", f"ng{bit}", f"bb{bit}", "vss", "vss", "nfet_01v8", 0.42, 0.15),
        device(f"xgp{bit}", "pcas", f"b{bit}", f"pg{bit}", "vss", "nfet_01v8", 0.42, 0.15),
        device(f"xgpp{bit}", "pcas", f"bb{bit}", f"pg{bit}", "vdd", "pfet_01v8", 0.84, 0.15),
        device(f"xgpo{bit}", f"pg{bit}", f"b{bit}", "vdd", "vdd", "pfet_01v8", 0.84, 0.15),
        f"cwg{bit} ng{bit} vss 2f",
        f"cwp{bit} pg{bit} vss 2f",
        "",
    ]
    return lines


def netlist():
    lines = [
        "* Tokap trim array",
        "* Written by circuits/tokap_trim.py; edit the script, not this file.",
        "* Binary slices of the last stage, n and p together, switched at their cascode gates",
        "* so that the bottom devices keep loading g3n and g3p whatever the code. Slices under",
        "* 2 um keep W/L by a longer channel, because narrower devices carry up to a quarter",
        "* more current for their width; cascodes match the main ones' density.",
        "",
        ".subckt tokap_trim vdd vss vx g3n g3p ncas pcas b0 b1 b2 b3 b4",
        "",
    ]
    for bit in range(BITS):
        lines += bit_lines(bit)
    lines += ["* wire load", "cwx vx vss 30f", ".ends"]
    return "\n".join(lines) + "\n"


def main():
    write_beside(__file__, netlist())


if __name__ == "__main__":
    main()
