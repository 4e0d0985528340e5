"""Tank capacitor bank"""

from schematic import Schematic, output_path

SIZE = dict(bank_c=4.5, base_c=10.82, bank_w=8, bank_rl=18)

sheet = Schematic("cap_bank", "Tank capacitor bank",
                  [("inout", "tp"), ("inout", "tn"), ("in", "b3"), ("in", "b2"), ("in", "b1"), ("in", "b0"),
                   ("inout", "vdd"), ("inout", "vss")], columns=7)

# Place the fixed capacitance
sheet.cap("tp", "tn", SIZE["base_c"], SIZE["base_c"], name="C1",
          note="fixed part of the tank, drawn as a pair for symmetry")
sheet.cap("tn", "tp", SIZE["base_c"], SIZE["base_c"], name="C2")

# Switch binary-weighted pairs
for k in range(4):
    weight = 2 ** k
    first = k == 0
    switch_note = {0: "switch Q about 30 at 4 GHz; a set bit opens it",
                   1: "single fingers, so drain and source load both plates alike"}.get(k)
    sheet.pmos(f"b{k}_b", f"b{k}", "vdd", 1, name=f"M{10 * k + 1}", note="bit inverter" if first else None)
    sheet.nmos(f"b{k}_b", f"b{k}", "vss", 0.5, name=f"M{10 * k + 2}")
    sheet.cap("tp", f"x{k}p", SIZE["bank_c"], SIZE["bank_c"], mf=weight, name=f"C{10 * k + 11}",
              note="unit 42 fF a side, about 20 fF differential on" if first else None)
    sheet.cap("tn", f"x{k}n", SIZE["bank_c"], SIZE["bank_c"], mf=weight, name=f"C{10 * k + 12}")
    sheet.nmos(f"x{k}p", f"b{k}_b", f"x{k}n", SIZE["bank_w"], mult=weight, name=f"M{10 * k + 3}", note=switch_note)
    sheet.res(f"x{k}p", f"b{k}", 0.35, SIZE["bank_rl"], name=f"R{10 * k + 1}",
              note="open: plates to vdd so the junctions stay reversed" if first else None)
    sheet.res(f"x{k}n", f"b{k}", 0.35, SIZE["bank_rl"], name=f"R{10 * k + 2}")

sheet.write(output_path(sheet.cell))
