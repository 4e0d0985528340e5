"""CML divide-by-two"""

from schematic import Schematic, output_path

SIZE = dict(wck=5, wsense=6, whold=6, wtail=10, ltail=0.5, ntail=7, rw=1.41, rl=2.0,
            cc=7, rb=21.0, rtop=27.0, rbot=48.0)

sheet = Schematic("div2_cml", "CML divide-by-two",
                  [("in", "ckp"), ("in", "ckn"), ("out", "qp"), ("out", "qn"),
                   ("inout", "ib"), ("in", "en"), ("inout", "vdd"), ("inout", "vss")])


def latch(tag, dp, dn, op, on, ck_sense, ck_hold, first):
    tail, sense, hold = f"t{tag}", f"s{tag}", f"h{tag}"
    sheet.res("vdd", op, SIZE["rw"], SIZE["rl"], note=first and "master load, about 740 ohm for 0.5 V swing")
    sheet.res("vdd", on, SIZE["rw"], SIZE["rl"])
    sheet.nmos(on, dp, sense, SIZE["wsense"], lvt=True, note=first and "sense pair")
    sheet.nmos(op, dn, sense, SIZE["wsense"], lvt=True)
    sheet.nmos(on, op, hold, SIZE["whold"], lvt=True,
               note=first and "hold pair as wide as the sense pair, so the latch regenerates")
    sheet.nmos(op, on, hold, SIZE["whold"], lvt=True)
    sheet.nmos(sense, ck_sense, tail, SIZE["wck"], lvt=True, note=first and "clock pair, small for the tank load")
    sheet.nmos(hold, ck_hold, tail, SIZE["wck"], lvt=True)
    sheet.nmos(tail, "ib", "vss", SIZE["wtail"], SIZE["ltail"], mult=SIZE["ntail"],
               note=first and "tail 7 x 100 uA, L 0.5 for mirror accuracy")


# Build master and slave, the master fed back crossed
latch("m", "qn", "qp", "mp", "mn", "gp", "gn", first=True)
latch("s", "mp", "mn", "qp", "qn", "gn", "gp", first=False)

# Couple the clock from the tank
sheet.cap("ckp", "gp", SIZE["cc"], SIZE["cc"], note="100 fF, 9 to 1 over the clock gates")
sheet.cap("ckn", "gn", SIZE["cc"], SIZE["cc"])
sheet.res("vbck", "gp", 0.35, SIZE["rb"], note="20 kohm, corner near 70 MHz")
sheet.res("vbck", "gn", 0.35, SIZE["rb"])
sheet.res("bias_top", "vbck", 0.35, SIZE["rtop"], note="clock bias near 1.15 V, 24 uA")
sheet.res("vbck", "vss", 0.35, SIZE["rbot"])
sheet.note("The clock is AC-coupled and biased above the tank common mode, "
           "so the tails stay in saturation at the clock crossing.")

# Mirror the bias and add the enable
sheet.nmos("ib", "ib", "vss", SIZE["wtail"], SIZE["ltail"], note="diode for the 100 uA from the bias cell")
sheet.inv("en", "en_b", note="enable inverter")
sheet.nmos("ib", "en_b", "vss", 2, note="off: sinks the bias current and turns every tail off")
sheet.pmos("bias_top", "en_b", "vdd", 1, note="off: opens the clock bias divider")

sheet.write(output_path(sheet.cell))
