"""Writes coarse_ladder.sch and coarse_ladder.sym: python3 xschem/coarse_ladder.py."""
from pathlib import Path

HERE = Path(__file__).resolve().parent
TAPS = 32
REFERENCE_UNITS = 40

# relative resistance of each step from t0 up, corrected by the trim bench's steps of every
# comparator on the ladder at tt, ss and ff (python3 -m gumflash.sizing --grading)
HIGH_WEIGHTS = [1.091, 1.083, 1.075, 1.067, 1.059, 1.051, 1.043, 1.035, 1.027, 1.020, 1.011, 1.003, 0.996, 0.988,
                0.981, 0.974, 0.995, 0.989, 0.984, 0.979, 0.974, 0.969, 0.965, 0.961, 0.958, 0.955, 0.953, 0.952,
                0.952, 0.953, 0.956]
LOW_WEIGHTS = [1.075, 1.066, 1.055, 1.046, 1.036, 1.026, 1.017, 1.008, 0.999, 0.990, 0.982, 0.974, 0.965, 0.958,
               0.950, 0.945, 0.993, 0.989, 0.984, 0.980, 0.977, 0.974, 0.973, 0.973, 0.974, 0.978, 0.985, 0.996,
               1.013, 1.040, 1.081]
# res_high_po_5p73 is about 56.6 ohm per um plus 1.28 um worth of ends at every corner
STEP_OHMS = 194.0
OHMS_PER_UM = 56.6
END_UM = 1.284

# Each ladder pins its replica's threshold at codes 0, 16 and 31 to levels in
# 6.25 mV units above vcm (d) or below it (r), 16 and 15 codes apart. The last
# figure of each pin is the side of its loop's MIM capacitor in um. The low ladder serves the msb and
# comparators 1 to 3, whose thresholds near vcm drift away from slice 8's over
# the corners. The high ladder's bottom replica sits at t0, in weak inversion at
# ss cold, where its loop crossed over at 1.6 MHz with 0.4 pF; 0.14 pF keeps
# 52 degrees at ff.
LADDERS = {
    "coarse_ladder": {"copy": "slice 8", "replica": (0.5, 5.0), "copies": 3, "below": 0, "weights": HIGH_WEIGHTS,
                      "pins": (("b", "t0", "d34", 8), ("m", "t16", "d17", 14), ("t", "t31", "d1", 14))},
    "coarse_ladder_low": {"copy": "slice 2", "replica": (0.85, 5.5), "copies": 5, "below": 12, "weights": LOW_WEIGHTS,
                          "pins": (("b", "t0", "d21", 14), ("m", "t16", "d4", 14), ("t", "t31", "r12", 14))},
}
CAPACITOR_NOTES = {14: "0.4 pF, dominant pole", 8: "0.14 pF, slow replica at ss cold"}

MOS_AREAS = """ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0"""


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.0 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def label(self, x, y, net, flip=0):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def note(self, x, y, text):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def mos(self, x, y, name, model, w, l, drain, gate, source, body, note=None, fingers=1):
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nL={l}\nW={w}\nnf={fingers}\nmult=1\n"
                          f"{MOS_AREAS}\nmodel={model}\nspiceprefix=X\n}}")
        self.label(x + 20, y - 30, drain, 1)
        self.label(x - 20, y, gate)
        self.label(x + 20, y + 30, source, 1)
        self.label(x + 20, y, body, 1)
        if note:
            self.note(x + 60, y - 10, note)

    def resistor(self, x, y, name, model, length, plus, minus, note=None):
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nL={length}\nmodel={model}\n"
                          f"spiceprefix=X\nmult=1}}")
        self.label(x, y - 30, plus, 1)
        self.label(x, y + 30, minus, 1)
        self.label(x - 20, y, "vss")
        if note:
            self.note(x + 30, y - 10, note)

    def capacitor(self, x, y, name, side, size, note=None):
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={size} L={size} MF=1 "
                          f"spiceprefix=X}}")
        self.label(x, y - 30, side, 1)
        self.label(x, y + 30, "vss", 1)
        if note:
            self.note(x + 30, y - 10, note)

    def inverter(self, x, y, name, a, out, note=None):
        self.lines.append(f"C {{sky130_stdcells/inv_1.sym}} {x} {y} 0 0 {{name={name} VGND=vss VNB=vss VPB=vdd VPWR=vdd "
                          f"prefix=sky130_fd_sc_hd__ }}")
        self.label(x - 40, y, a)
        self.label(x + 40, y, out, 1)
        if note:
            self.note(x - 40, y + 30, note)


def pins():
    return (["onb", "vcm", "vref"], [f"t{k}" for k in range(TAPS)], ["vdd", "vss"])


