"""Bias generator"""

from schematic import Schematic, output_path

sheet = Schematic("bias", "Bias generator",
                  [("in", "en"), ("out", "ib_cml"), ("out", "ib_buf"), ("out", "icp_ref"), ("out", "vcm"),
                   ("out", "vcal_p"), ("out", "vcal_n"), ("inout", "vdd"), ("inout", "vss")])

# Invert the enable
sheet.pmos("en_b", "en", "vdd", 1, name="M1")
sheet.nmos("en_b", "en", "vss", 0.5, name="M2")

# Set the core current in a beta multiplier
sheet.note("The beta multiplier carries 20 uA a branch.")
sheet.pmos("pbias", "pbias", "vdd", 8, 1, name="M3", note="L 1 um for mirror accuracy")
sheet.pmos("nbias", "pbias", "vdd", 8, 1, name="M4")
sheet.nmos("pbias", "nbias", "degen", 4, 1, mult=4, name="M5", note="K = 4")
sheet.nmos("nbias", "nbias", "vss", 4, 1, name="M6")
sheet.res("degen", "vss", 2, 26, name="R1", note="sets 20 uA at tt")

# Disable the core
sheet.pmos("pbias", "en", "vdd", 1, name="M7")
sheet.nmos("nbias", "en_b", "vss", 1, name="M8")

# Start the core
sheet.note("At start-up, start rises while nbias is low.")
sheet.pmos("start", "en_b", "vdd", 0.42, 8, name="M9", note="weak pull-up, about 1 uA")
sheet.nmos("start", "nbias", "vss", 2, 0.5, name="M10")
sheet.nmos("pbias", "start", "nbias", 1, 0.5, name="M11")
sheet.nmos("start", "en_b", "vss", 0.5, name="M12")

# Mirror the outputs
sheet.note("The outputs are 5 x the core current.")
sheet.pmos("ib_cml", "pbias", "vdd", 8, 1, mult=5, name="M13")
sheet.pmos("ib_buf", "pbias", "vdd", 8, 1, mult=5, name="M14")

# Derive the pump reference
sheet.note("icp_ref = (vdd/3)/R_P, with R_P drawn as the filter's R.")
sheet.pmos("tail", "pbias", "vdd", 8, 1, name="M15")
sheet.pmos("ota_out", "tap6", "tail", 8, 2, lvt=True, name="M16", note="lvt pair for headroom at 0.6 V")
sheet.pmos("ota_mirror", "rp_top", "tail", 8, 2, lvt=True, name="M17")
sheet.nmos("ota_out", "ota_mirror", "ota_foot", 4, 2, name="M18")
sheet.nmos("ota_mirror", "ota_mirror", "ota_foot", 4, 2, name="M19")
sheet.nmos("ota_foot", "en", "vss", 4, 0.15, name="M20", note="cuts the OTA in standby")
sheet.cap("vdd", "ota_out", 20, 20, name="C1", note="dominant pole")
sheet.pmos("rp_top", "ota_out", "vdd", 16, 1, name="M21")
sheet.res("rp_top", "vss", 1, 91.4, name="R2", note="R_P, drawn as the filter R")
sheet.pmos("icp_ref", "ota_out", "vdd", 16, 1, name="M22", note="copy of M21, same Vds within 0.1 V")
sheet.pmos("ota_out", "en", "vdd", 1, 0.15, name="M23")

# Divide vdd in a ladder
sheet.note("The ladder has 18 equal units. Taps 6, 7, 9 and 11 give vdd/3, vcal_n, vcm and vcal_p.")
sheet.note("The ladder is left on in standby, so vcm is valid at wake. It draws 75 uA.")
TAPS = {0: "vss", 7: "vcal_n", 9: "vcm", 11: "vcal_p", 18: "vdd"}
for k in range(18):
    sheet.res(TAPS.get(k + 1, f"tap{k + 1}"), TAPS.get(k, f"tap{k}"), 2, 7, name=f"R{3 + k}")

sheet.write(output_path(sheet.cell))
