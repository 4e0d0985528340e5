"""Differential loop filter"""

from schematic import Schematic, output_path

SWITCH = dict(wn=2, wp=4, l=0.3)

sheet = Schematic("lpf", "Differential loop filter",
                  [("inout", "vtp"), ("inout", "vtn"), ("in", "pre_dm"), ("in", "pre_cm"), ("in", "cal_p"),
                   ("in", "cal_n"), ("in", "vcal_p"), ("in", "vcal_n"), ("in", "vcm"), ("inout", "vdd"),
                   ("inout", "vss")])

# Build a filter branch on each side
for out, node in (("vtp", "xp"), ("vtn", "xn")):
    tag = out[-1].upper()
    sheet.res(out, node, 1, 91.4, name=f"R{tag}",
              note="30 kohm, same width as the bias cell's R_P" if tag == "P" else None)
    for k in range(9):
        sheet.cap(node, "vss", 29.66, 29.66, name=f"C1{tag}{k}",
                  note="C1 16 pF in nine plates" if (tag, k) == ("P", 0) else None)
    sheet.cap(out, "vss", 17.17, 17.17, name=f"C2{tag}", note="C2 0.6 pF" if tag == "P" else None)

# Invert the controls
for control in ("pre_dm", "pre_cm", "cal_p", "cal_n"):
    sheet.inv(control, f"{control}_b", name=control.upper().replace("_", ""))

# Preset both the pump and the capacitor nodes
sheet.tgate("vtp", "vtn", "pre_dm", "pre_dm_b", **SWITCH, name="DMO", note="32 pF in under 0.1 us; L 0.3 for leakage")
sheet.tgate("xp", "xn", "pre_dm", "pre_dm_b", **SWITCH, name="DMC")
for node in ("vtp", "vtn", "xp", "xn"):
    sheet.tgate(node, "vcm", "pre_cm", "pre_cm_b", **SWITCH, name=f"CM{node.upper()}")

# Apply the calibration voltages straight or crossed
sheet.tgate("vtp", "vcal_p", "cal_p", "cal_p_b", **SWITCH, name="CALPP")
sheet.tgate("vtn", "vcal_n", "cal_p", "cal_p_b", **SWITCH, name="CALPN")
sheet.tgate("vtp", "vcal_n", "cal_n", "cal_n_b", **SWITCH, name="CALNP")
sheet.tgate("vtn", "vcal_p", "cal_n", "cal_n_b", **SWITCH, name="CALNN")

sheet.write(output_path(sheet.cell))
