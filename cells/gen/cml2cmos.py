"""CML to CMOS converter"""

from schematic import Schematic, output_path

SIZE = dict(cc=4, rb=21, wn1=0.64, wp1=1.28, wn2=0.64, wp2=1.28, wx=0.42, wo=1.0)

sheet = Schematic("cml2cmos", "CML to CMOS converter",
                  [("in", "ip"), ("in", "in"), ("out", "out"), ("in", "ck_en"),
                   ("inout", "vdd"), ("inout", "vss")])

# Couple the inputs and bias them at the trip point
sheet.cap("ip", "a", SIZE["cc"], SIZE["cc"], note="AC coupling, 35 fF against about 4 fF of gate")
sheet.cap("in", "b", SIZE["cc"], SIZE["cc"])
sheet.res("a", "vtrip", 0.35, SIZE["rb"], note="20 kohm, corner near 200 MHz")
sheet.res("b", "vtrip", 0.35, SIZE["rb"])
sheet.inv("vtrip", "vtrip", wn=0.42, wp=0.42 * SIZE["wp1"] / SIZE["wn1"],
          note="small replica at the same ratio holds the trip point")

# Amplify to CMOS levels
sheet.inv("a", "ao", wn=SIZE["wn1"], wp=SIZE["wp1"], note="first stage biased at its trip point")
sheet.inv("b", "bo", wn=SIZE["wn1"], wp=SIZE["wp1"])
sheet.inv("ao", "ck", wn=SIZE["wn2"], wp=SIZE["wp2"])
sheet.inv("bo", "ck_b", wn=SIZE["wn2"], wp=SIZE["wp2"])
sheet.inv("ck", "ck_b", wn=SIZE["wx"], wp=SIZE["wx"], note="weak cross pair keeps ck and ck_b complementary")
sheet.inv("ck_b", "ck", wn=SIZE["wx"], wp=SIZE["wx"])


# Retime the enable twice on the rising edge
sheet.flop("ck_en", "en1", "sync1", "ck_b", "ck")
sheet.flop("en1", "en2", "sync2", "ck_b", "ck")
sheet.note("ck_en is retimed twice on the rising edge and then held by a latch open while ck is low, "
           "so the gate opens and closes only while ck is low.")

# Gate the clock and drive the output
sheet.latch("en_l", "en2", "en_lb", "en_lf", "ck_b", "ck", note="latch open while ck is low")
sheet.nand(["ck", "en_l"], "out_b", wn=1.0, wp=1.0, stack=["gate_mid"])
sheet.inv("out_b", "out", wn=SIZE["wo"], wp=2 * SIZE["wo"], note="drives the counter clock input")

sheet.write(output_path(sheet.cell))
