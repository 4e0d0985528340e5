"""Differential charge pump"""

from schematic import Schematic, output_path

SIZE = dict(wn=2.5, ln=1.0, wp=4.0, lp=1.0, unit_w=1, unit_l=2)
UNIT = (SIZE["unit_w"], SIZE["unit_l"])

sheet = Schematic("cp", "Differential charge pump",
                  [("in", "up"), ("in", "up_b"), ("in", "dn"), ("in", "dn_b"), ("inout", "vtp"), ("inout", "vtn"),
                   ("in", "trim3"), ("in", "trim2"), ("in", "trim1"), ("in", "trim0"), ("in", "hold"), ("in", "en"),
                   ("inout", "icp_ref"), ("in", "vcm"), ("inout", "vdd"), ("inout", "vss")])

# Run while en is high and hold is low
sheet.inv("hold", "hold_b", name="HB")
sheet.nand(["en", "hold_b"], "run_b", name="RUN")
sheet.inv("run_b", "run", name="RUN")
sheet.inv("en", "en_b", name="EN")

# Take the reference current in a diode
sheet.nmos("icp_ref", "icp_ref", "vss", *UNIT, mult=20, name="MREF", note="20 units of 1 uA, long for matching")

# Trim with 7 + 1/2/4/8 units, a quarter of the pump current
for bit, (units, gate) in enumerate([(7, "vdd"), (1, "trim0"), (2, "trim1"), (4, "trim2"), (8, "trim3")]):
    sheet.nmos(f"dac{bit}", "icp_ref", "vss", *UNIT, mult=units, name=f"MDAC{bit}",
               note="base 7 units, 28 uA at code 0, 4 uA a step" if bit == 0 else None)
    sheet.nmos("dac", gate, f"dac{bit}", 0.42 * units, name=f"MSEL{bit}")
sheet.nmos("pbias", "en", "dac", 4, name="MRUN")

# Mirror the pMOS bias diode into the nMOS diode, each with a replica of its output switch
sheet.pmos("pbias_s", "vss", "vdd", 1, name="MPRS", note="replica of the source switch")
sheet.pmos("pbias", "pbias", "pbias_s", SIZE["wp"], SIZE["lp"], lvt=True, name="MPD", note="1/4 of each pMOS output")
sheet.pmos("pbias", "en", "vdd", 0.42, name="MPOFF")
sheet.pmos("pmir_s", "vss", "vdd", 1, name="MPMS")
sheet.pmos("nbias", "pbias", "pmir_s", SIZE["wp"], SIZE["lp"], lvt=True, name="MPM")
sheet.nmos("nbias", "nbias", "nbias_s", SIZE["wn"], SIZE["ln"], name="MND", note="1/4 of each nMOS output")
sheet.nmos("nbias_s", "vdd", "vss", 0.5, name="MNRS", note="replica of the source switch")
sheet.nmos("nbias", "en_b", "vss", 0.42, name="MNOFF")
sheet.cap("vdd", "pbias", 20, 20, name="CPB", note="bias decoupling against switch kickback")
sheet.cap("nbias", "vss", 20, 20, name="CNB")

# Drive the switches, hold and en block both directions
sheet.nor(["up_b", "run_b"], "sw_up_n", wn=0.65, wp=2.0, name="GNP",
          note="one gate in every switch path keeps them matched")
sheet.nor(["dn_b", "run_b"], "sw_dn_n", wn=0.65, wp=2.0, name="GNN")
sheet.nand(["up", "run"], "sw_up_p", wn=0.84, wp=1.3, name="GPN")
sheet.nand(["dn", "run"], "sw_dn_p", wn=0.84, wp=1.3, name="GPP")

# Switch the output branches at their sources
for out, sink, source in (("vtp", "sw_up_n", "sw_dn_p"), ("vtn", "sw_dn_n", "sw_up_p")):
    tag = out[-1].upper()
    first = tag == "P"
    sheet.nmos(f"sn_{out}", sink, "vss", 2, name=f"MSN{tag}", note="source switch" if first else None)
    sheet.nmos(out, "nbias", f"sn_{out}", SIZE["wn"], SIZE["ln"], mult=4, name=f"MCN{tag}",
               note="52 uA sink, L 1 for output resistance" if first else None)
    sheet.pmos(f"sp_{out}", source, "vdd", 4, name=f"MSP{tag}")
    sheet.pmos(out, "pbias", f"sp_{out}", SIZE["wp"], SIZE["lp"], mult=4, lvt=True, name=f"MCP{tag}",
               note="52 uA source, lvt for headroom at 1.3 V and 1.71 V" if first else None)

# Regulate the common mode, in hold too
for pair, sense in (("A", "vtp"), ("B", "vtn")):
    tail = f"tail{pair.lower()}"
    first = pair == "A"
    sheet.nmos(tail, "icp_ref", f"{tail}_s", *UNIT, mult=4, name=f"MT{pair}", note="4 uA a pair" if first else None)
    sheet.nmos(f"{tail}_s", "en", "vss", 0.42, name=f"MTS{pair}")
    sheet.nmos("cm_a", sense, tail, 4, 1, name=f"MI{pair}", note="input pairs against vcm" if first else None)
    sheet.nmos("cm_b", "vcm", tail, 4, 1, name=f"MR{pair}")
sheet.pmos("cm_a", "cm_a", "vdd", 4, 2, mult=4, name="MLA")
sheet.pmos("cm_b", "cm_b", "vdd", 4, 2, mult=4, name="MLB", note="one quarter to each output")
sheet.pmos("cm_a", "en", "vdd", 0.42, name="MLAOFF")
sheet.pmos("cm_b", "en", "vdd", 0.42, name="MLBOFF")
for out in ("vtp", "vtn"):
    tag = out[-1].upper()
    first = tag == "P"
    sheet.pmos(out, "cm_b", "vdd", 4, 2, name=f"MCM{tag}",
               note="1 uA, small so side mismatch stays small" if first else None)
    sheet.nmos(out, "icp_ref", f"bl_{out}", *UNIT, name=f"MBL{tag}", note="1 uA bleed" if first else None)
    sheet.nmos(f"bl_{out}", "en", "vss", 0.42, name=f"MBS{tag}")

# Add the wire estimates
for net in ("vtp", "vtn"):
    sheet.cap(net, "vss", 3.5, 3.5, name=f"CW{net.upper()}", note="wire estimate, to the filter" if net == "vtp" else None)
for net in ("pbias", "nbias", "cm_b"):
    sheet.cap(net, "vss", 1.43, 1.43, name=f"CW{net.upper()}")

sheet.write(output_path(sheet.cell))
