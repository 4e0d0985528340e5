"""Phase-frequency detector"""

from schematic import Schematic, output_path

SIZE = dict(wr=1.5, nw=6, wl=0.15, wo=1.0, wg=2.0, wn3=1.26, win=0.42, wip=0.84)

sheet = Schematic("pfd", "Phase-frequency detector",
                  [("in", "ref"), ("in", "fb"), ("out", "up"), ("out", "up_b"), ("out", "dn"), ("out", "dn_b"),
                   ("out", "win"), ("out", "lead"), ("in", "en"), ("inout", "vdd"), ("inout", "vss")])

# Square up ref and fb alike
for side, source in (("R", "ref"), ("F", "fb")):
    p = side.lower()
    sheet.inv(source, f"{p}_1", SIZE["win"], SIZE["wip"], name=f"{side}1",
              note="same chain and load for ref and fb" if side == "R" else None)
    sheet.inv(f"{p}_1", f"{p}_clk", 0.65, 1.3, name=f"{side}2")
    sheet.inv(f"{p}_clk", f"{p}_n", 0.65, 1.3, name=f"{side}3")
    sheet.inv(f"{p}_clk", f"{p}_wb", 0.42, 0.84, name=f"{side}4")
    sheet.inv(f"{p}_wb", f"{p}_w0", 0.65, 1.3, name=f"{side}5")

# Build the tri-state core
for side, p, o, out in (("U", "r", "ub", "up"), ("D", "f", "db", "dn")):
    q = side.lower()
    sheet.nand([f"{p}_n", o], f"{q}_g", wn=0.84, wp=1.0, name=f"{side}IN")
    sheet.nand([f"{q}_g", f"{q}_l2"], f"{q}_l1", wn=0.65, wp=0.65, name=f"{side}LA")
    sheet.nand([f"{q}_l1", "rst"], f"{q}_l2", wn=0.42, wp=0.42, name=f"{side}LB")
    for k, a in enumerate([f"{q}_g", f"{q}_l1", "rst"]):
        sheet.pmos(o, a, "vdd", SIZE["wg"] if a == "rst" else 0.42, name=f"MP{side}OUT{k}",
                   note="strong pull-up from rst ends the pulse fast" if (side, k) == ("U", 2) else None)
    sheet.nmos(o, "rst", f"{q}_o1", SIZE["wn3"], name=f"MN{side}OUT0")
    sheet.nmos(f"{q}_o1", f"{q}_l1", f"{q}_o2", SIZE["wn3"], name=f"MN{side}OUT1")
    sheet.nmos(f"{q}_o2", f"{q}_g", "vss", SIZE["wn3"], name=f"MN{side}OUT2")
    sheet.inv(o, out, SIZE["wo"], 2 * SIZE["wo"], name=f"O{side}")
    sheet.inv(o, f"{out}_r", 0.65, 1.3, name=f"R{side}",
              note="reset copy, kept off the pump load" if side == "U" else None)
    sheet.inv(o, f"{o}_1", 0.42, 0.84, name=f"O{side}B1")
    sheet.inv(f"{o}_1", f"{out}_b", 0.65, 1.3, name=f"O{side}B2")

# Reset from both outputs, and hold reset while en is low
sheet.inv("en", "en_b", 0.42, 0.84, name="EN")
sheet.pmos("rst", "up_r", "rst_p", SIZE["wr"], name="MPRSTU", note="the overlap is this gate plus the output gate")
sheet.pmos("rst", "dn_r", "rst_p", SIZE["wr"], name="MPRSTD")
sheet.pmos("rst_p", "en_b", "vdd", 2 * SIZE["wr"], name="MPRSTE")
sheet.nmos("rst", "up_r", "rst_s", SIZE["wr"], name="MNRSTU")
sheet.nmos("rst_s", "dn_r", "vss", SIZE["wr"], name="MNRSTD")
sheet.nmos("rst", "en_b", "vss", 0.42, name="MNRSTE")

# Delay ref and fb for the lock window
for side in ("R", "F"):
    p = side.lower()
    for k in range(1, SIZE["nw"] + 1):
        sheet.inv(f"{p}_w{k - 1}", f"{p}_w{k}", 0.42, 0.84, l=SIZE["wl"], name=f"{side}W{k}",
                  note="200 ps window at tt, 140 to 280 ps over the corners" if (side, k) == ("R", 1) else None)


def flop(name, d, clock, q):
    n = name.lower()
    sheet.nand([f"{n}4", f"{n}2"], f"{n}1", name=f"{name}A")
    sheet.nand([f"{n}1", clock], f"{n}2", name=f"{name}B")
    sheet.nand([f"{n}2", clock, f"{n}4"], f"{n}3", name=f"{name}C")
    sheet.nand([f"{n}3", d], f"{n}4", name=f"{name}D")
    sheet.nand([f"{n}2", f"{n}5"], q, name=f"{name}E")
    sheet.nand([q, f"{n}3"], f"{n}5", name=f"{name}F")


# Register the window and lead
flop("QU", f"r_w{SIZE['nw']}", "f_w0", "late_up")
flop("QD", f"f_w{SIZE['nw']}", "r_w0", "late_dn")
flop("QL", "r_w0", "f_w0", "lead_q")
sheet.nor(["late_up", "late_dn"], "win", 0.42, 0.84, name="WIN")
sheet.inv("lead_q", "lead_n", 0.42, 0.84, name="LB1")
sheet.inv("lead_n", "lead", 0.42, 0.84, name="LB2")

# Add the wire estimates
for net, w in (("up", 1.25), ("up_b", 1.25), ("dn", 1.25), ("dn_b", 1.25), ("rst", 1.0), ("r_clk", 1.0), ("f_clk", 1.0)):
    sheet.cap(net, "vss", w, w, name=f"CW{net.upper().replace('_', '')}",
              note="wire estimate" if net in ("up", "rst") else None)

sheet.write(output_path(sheet.cell))
