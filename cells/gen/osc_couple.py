"""Quadrature coupling pair"""

from schematic import Schematic, output_path

SIZE = dict(cpl_wn=7.2, cpl_nfn=3, cpl_wp=18, cpl_nfp=4, lag_l=1.8)

sheet = Schematic("osc_couple", "Quadrature coupling pair",
                  [("inout", "tp"), ("inout", "tn"), ("in", "gp"), ("in", "gn"), ("inout", "vddo"), ("inout", "vss")])

# Lag the gate drive
sheet.res("gp", "glp", 1.41, SIZE["lag_l"], name="R1", note="about 700 ohm: 20 deg lag into the pair's gate load")
sheet.res("gn", "gln", 1.41, SIZE["lag_l"], name="R2")

# Inject into the tank
sheet.nmos("tp", "glp", "vss", SIZE["cpl_wn"], nf=SIZE["cpl_nfn"], name="M1", note="one third of the core width")
sheet.nmos("tn", "gln", "vss", SIZE["cpl_wn"], nf=SIZE["cpl_nfn"], name="M2")
sheet.pmos("tp", "glp", "vddo", SIZE["cpl_wp"], nf=SIZE["cpl_nfp"], b="vddo", name="M3")
sheet.pmos("tn", "gln", "vddo", SIZE["cpl_wp"], nf=SIZE["cpl_nfp"], b="vddo", name="M4")

sheet.write(output_path(sheet.cell))
