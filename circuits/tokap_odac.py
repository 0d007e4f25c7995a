#!/usr/bin/env python3
"""Offset DAC netlist writer"""

from mosfet_line import device, write_beside

BITS = 5
N_UNIT = (0.42, 5.7)
P_UNIT = (0.84, 5.4)
CASCODE_LENGTH = 1.0
P_CASCODE_LENGTH = 2.0
CASCODE_DIODE = (0.42, 12.0)
SWITCH_LENGTH = 0.35
MIN_WIDTH_UM = 0.42


def cascode_width(units, unit_width):
    """The units' width, which keeps the cascodes' own overdrive below the units'"""
    return round(max(MIN_WIDTH_UM, units * unit_width), 3)


def nand_lines(tag, first, second, output):
    """NAND of first and second, then an inverter: output and its complement {output}b"""
    return [
        device(f"xan{tag}", f"{output}b", first, f"and{tag}", "vss", "nfet_01v8", 0.42, 0.15),
        device(f"xbn{tag}", f"and{tag}", second, "vss", "vss", "nfet_01v8", 0.42, 0.15),
        device(f"xap{tag}", f"{output}b", first, "vdd", "vdd", "pfet_01v8", 0.42, 0.35),
        device(f"xbp{tag}", f"{output}b", second, "vdd", "vdd", "pfet_01v8", 0.42, 0.35),
        device(f"xin{tag}", output, f"{output}b", "vss", "vss", "nfet_01v8", 0.42, 0.15),
        device(f"xip{tag}", output, f"{output}b", "vdd", "vdd", "pfet_01v8", 0.84, 0.35),
    ]


def steer_lines(tag, node, units, polarity):
    """Transmission gate from a cascode drain to vx while on{tag} is high, dump otherwise"""
    # Use an lvt pfet on the sourcing side only. A standard pfet left a dead zone near 0.9 V
    # at ss_cold, and an lvt pfet on the sinking side leaks from vdd into vx.
    pass_model = "pfet_01v8_lvt" if polarity == "p" else "pfet_01v8"
    lines = [
        device(f"xsn{tag}", "vx", f"on{tag}", node, "vss", "nfet_01v8", 0.42 * units, SWITCH_LENGTH),
        device(f"xsp{tag}", "vx", f"on{tag}b", node, "vdd", pass_model, 0.84 * units, SWITCH_LENGTH),
    ]
    if polarity == "n":
        lines.append(device(f"xdp{tag}", node, f"on{tag}", "vdd", "vdd", "pfet_01v8", 0.84 * units, SWITCH_LENGTH))
    else:
        lines.append(device(f"xdn{tag}", node, f"on{tag}b", "vss", "vss", "nfet_01v8", 0.42 * units, SWITCH_LENGTH))
    return lines


def bit_lines(bit):
    units = 2 ** bit
    lines = [f"* bit {bit}, {units} unit{'s' if units > 1 else ''} each way"]
    lines.append(device(f"xn{bit}u", f"dn{bit}", "nbias", "vss", "vss", "nfet_01v8", *N_UNIT, units))
    lines.append(device(f"xnc{bit}", f"cn{bit}", "ngate", f"dn{bit}", "vss", "nfet_01v8",
                        cascode_width(units, N_UNIT[0]), CASCODE_LENGTH))
    lines.append(device(f"xp{bit}u", f"dp{bit}", "pbias", "vdd", "vdd", "pfet_01v8_lvt", *P_UNIT, units))
    lines.append(device(f"xpc{bit}", f"cp{bit}", "pgate", f"dp{bit}", "vdd", "pfet_01v8_lvt",
                        cascode_width(units, P_UNIT[0]), P_CASCODE_LENGTH))
    lines.append(f"* bit {bit} steering")
    lines += nand_lines(f"n{bit}", f"om{bit}", "osb", f"onn{bit}")
    lines += nand_lines(f"p{bit}", f"om{bit}", "os", f"onp{bit}")
    lines += steer_lines(f"n{bit}", f"cn{bit}", units, "n")
    lines += steer_lines(f"p{bit}", f"cp{bit}", units, "p")
    lines.append("")
    return lines