def schematic(ladder):
    sheet = Sheet()
    inputs, outputs, supplies = pins()
    for row, name in enumerate(inputs):
        sheet.lines.append(f"C {{ipin.sym}} -800 {-1000 + 30 * row} 0 0 {{name=p_{name} lab={name}}}")
    for row, name in enumerate(outputs):
        sheet.lines.append(f"C {{opin.sym}} -800 {-900 + 30 * row} 0 0 {{name=p_{name} lab={name}}}")
    for row, name in enumerate(supplies):
        sheet.lines.append(f"C {{iopin.sym}} -800 {100 + 30 * row} 0 0 {{name=p_{name} lab={name}}}")
    sheet.note(-800, -1100, "generated by xschem/coarse_ladder.py")

    sheet.inverter(-500, -1000, "x1", "onb", "on")

    # reference levels in 6.25 mV units above vcm (d) and below it (r)
    sheet.mos(-300, -1000, "MS1", "nfet_01v8_lvt", 0.84, 0.15, "vref", "on", f"d{REFERENCE_UNITS}", "vss",
              "divider off in power-down")
    sheet.mos(-300, -900, "MS2", "pfet_01v8_lvt", 0.84, 0.35, "vref", "onb", f"d{REFERENCE_UNITS}", "vdd")
    for unit in range(REFERENCE_UNITS, 0, -1):
        below = f"d{unit - 1}" if unit > 1 else "vcm"
        note = "40 units of 6.25 mV, about 0.7 uA" if unit == REFERENCE_UNITS else None
        sheet.resistor(-100, -1000 + 70 * (REFERENCE_UNITS - unit), f"RD{unit}", "res_high_po_0p35", 8, f"d{unit}", below, note)
    if ladder["below"]:
        # The return string carries the divider's current from vcm to vss, so the
        # vcm pin carries almost none. Its lower part is one long resistor.
        for unit in range(1, ladder["below"] + 1):
            above = f"r{unit - 1}" if unit > 1 else "vcm"
            sheet.resistor(200, -1000 + 70 * unit, f"RR{unit}", "res_high_po_0p35", 8, above, f"r{unit}")
        # vcm over the divider's current is 144 units at tt, each 8 um plus 0.969 um of ends
        rest = (144 - ladder["below"]) * (8 + 0.969) - 0.969
        sheet.resistor(200, -1000 + 70 * (ladder["below"] + 1), "RRB", "res_high_po_0p35", round(rest, 1),
                       f"r{ladder['below']}", "return", "rest of the return string")
        sheet.mos(200, 300, "MS3", "nfet_01v8_lvt", 0.84, 0.15, "return", "on", "vss", "vss", "return string off in power-down")

    # The replica header is wide because its drop moves every replica's threshold.
    sheet.mos(300, -1000, "MH1", "pfet_01v8_lvt", 40, 0.35, "vh", "onb", "vdd", "vdd", "replica header, 2 mV drop")
    sheet.mos(300, -900, "MH2", "pfet_01v8_lvt", 8, 0.35, "vf", "onb", "vdd", "vdd", "follower header")

    # three servo loops: each replica's threshold is pinned to a reference level
    # by the follower that drives its own trim gate and one tap of the ladder
    lp, w3 = ladder["replica"]
    for column, (end, tap, reference, size) in enumerate(ladder["pins"]):
        x0 = 600 + 900 * column
        out = f"x_{end}"
        for copy in range(ladder["copies"]):
            y = -1000 + 300 * copy
            note = f"replica of {ladder['copy']}, copies for about 80 uA a ladder" if copy == 0 else None
            sheet.mos(x0, y, f"M{end.upper()}P{copy}", "pfet_01v8_lvt", 0.84, lp, out, reference, "vh", "vdd", note)
            sheet.mos(x0, y + 100, f"M{end.upper()}N{copy}", "nfet_01v8_lvt", 1.0, 0.2, out, reference, f"s_{end}", "vss")
            sheet.mos(x0, y + 200, f"M{end.upper()}T{copy}", "nfet_01v8_lvt", w3, 0.5, f"s_{end}", tap, "vss", "vss",
                      fingers=2)
        sheet.mos(x0 + 400, -1000, f"MF{end.upper()}", "nfet_01v8_lvt", 30, 0.15, "vf", out, tap, "vss",
                  "follower, 1/gm well below the ladder")
        sheet.capacitor(x0 + 400, -800, f"C{end.upper()}", out, size, CAPACITOR_NOTES[size])
        sheet.mos(x0 + 400, -600, f"MZ{end.upper()}", "pfet_01v8_lvt", 0.42, 0.35, out, "on", "vref", "vdd",
                  "parks the loop near its level in power-down")

    # Sinks at the bottom and the middle let each follower steer its tap both
    # ways, with a current above the ladder's at every corner.
    sheet.resistor(3300, -1000, "RSINK0", "res_high_po_0p35", 16, "t0", "vss", "17 kohm sinks, about 30 uA")
    sheet.resistor(3300, -800, "RSINK16", "res_high_po_0p35", 16, "t16", "vss")
    for step, weight in enumerate(ladder["weights"]):
        length = round(STEP_OHMS * weight / OHMS_PER_UM - END_UM, 3)
        sheet.resistor(3600, -1000 + 70 * step, f"RL{step}", "res_high_po_5p73", length, f"t{step + 1}", f"t{step}",
                       "graded steps, about 6 kohm in all" if step == 0 else None)
    return "\n".join(sheet.lines) + "\n"


def symbol():
    inputs, outputs, supplies = pins()
    height = 10 * (len(outputs) + 2)
    lines = ["v {xschem version=3.4.0 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
             f"L 4 -60 -20 60 -20 {{}}", f"L 4 60 -20 60 {height} {{}}", f"L 4 60 {height} -60 {height} {{}}",
             f"L 4 -60 {height} -60 -20 {{}}"]
    for row, name in enumerate(inputs):
        lines.append(f"B 5 -82.5 {10 * row - 2.5} -77.5 {10 * row + 2.5} {{name={name} dir=in}}")
    for row, name in enumerate(outputs):
        lines.append(f"B 5 77.5 {10 * row + 7.5} 82.5 {10 * row + 12.5} {{name={name} dir=out}}")
    for row, name in enumerate(supplies):
        y = 10 * (len(inputs) + row + 1)
        lines.append(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={name} dir=inout}}")
    lines.append("T {@symname} -40 -40 0 0 0.2 0.2 {}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    for name, ladder in LADDERS.items():
        (HERE / f"{name}.sch").write_text(schematic(ladder))
        (HERE / f"{name}.sym").write_text(symbol())
