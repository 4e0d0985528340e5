"""LC oscillator core"""

from schematic import Schematic, output_path

SIZE = dict(core_wn=22, core_nfn=11, core_wp=55, core_nfp=11, sw_w=60, sw_nf=12,
            var_wn=35, var_nfn=7, var_wp=35, var_nfp=7, var_l=0.5, cc_w=16.2, cc_l=16.2, rb_l=18)

sheet = Schematic("osc_core", "LC oscillator core",
                  [("inout", "tp"), ("inout", "tn"), ("in", "vtp"), ("in", "vtn"), ("in", "sw_b"),
                   ("inout", "vddo"), ("inout", "vdd"), ("inout", "vss")])

# Switch the core supply
sheet.pmos("vddo", "sw_b", "vdd", SIZE["sw_w"], nf=SIZE["sw_nf"], name="M1",
           note="power switch, sized to cap the current at full swing")

# Cross-couple the tank
sheet.nmos("tp", "tn", "vss", SIZE["core_wn"], nf=SIZE["core_nfn"], name="M2",
           note="cross pair, start-up gain about 1.5 at code 0, slow corner")
sheet.nmos("tn", "tp", "vss", SIZE["core_wn"], nf=SIZE["core_nfn"], name="M3")
sheet.pmos("tp", "tn", "vddo", SIZE["core_wp"], nf=SIZE["core_nfp"], b="vddo", name="M4",
           note="2.5x nMOS width to centre the swing")
sheet.pmos("tn", "tp", "vddo", SIZE["core_wp"], nf=SIZE["core_nfp"], b="vddo", name="M5")

# Couple the varactor gates and bias them
sheet.cap("tp", "gnp", SIZE["cc_w"], SIZE["cc_l"], name="C1", note="coupling caps about 4x varactor Cmax")
sheet.cap("tn", "gnn", SIZE["cc_w"], SIZE["cc_l"], name="C2")
sheet.cap("tp", "gpp", SIZE["cc_w"], SIZE["cc_l"], name="C3")
sheet.cap("tn", "gpn", SIZE["cc_w"], SIZE["cc_l"], name="C4")
sheet.res("gnp", "vdd", 0.35, SIZE["rb_l"], name="R1", note="20k gate bias, far above the tank's 550 ohm")
sheet.res("gnn", "vdd", 0.35, SIZE["rb_l"], name="R2")
sheet.res("gpp", "vss", 0.35, SIZE["rb_l"], name="R3")
sheet.res("gpn", "vss", 0.35, SIZE["rb_l"], name="R4")

# Tune the varactors from vtn and vtp
sheet.nmos("vtn", "gnp", "vtn", SIZE["var_wn"], SIZE["var_l"], nf=SIZE["var_nfn"], name="M6",
           note="L 0.5 for Cmax/Cmin; step at vtn 1.1 V")
sheet.nmos("vtn", "gnn", "vtn", SIZE["var_wn"], SIZE["var_l"], nf=SIZE["var_nfn"], name="M7")
sheet.pmos("vtp", "gpp", "vtp", SIZE["var_wp"], SIZE["var_l"], nf=SIZE["var_nfp"], name="M8",
           note="step at vtp 1.1 V with the well on vdd")
sheet.pmos("vtp", "gpn", "vtp", SIZE["var_wp"], SIZE["var_l"], nf=SIZE["var_nfp"], name="M9")

sheet.write(output_path(sheet.cell))