def half_lines():
    return [
        "* half step against the sign, two units in series each way",
        device("xnh0", "hn", "nbias", "vss", "vss", "nfet_01v8", *N_UNIT),
        device("xnh1", "dnh", "nbias", "hn", "vss", "nfet_01v8", *N_UNIT),
        device("xnhc", "cnh", "ngate", "dnh", "vss", "nfet_01v8", N_UNIT[0], CASCODE_LENGTH),
        device("xph0", "hp", "pbias", "vdd", "vdd", "pfet_01v8_lvt", *P_UNIT),
        device("xph1", "dph", "pbias", "hp", "vdd", "pfet_01v8_lvt", *P_UNIT),
        device("xphc", "cph", "pgate", "dph", "vdd", "pfet_01v8_lvt", P_UNIT[0], P_CASCODE_LENGTH),
        "* half step steering",
        *nand_lines("nh", "oh", "os", "onnh"),
        *nand_lines("ph", "oh", "osb", "onph"),
        *steer_lines("nh", "cnh", 1, "n"),
        *steer_lines("ph", "cph", 1, "p"),
        "",
    ]


def cascode_bias_lines():
    return [
        "* p cascode level, one n unit through a long diode",
        "* pcas suits the core's units but leaves these, whose Vdsat is pbias's own overdrive,",
        "* at the edge of triode. The diode runs at a quarter of the units' density, so the",
        "* cascodes hold their sources about one overdrive further from vdd.",
        device("xcbn", "pcl", "nbias", "vss", "vss", "nfet_01v8", *N_UNIT),
        device("xcbp", "pcl", "pcl", "vdd", "vdd", "pfet_01v8_lvt", *CASCODE_DIODE),
        "xcbc pcl vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF holds pcl against the cascodes' gate coupling",
        "",
        "* array power: both while cal is high, only the sign's own once done",
        "* Every unit of a powered array stays in saturation whatever the code, so the",
        "* search never moves the gate charge on nbias and pbias, which the core shares.",
        device("xsn", "osb", "os", "vss", "vss", "nfet_01v8", 0.42, 0.15),
        device("xsp", "osb", "os", "vdd", "vdd", "pfet_01v8", 0.84, 0.35),
        device("xcn", "calb", "cal", "vss", "vss", "nfet_01v8", 0.42, 0.15),
        device("xcp", "calb", "cal", "vdd", "vdd", "pfet_01v8", 0.84, 0.35),
        *nand_lines("pw", "os", "calb", "pwp"),
        *nand_lines("nw", "osb", "calb", "pwn"),
        "* n cascodes to ncas unless only the p array is powered",
        device("xgnn", "ncas", "pwpb", "ngate", "vss", "nfet_01v8", 0.42, 0.15),
        device("xgnp", "ncas", "pwp", "ngate", "vdd", "pfet_01v8", 0.84, 0.35),
        device("xgno", "ngate", "pwp", "vss", "vss", "nfet_01v8", 0.42, 0.15),
        "* p cascodes to pcl unless only the n array is powered",
        device("xgpn", "pcl", "pwnb", "pgate", "vss", "nfet_01v8", 0.42, 0.15),
        device("xgpp", "pcl", "pwn", "pgate", "vdd", "pfet_01v8", 0.84, 0.35),
        device("xgpo", "pgate", "pwnb", "vdd", "vdd", "pfet_01v8", 0.84, 0.35),
        "cwng ngate vss 10f",
        "cwpg pgate vss 10f",
        "",
    ]


def netlist():
    lines = [
        "* Tokap offset DAC",
        "* Written by circuits/tokap_odac.py; edit the script, not this file.",
        "* Sign and magnitude: os high sources the code's current into vx from the p units,",
        "* os low sinks it through the n units. Every bit is so many unit devices (one instance, m and",
        "* the kit's mult repeating the unit and its mismatch as separate units would), long and in",
        f"* strong inversion for matching (n {N_UNIT[0]:g}/{N_UNIT[1]:g}, p {P_UNIT[0]:g}/{P_UNIT[1]:g}, about 0.36 uA each",
        "* at tt). Each bit steers its current to vx or to a dump at the far rail.",
        "",
        ".subckt tokap_odac vdd vss vx nbias pbias ncas os om0 om1 om2 om3 om4 oh cal",
        "",
    ]
    lines += cascode_bias_lines()
    for bit in range(BITS):
        lines += bit_lines(bit)
    lines += half_lines()
    lines += ["* wire load", "cwx vx vss 20f", ".ends"]
    return "\n".join(lines) + "\n"


def main():
    write_beside(__file__, netlist())


if __name__ == "__main__":
    main()
