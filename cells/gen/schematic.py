"""Leaf schematic writer"""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]

# Junction areas as the kit's MOS symbol template writes them
MOS_AREAS = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")

# Pin offsets from the instance origin
PINS = {
    "nfet": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pfet": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
    "res": {"p": (0, -30), "m": (0, 30), "b": (-20, 0)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
}

PORT_SYMBOLS = {"in": "ipin", "out": "opin", "inout": "iopin"}
HEADER = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]


def output_path(cell):
    """The schematic named on the command line, else cells/CELL.sch."""
    if len(sys.argv) > 2:
        sys.exit(f"usage: {sys.argv[0]} [OUT.sch]")
    if len(sys.argv) == 2:
        return pathlib.Path(sys.argv[1])
    return ROOT / "cells" / f"{cell}.sch"


class Schematic:
    def __init__(self, cell, title, ports, columns=8):
        self.cell = cell
        self.title = title
        self.ports = list(ports)
        self.columns = columns
        self.notes = []
        self.devices = []
        self.count = {"M": 0, "R": 0, "C": 0}
        for direction, net in self.ports:
            if direction not in PORT_SYMBOLS:
                raise ValueError(f"{cell}: port {net} has direction {direction}")

    def note(self, words):
        self.notes.append(words)

    def _add(self, prefix, name, shape, symbol, attributes, nets, note):
        self.count[prefix] += 1
        name = name or f"{prefix}{self.count[prefix]}"
        if any(device[0] == name for device in self.devices):
            raise ValueError(f"{self.cell}: instance {name} is placed twice")
        self.devices.append((name, shape, symbol, attributes.format(name=name), nets, note))
        return name

    # Kit devices
    def mos(self, model, d, g, s, b, w, l=0.15, nf=1, mult=1, name=None, note=None):
        attributes = (f"name={{name}} L={l} W={w} nf={nf} mult={mult} {MOS_AREAS} "
                      f"model={model} spiceprefix=X")
        return self._add("M", name, model[:4], f"sky130_fd_pr/{model}.sym", attributes,
                         dict(d=d, g=g, s=s, b=b), note)

    def nmos(self, d, g, s, w, l=0.15, nf=1, mult=1, b="vss", lvt=False, name=None, note=None):
        model = "nfet_01v8_lvt" if lvt else "nfet_01v8"
        return self.mos(model, d, g, s, b, w, l, nf, mult, name, note)

    def pmos(self, d, g, s, w, l=0.15, nf=1, mult=1, b="vdd", lvt=False, name=None, note=None):
        model = "pfet_01v8_lvt" if lvt else "pfet_01v8"
        return self.mos(model, d, g, s, b, w, l, nf, mult, name, note)

    def res(self, p, m, w, l, b="vss", mult=1, name=None, note=None):
        attributes = f"name={{name}} W={w} L={l} model=res_high_po spiceprefix=X mult={mult}"
        return self._add("R", name, "res", "sky130_fd_pr/res_high_po.sym", attributes,
                         dict(p=p, m=m, b=b), note)

    def cap(self, top, bottom, w, l, mf=1, name=None, note=None):
        attributes = f"name={{name}} model=cap_mim_m3_1 W={w} L={l} MF={mf} spiceprefix=X"
        return self._add("C", name, "cap", "sky130_fd_pr/cap_mim_m3_1.sym", attributes,
                         dict(c0=top, c1=bottom), note)

    # Static gates on vdd and vss
    def inv(self, a, y, wn=0.42, wp=0.84, l=0.15, name=None, note=None):
        self.pmos(y, a, "vdd", wp, l, name=name and f"MP{name}", note=note)
        self.nmos(y, a, "vss", wn, l, name=name and f"MN{name}")

    def _stack(self, name, stack, inputs):
        if stack is None:
            if name is None:
                raise ValueError(f"{self.cell}: a gate needs a name or its stack nodes")
            stack = [f"{name.lower()}_s{index}" for index in range(len(inputs) - 1)]
        if len(stack) != len(inputs) - 1:
            raise ValueError(f"{self.cell}: {len(inputs)} inputs need {len(inputs) - 1} stack nodes")
        return list(stack)

    def _gate_name(self, kind, name, index):
        return name and f"M{kind}{name}{chr(97 + index)}"

    def nand(self, inputs, y, wn=None, wp=0.84, l=0.15, stack=None, name=None, note=None):
        wn = wn or round(0.42 * len(inputs) + 0.2, 2)
        stack = self._stack(name, stack, inputs)
        for index, a in enumerate(inputs):
            self.pmos(y, a, "vdd", wp, l, name=self._gate_name("P", name, index),
                      note=note if index == 0 else None)
        for index, (a, top, bottom) in enumerate(zip(inputs, [y] + stack, stack + ["vss"])):
            self.nmos(top, a, bottom, wn, l, name=self._gate_name("N", name, index))

    def nor(self, inputs, y, wn=0.42, wp=None, l=0.15, stack=None, name=None, note=None):
        wp = wp or round(0.84 * len(inputs), 2)
        stack = self._stack(name, stack, inputs)
        for index, (a, top, bottom) in enumerate(zip(inputs, ["vdd"] + stack, stack + [y])):
            self.pmos(bottom, a, top, wp, l, name=self._gate_name("P", name, index),
                      note=note if index == 0 else None)
        for index, a in enumerate(inputs):
            self.nmos(y, a, "vss", wn, l, name=self._gate_name("N", name, index))

    def tgate(self, a, b, on, on_b, wn=0.42, wp=0.42, l=0.15, name=None, note=None):
        self.nmos(a, on, b, wn, l, name=name and f"MN{name}", note=note)
        self.pmos(a, on_b, b, wp, l, name=name and f"MP{name}")

    # Latches and flops of transmission gates
    def latch(self, node, d, out_b, keep, clock, clock_b, wn=0.42, wp=0.84, drive=None, note=None):
        """Open while clock is high. drive(node, out_b) replaces the output inverter, for a reset gate."""
        self.tgate(node, d, clock, clock_b, wn=0.64, wp=0.84)
        if drive:
            drive(node, out_b)
        else:
            self.inv(node, out_b, wn=wn, wp=wp, note=note)
        self.inv(out_b, keep, wn=0.42, wp=0.42, l=0.3)
        self.tgate(node, keep, clock_b, clock)

    def flop(self, d, q, tag, clock, clock_b, reset=None):
        """Master open while clock is high, so q takes d when clock falls. reset names the preset net."""
        master, master_b, master_f, slave, slave_f = (f"{tag}_{n}" for n in ("m", "mb", "mf", "s", "sf"))
        master_drive = reset and (lambda a, y: self.nand([a, f"{reset}_b"], y, wn=0.64, wp=0.64, stack=[f"{tag}_mx"]))
        slave_drive = reset and (lambda a, y: self.nor([a, reset], y, wn=0.64, wp=1.28, stack=[f"{tag}_sx"]))
        self.latch(master, d, master_b, master_f, clock, clock_b, wn=0.64, wp=1.28, drive=master_drive)
        self.latch(slave, master_b, q, slave_f, clock_b, clock, wn=0.64, wp=1.28, drive=slave_drive)

    # Text form
    def text(self):
        generated = f"Generated by cells/gen/{self.cell}.py. Edit the script, not this schematic."
        lines = list(HEADER)
        top = -200 - 40 * len(self.notes)
        lines.append(f"T {{{self.title}}} -400 {top - 100} 0 0 0.4 0.4 {{}}")
        lines.append(f"T {{{generated}}} -400 {top - 40} 0 0 0.25 0.25 {{}}")
        for index, words in enumerate(self.notes):
            lines.append(f"T {{{words}}} -400 {top + 40 * index} 0 0 0.25 0.25 {{}}")

        label = 0
        for index, (name, shape, symbol, attributes, nets, note) in enumerate(self.devices):
            x = 300 * (index % self.columns)
            y = 260 * (index // self.columns)
            lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
            for pin, net in nets.items():
                dx, dy = PINS[shape][pin]
                label += 1
                flip = 1 if dx >= 0 else 0
                lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={net}}}")
            if note:
                lines.append(f"T {{{note}}} {x + 40} {y - 70} 0 0 0.2 0.2 {{}}")

        # Place the ports in subcircuit order
        for index, (direction, net) in enumerate(self.ports):
            lines.append(f"C {{devices/{PORT_SYMBOLS[direction]}.sym}} -400 {30 * index} 0 0 "
                         f"{{name=p{index + 1} lab={net}}}")
        return "\n".join(lines) + "\n"

    def write(self, path):
        path = pathlib.Path(path)
        path.write_text(self.text())
        print(f"wrote {path} ({len(self.devices)} devices, {len(self.ports)} ports)")
