"""Trim DAC netlist writer."""

import sys
from pathlib import Path

BITS = 4
ELEMENTS_PER_UNIT = 2
OUTPUT = Path(__file__).resolve().parent / "scoria_trim_dac.spice"

# Junction areas as drawn, where neighbouring fingers share every diffusion
SOURCE = "sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29"
SWITCH = "sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29"
DRIVE_N = "sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58"
DRIVE_P = "sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58"

HEADER = """\
* scoria trim DAC
* Written by circuits/make_trim_dac.py. Edit that script, not this file.

.subckt scoria_trim_dac p vbp vcas trim3 trim2 trim1 trim0 vdd vss

* Each unit is two source elements of W = 4 um, L = 1 um at 4 uA, the same
* instance as M_P2 and the bias PMOS diode, so that every ratio is a count of
* identical instances. Every element is its own instance (no nf, no m) to keep
* its own mismatch draw.

* The steering and dump switches are cascodes in saturation, gates at vcas
* when on and at vdd when off. The unit drains (drain0 to drain3) then sit at
* vcas + V_SG and never follow p, so a steered unit loads p with one switch
* drain only. Switches that conduct in triode with their gates on vss put
* their channel charge on p and added quadrature HD2 with every code.
* W = 4 um at L = 0.5 um per unit keeps that drain small. At the crest of
* the slow corners at 1.7 V, p rises above vcas + |V_T| and the conducting
* switches enter triode. A wider switch does not move that limit and loads p
* more, so only a higher vcas with lower-V_Dsat units would.
"""


def unit_lines(bit: int, unit: int) -> list[str]:
    lines = [f"xsource{bit}_{unit}_{element} drain{bit} vbp vdd vdd {SOURCE}"
             for element in range(1, ELEMENTS_PER_UNIT + 1)]
    lines.append(f"xsteer{bit}_{unit} p steer_gate{bit} drain{bit} vdd {SWITCH}")
    lines.append(f"xdump{bit}_{unit} vss dump_gate{bit} drain{bit} vdd {SWITCH}")
    return lines


def drive_lines(bit: int) -> list[str]:
    # A pin high steers its group to p: steer gate to vcas, dump gate to vdd.
    return [
        f"xinvert{bit}_n trim{bit}_n trim{bit} vss vss {DRIVE_N}",
        f"xinvert{bit}_p trim{bit}_n trim{bit} vdd vdd {DRIVE_P}",
        f"xsteer_gate{bit}_n steer_gate{bit} trim{bit} vcas vss {DRIVE_N}",
        f"xsteer_gate{bit}_p steer_gate{bit} trim{bit} vdd vdd {DRIVE_P}",
        f"xdump_gate{bit}_n dump_gate{bit} trim{bit}_n vcas vss {DRIVE_N}",
        f"xdump_gate{bit}_p dump_gate{bit} trim{bit}_n vdd vdd {DRIVE_P}",
    ]


def netlist() -> str:
    blocks = [HEADER]
    for bit in range(BITS):
        units = 2 ** bit
        lines = [f"* bit {bit}, {units} unit{'s' if units > 1 else ''}"]
        for unit in range(1, units + 1):
            lines += unit_lines(bit, unit)
        blocks.append("\n".join(lines) + "\n")

        blocks.append("\n".join([f"* bit {bit} gate drive"] + drive_lines(bit)) + "\n")
    blocks.append(".ends scoria_trim_dac\n")
    return "\n".join(blocks)


def main() -> int:
    text = netlist()
    OUTPUT.write_text(text)
    print(f"make_trim_dac: wrote {OUTPUT.name}, {text.count(chr(10))} lines", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
