"""Writes cells/atitherm_core.sch and cells/atitherm_bias.sch from their device lists."""
from sheet import Sheet


class Placed(Sheet):
    """Places each device in the next slot of an eight-wide grid."""

    def __init__(self):
        super().__init__("draw_front_end.py")
        self.slot = 0

    def place(self):
        x = (self.slot % 8) * 240
        y = (self.slot // 8) * 240
        self.slot += 1
        return x, y

    def device(self, model, name, w, l, nets, note):
        self.mos(name, model, *self.place(), nets["D"], nets["G"], nets["S"], nets["B"], w, l, note)

    def diode(self, name, nets, note):
        self.pnp(name, *self.place(), nets["E"], nets["B"], nets["C"], note)

    def capacitor(self, name, w, l, nets, note):
        self.mim(name, *self.place(), nets["c0"], nets["c1"], w, l, note)

    def load(self, net, value):
        self.wire(*self.place(), net, value)

    def ports(self, names):
        for index, name in enumerate(names):
            self.pin("iopin", -400, index * 40, name)


def core():
    sheet = Placed()
    sheet.ports(["vdda", "vss", "vpm", "vcasp", "vbeh", "vbel"])
    sheet.diode("QH", {"E": "vbeh", "B": "vss", "C": "vss"}, "centre unit at 16 ua")
    for index in range(1, 9):
        sheet.diode(f"QL{index}", {"E": "vbel", "B": "vss", "C": "vss"}, "ring unit, eight share 2 ua")
    outputs = [("h" + str(i), "vbeh") for i in range(1, 9)] + [("l", "vbel"), ("r", "vpm")]
    for suffix, drain in outputs:
        sheet.device("pfet_01v8", f"MP{suffix}", 11, 20, {"S": "vdda", "G": "vpm", "D": f"n{suffix}", "B": "vdda"},
                     "mirror unit, 220 um2 for the 1 % ratio at 3 sigma")
    for suffix, drain in outputs:
        sheet.device("pfet_01v8_lvt", f"MC{suffix}", 4, 2, {"S": f"n{suffix}", "G": "vcasp", "D": drain, "B": "vdda"},
                     "cascode, lvt for headroom at ss_cold")
    sheet.capacitor("CH", 32, 32, {"c0": "vbeh", "c1": "vss"}, "cout 2 pf, sets noise and settling")
    sheet.capacitor("CL", 32, 32, {"c0": "vbel", "c1": "vss"}, "cout 2 pf, sets noise and settling")
    for net in ["vbeh", "vbel"]:
        sheet.load(net, "10f")
    for net in ["vpm", "vcasp"]:
        sheet.load(net, "8f")
    for suffix, _ in outputs:
        sheet.load(f"n{suffix}", "2f")
    return sheet


def bias():
    sheet = Placed()
    sheet.ports(["vdda", "vss", "ibias", "en", "enb", "boost", "vpm", "vcasp", "iota", "vcm"])
    nmos = "nfet_01v8"
    sheet.device(nmos, "MNref", 2, 8, {"D": "ibias", "G": "ibias", "S": "vss", "B": "vss"},
                 "reference diode, stays on in power-down, long for low noise")
    sheet.device(nmos, "MNpass", 1, 0.15, {"D": "ibias", "G": "en", "S": "nb", "B": "vss"}, "bias line pass gate")
    sheet.device("pfet_01v8", "MPpass", 1, 0.15, {"S": "ibias", "G": "enb", "D": "nb", "B": "vdda"}, "bias line pass gate")
    sheet.device(nmos, "MNoff", 1, 0.15, {"D": "nb", "G": "enb", "S": "vss", "B": "vss"}, "bias line to vss when off")

    for index in (1, 2):
        sheet.device(nmos, f"MNpm{index}", 2, 8, {"D": "vpm", "G": "nb", "S": "vss", "B": "vss"},
                     "half of the 2 ua mirror reference sink, width of mnref, long for low noise")
    sheet.device(nmos, "MNpmb", 4, 2, {"D": "xpm", "G": "nb", "S": "vss", "B": "vss"}, "8 ua boost, short for a small gate load on nb")
    sheet.device(nmos, "MNpms", 2, 0.15, {"D": "vpm", "G": "boost", "S": "xpm", "B": "vss"}, "boost switch")
    sheet.device("pfet_01v8", "MPpmup", 1, 0.5, {"S": "vdda", "G": "en", "D": "vpm", "B": "vdda"},
                 "mirror off in power-down, long for low leakage")

    sheet.device(nmos, "MNcp", 2, 8, {"D": "vcasp", "G": "nb", "S": "vss", "B": "vss"}, "1 ua cascode bias sink")
    sheet.device(nmos, "MNcpb", 2, 2, {"D": "xcp", "G": "nb", "S": "vss", "B": "vss"}, "4 ua boost, short for a small gate load on nb")
    sheet.device(nmos, "MNcps", 2, 0.15, {"D": "vcasp", "G": "boost", "S": "xcp", "B": "vss"}, "boost switch")
    sheet.device("pfet_01v8", "MPcp", 5.5, 20, {"S": "vdda", "G": "vcasp", "D": "vcasp", "B": "vdda"},
                 "mirror density, so vcasp tracks the mirror vsg")
    sheet.device("pfet_01v8", "MPcpup", 1, 0.5, {"S": "vdda", "G": "en", "D": "vcasp", "B": "vdda"},
                 "cascode off in power-down")

    sheet.device(nmos, "MNiota", 2, 8, {"D": "iota", "G": "nb", "S": "vss", "B": "vss"}, "1 ua ota reference sink")

    sheet.device("pfet_01v8", "MPvcm", 1, 1, {"S": "vdda", "G": "enb", "D": "xvcm", "B": "vdda"},
                 "vcm divider switch, long because a short one leaks 80 na at ff_hot")
    sheet.device("pfet_01v8_lvt", "MPvcmh", 1.6, 8, {"S": "xvcm", "G": "vcm", "D": "vcm", "B": "xvcm"},
                 "upper half of vcm divider, own well, about 1 ua")
    sheet.device("pfet_01v8_lvt", "MPvcml", 1.6, 8, {"S": "vcm", "G": "vss", "D": "vss", "B": "vcm"},
                 "lower half of vcm divider, own well")
    sheet.device(nmos, "MNvcmoff", 1, 0.15, {"D": "vcm", "G": "enb", "S": "vss", "B": "vss"}, "vcm to vss when off")
    sheet.capacitor("Cvcm", 27, 27, {"c0": "vcm", "c1": "vss"}, "1.5 pf against comparator kickback")

    for net, value in [("nb", "10f"), ("vpm", "5f"), ("vcasp", "5f"), ("iota", "5f"), ("vcm", "5f"),
                       ("ibias", "5f"), ("xpm", "2f"), ("xcp", "2f"), ("xvcm", "2f")]:
        sheet.load(net, value)
    return sheet


if __name__ == "__main__":
    core().write("atitherm_core")
    bias().write("atitherm_bias")
