"""A small writer for xschem leaf schematics, one device per grid cell."""

COLUMNS = 8
PITCH = 200


class Schematic:
    def __init__(self, ports, banner=None):
        self.lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        if banner:
            self.lines.append(f"T {{{banner}}} -400 -320 0 0 0.3 0.3 {{}}")
        for index, (kind, label) in enumerate(ports):
            self.lines.append(f"C {{{kind}.sym}} -400 {-200 + 40 * index} 0 0 {{name=p{index + 1} lab={label}}}")
        self.cells = 0
        self.labels = 0
        self.wire_loads = 0

    def _place(self):
        x, y = PITCH * (self.cells % COLUMNS), PITCH * (self.cells // COLUMNS)
        self.cells += 1
        return x, y

    def _label(self, x, y, net, flip):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if flip else 0} {{name=l{self.labels} lab={net}}}")

    def _note(self, x, y, note):
        if note:
            self.lines.append(f"T {{{note}}} {x + 30} {y + 40} 0 0 0.15 0.15 {{}}")

    def transistor(self, name, model, fins, drain, gate, source, body, note=None):
        x, y = self._place()
        pmos = model.startswith("p")
        self.lines.append(f"C {{{'pfet' if pmos else 'nfet'}.sym}} {x} {y} 0 0 {{name={name} model={model} nfin={fins}}}")
        self._label(x + 20, y + (30 if pmos else -30), drain, True)
        self._label(x - 20, y, gate, False)
        self._label(x + 20, y + (-30 if pmos else 30), source, True)
        self._label(x + 20, y, body, True)
        self._note(x, y, note)

    def wire_load(self, net):
        x, y = self._place()
        self.wire_loads += 1
        self.lines.append(f"C {{cap.sym}} {x} {y} 0 0 {{name=CW{self.wire_loads} value=\\{{cwire\\}}}}")
        self._label(x, y - 30, net, False)
        self._label(x, y + 30, "vss", False)

    def text(self, note):
        x, y = self._place()
        self._note(x, y, note)

    def write(self, path):
        with open(path, "w", encoding="utf-8", newline="\n") as file:
            file.write("\n".join(self.lines) + "\n")
