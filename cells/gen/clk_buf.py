"""Clock buffer"""

from schematic import Schematic, output_path

SIZE = dict(buf_cc=7, buf_rf=45, buf_wp1=15, buf_wn1=6, buf_wfoot=12, buf_wfoot2=6, buf_wp2=7.5, buf_wn2=3,
            buf_wp3=10, buf_nfp3=2, buf_wn3=4, buf_wp4=18, buf_nfp4=3, buf_wn4=7.5, buf_nfn4=1)

sheet = Schematic("clk_buf", "Clock buffer",
                  [("in", "in"), ("out", "out"), ("in", "en"), ("inout", "vdd"), ("inout", "vss")])

# Self-bias the input stage
sheet.cap("in", "a", SIZE["buf_cc"], SIZE["buf_cc"], name="C1", note="input coupling, about twice the first gate")
sheet.res("a", "s1", 0.35, SIZE["buf_rf"], name="R1", note="self-bias at the trip point")
sheet.pmos("s1", "a", "vdd", SIZE["buf_wp1"], 0.3, name="M1", note="L 0.3 for matching")
sheet.nmos("s1", "a", "foot", SIZE["buf_wn1"], 0.3, name="M2")
sheet.nmos("foot", "en", "vss", SIZE["buf_wfoot"], name="M3", note="enable footer, wide to keep its drop small")
sheet.pmos("s1", "en", "vdd", 0.42, name="M4", note="holds s1 high when off, so out is low")

# Copy the first stage at a smaller scale
sheet.pmos("s2", "s1", "vdd", SIZE["buf_wp2"], 0.3, name="M5",
           note="scaled copy of the first stage, so its trip point is the bias")
sheet.nmos("s2", "s1", "foot2", SIZE["buf_wn2"], 0.3, name="M6")
sheet.nmos("foot2", "vdd", "vss", SIZE["buf_wfoot2"], name="M11")

# Taper up to the output
sheet.pmos("s3", "s2", "vdd", SIZE["buf_wp3"], nf=SIZE["buf_nfp3"], name="M7", note="taper about 2 a stage")
sheet.nmos("s3", "s2", "vss", SIZE["buf_wn3"], name="M8")
sheet.pmos("out", "s3", "vdd", SIZE["buf_wp4"], nf=SIZE["buf_nfp4"], name="M9", note="drives the 20 um switch gate")
sheet.nmos("out", "s3", "vss", SIZE["buf_wn4"], nf=SIZE["buf_nfn4"], name="M10")

sheet.write(output_path(sheet.cell))
