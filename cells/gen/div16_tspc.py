"""TSPC divide-by-sixteen"""

from schematic import Schematic, output_path

SIZE = dict(wn0=1.0, wp0=1.5, lvt0=False, wn=0.64, wp=0.84)

sheet = Schematic("div16_tspc", "TSPC divide-by-sixteen",
                  [("in", "ck"), ("out", "fb"), ("out", "q3"), ("out", "q2"), ("out", "q1"),
                   ("out", "q0"), ("in", "preset"), ("in", "slip"), ("inout", "vdd"), ("inout", "vss")])

# Derive the clocks for the slip logic
sheet.inv("ck", "ck_b", wn=0.64, wp=1.28, note="local clock complement for the gate latch")
sheet.inv("ck", "sck_b", wn=1.0, wp=2.0, note="buffered clock for the request flops, sized for clean edges at ss")
sheet.inv("sck_b", "sck", wn=1.0, wp=2.0)
sheet.note("The request flops run on their own buffered clock. Their gate load changes with the stored data, "
           "and on ck it shifted the fb phase by 8 ps from one slip to the next.")


sheet.inv("preset", "preset_b")

# Toggle the slip request on each slip pulse
sheet.inv("slip", "slip_b", note="request flop, clocked by slip itself")
sheet.flop("req_b", "req", "reqf", "slip_b", "slip")
sheet.inv("req", "req_b")

# Retime the request twice on the buffered clock
sheet.flop("req", "sync1", "synca", "sck_b", "sck")
sheet.flop("sync1", "sync2", "syncb", "sck_b", "sck")
sheet.inv("sync1", "sync1_b", wn=0.64, wp=1.28)
sheet.inv("sync2", "sync2_b", wn=0.64, wp=1.28)

# Raise swallow for one period after each toggle
sheet.pmos("swallow_up", "sync1", "vdd", 1.68, note="XOR of the two sync stages")
sheet.pmos("swallow_up", "sync2", "vdd", 1.68)
sheet.pmos("swallow_d", "sync1_b", "swallow_up", 1.68)
sheet.pmos("swallow_d", "sync2_b", "swallow_up", 1.68)
sheet.nmos("swallow_d", "sync1", "swallow_x", 0.84)
sheet.nmos("swallow_x", "sync2", "vss", 0.84)
sheet.nmos("swallow_d", "sync1_b", "swallow_y", 0.84)
sheet.nmos("swallow_y", "sync2_b", "vss", 0.84)
sheet.flop("swallow_d", "swallow", "swallowf", "sck_b", "sck", reset="preset")
sheet.note("Each slip pulse toggles a request, whatever its width and phase. The request is retimed twice, "
           "and the XOR of the two stages, registered once more, is high for exactly one period.")
sheet.note("Only the swallow flop is reset by preset. The request and its two retiming flops agree after "
           "two clock periods of preset, so no slip is pending at release.")

# Gate the clock into the first stage
sheet.latch("swallow_l", "swallow", "pass", "swallow_lf", "ck_b", "ck",
            note="latch open while ck is low, as in a clock-gating cell")
sheet.nand(["ck", "pass"], "ckg_b", wn=1.5, wp=1.5, stack=["ckg_mid"])
sheet.inv("ckg_b", "ckg", wn=1.0, wp=2.0, note="drives the first stage clock gates")
sheet.note("The swallow flop changes in the high half of ck, so the latch takes it when ck falls, "
           "with half a period to settle at every corner.")


def stage(k, clock, out, wn, wp, lvt):
    x1, n1, x2, n2, y, z = (f"t{k}_{n}" for n in ("x1", "n1", "x2", "n2", "y", "z"))
    first = k == 0
    sheet.pmos(x1, out, "vdd", wp, note=f"stage {k}" + (", toggles to 4 GHz at ss" if first else ""))
    sheet.pmos(n1, clock, x1, wp)
    sheet.nmos(n1, out, "vss", wn, lvt=lvt)
    sheet.pmos(x2, clock, "vdd", wp)
    sheet.pmos(n2, "preset", x2, wp, note=first and "cuts the precharge during preset")
    sheet.nmos(n2, n1, y, wn, lvt=lvt)
    sheet.nmos(y, clock, "vss", wn, lvt=lvt)
    sheet.nmos(n2, "preset", "vss", 0.42, note=first and "holds n2 low, so out stays high")
    sheet.pmos(out, n2, "vdd", wp)
    sheet.nmos(out, clock, z, wn, lvt=lvt)
    sheet.nmos(z, n2, "vss", wn, lvt=lvt)


# Chain four TSPC toggle stages, each preset to out high (count 0)
stage(0, "ckg", "o0", SIZE["wn0"], SIZE["wp0"], SIZE["lvt0"])
stage(1, "o0", "o1", SIZE["wn"], SIZE["wp"], False)
stage(2, "o1", "o2", SIZE["wn"], SIZE["wp"], False)
stage(3, "o2", "o3", SIZE["wn"], SIZE["wp"], False)
sheet.note("Each stage toggles on the rising edge of the one before, so q3..q0, the complements, count up from 0.")

# Buffer the state and feedback outputs
sheet.inv("o0", "q0", note="state outputs for the logic")
sheet.inv("o1", "q1")
sheet.inv("o2", "q2")
sheet.inv("o3", "q3")
sheet.inv("o3", "fb", wn=1.0, wp=2.0, note="fb drives the PFD and the logic")

sheet.write(output_path(sheet.cell))
