"""Writes cells/atitherm_clkgen.sch from its device list."""
from sheet import Sheet

# sizes (um)
WN, WP, LMIN, LP = 0.42, 0.42, 0.15, 0.25
DRV_N, DRV_P = 0.42, 0.84

# delay elements: (nfet L, pfet L, cap W, cap L)
D1 = dict(ln=1.0, lp=2.5, cw=2.5, cl=2.5)     # strobe start after p2 fell
D2 = dict(ln=10.0, lp=1.0, cw=4.5, cl=3.0)     # strobe width
D3 = dict(ln=7.0, lp=0.5, cw=2.0, cl=2.0)     # p2 after p1 fell
D4 = dict(ln=3.0, lp=1.5, cw=1.2, cl=1.2)     # p1 after p1e

devices = []   # (name, kind, d, g, s, b, w, l, comment)
wires = []     # (net, value)


def mos(name, kind, d, g, s, w, l, comment):
    b = "vss" if kind == "n" else "vdda"
    if kind == "p" and l == LP:
        comment += ", 0.25 um against leakage"
    devices.append((name, kind, d, g, s, b, w, l, comment))


def inv(name, a, y, comment, wn=WN, wp=WP, l=LMIN):
    mos(f"Mn_{name}", "n", y, a, "vss", wn, l, comment)
    mos(f"Mp_{name}", "p", y, a, "vdda", wp, max(l, LP), comment)


def nand(name, inputs, y, comment, wn=WN, wp=WP):
    node = y
    for index, a in enumerate(inputs):
        s = "vss" if index == len(inputs) - 1 else f"{name}_s{index}"
        mos(f"Mn_{name}_{index}", "n", node, a, s, wn, LMIN, comment)
        node = s
        mos(f"Mp_{name}_{index}", "p", y, a, "vdda", wp, LP, comment)


def nor(name, inputs, y, comment, wn=WN, wp=WP):
    node = y
    for index, a in enumerate(inputs):
        d = "vdda" if index == len(inputs) - 1 else f"{name}_s{index}"
        mos(f"Mp_{name}_{index}", "p", node, a, d, wp, LP, comment)
        node = d
        mos(f"Mn_{name}_{index}", "n", y, a, "vss", wn, LMIN, comment)


def delay(name, a, y, p, comment):
    """starved inverter onto a mos capacitor; y is the slow, inverted node"""
    mos(f"Mn_{name}", "n", y, a, "vss", WN, p["ln"], "long channel sets the " + comment)
    mos(f"Mp_{name}", "p", y, a, "vdda", WP, p["lp"], "long channel sets the " + comment)
    mos(f"Mc_{name}", "n", "vss", y, "vss", p["cw"], p["cl"], "gate capacitor of the " + comment)


def driver(name, a, y):
    inv(name, a, y, "drives about 40 fF of switch gates", DRV_N, DRV_P)


# clock gate and decision
nand("clk", ["clk", "en"], "clkn", "clock gated by en, stops the cell")
inv("clkg", "clkn", "clkg", "minimum logic")
inv("bitn", "bit", "bitn", "minimum logic")

# strobe start, after both p2 outputs have fallen
nand("gap", ["clkn", "p2db", "p2vb"], "gapn", "waits for p2d and p2v to fall")
delay("dstart", "gapn", "gap_slow", D1, "strobe start delay")
inv("gap1", "gap_slow", "gap_sharpn", "restores the slow edge", l=0.3)
inv("gap2", "gap_sharpn", "strobe_on", "minimum logic")

# strobe end
delay("dend", "strobe_on", "end_slown", D2, "strobe width delay")
inv("end1", "end_slown", "strobe_off", "restores the slow edge", l=0.3)
inv("end2", "strobe_off", "strobe_offn", "minimum logic")

# strobe
nand("stb", ["strobe_on", "strobe_offn", "en"], "strobe_n", "strobe window")
inv("stbdrv", "strobe_n", "strobe", "drives the comparator clock, about 20 fF", DRV_N, DRV_P)

# phase 1 request, only once the strobe has ended
nand("req", ["strobe_off", "clkn", "en"], "phase1_reqn", "phase 1 after the strobe")
nor("lock", ["phase1_reqn", "strobe"], "phase1_req", "interlock on the strobe output")

# pout, low only in phase 1
nor("pout", ["p1", "phase1_req"], "pout_req", "pout waits for p1 to fall")
nand("pouten", ["pout_req", "en"], "pout_n", "pout held low without en")
driver("pout", "pout_n", "pout")
inv("poutm", "pout_n", "pout_m", "minimum logic")
driver("poutb", "pout_m", "poutb")

# p1e, only after pout has fallen
inv("seen1", "poutb", "pout_seen_n", "long channel adds margin to the pout interlock", l=0.5)
mos("Mc_seen", "n", "vss", "pout_seen_n", "vss", 0.5, 0.5, "gate capacitor of the pout interlock")
inv("seen2", "pout_seen_n", "pout_seen", "minimum logic")
nand("p1e", ["phase1_req", "pout_seen"], "p1e_n", "p1e waits for pout to fall")
driver("p1e", "p1e_n", "p1e")
inv("p1em", "p1e_n", "p1e_m", "minimum logic")
driver("p1eb", "p1e_m", "p1eb")

# p1, a few ns behind p1e
delay("dp1", "p1e", "p1_slown", D4, "early phase delay")
inv("p1r", "p1_slown", "p1_sharp", "restores the slow edge", l=0.3)
inv("p1m", "p1_sharp", "p1_n", "minimum logic")
driver("p1", "p1_n", "p1")
driver("p1b", "p1_sharp", "p1b")

# p2d and p2v after pout, gated by the decision
delay("dp2", "pout", "pout_slown", D3, "phase 2 non-overlap delay")
inv("p2r", "pout_slown", "pout_late", "restores the slow edge", l=0.3)
nand("p2d", ["clkg", "pout_late", "bitn"], "p2d_n", "p2d is phase 2 with bit low")
driver("p2d", "p2d_n", "p2d")
inv("p2dm", "p2d_n", "p2d_m", "minimum logic")
driver("p2db", "p2d_m", "p2db")
nand("p2v", ["clkg", "pout_late", "bit"], "p2v_n", "p2v is phase 2 with bit high")
driver("p2v", "p2v_n", "p2v")
inv("p2vm", "p2v_n", "p2v_m", "minimum logic")
driver("p2vb", "p2v_m", "p2vb")

# wire loads
outputs = ["p1", "p1b", "p1e", "p1eb", "p2d", "p2db", "p2v", "p2vb", "pout", "poutb", "strobe"]
internal = ["clkn", "clkg", "bitn", "gapn", "gap_slow", "gap_sharpn", "strobe_on", "end_slown",
            "strobe_off", "strobe_offn", "strobe_n", "phase1_reqn", "phase1_req", "pout_req", "pout_n",
            "pout_m", "pout_seen_n", "pout_seen", "p1e_n", "p1e_m", "p1_slown", "p1_sharp", "p1_n", "pout_slown", "pout_late",
            "p2d_n", "p2d_m", "p2v_n", "p2v_m"]
for net in internal:
    wires.append((net, "2f"))
for net in outputs:
    wires.append((net, "5f"))


sheet = Sheet("draw_clkgen.py")
kinds = {"vdda": "iopin", "vss": "iopin", "clk": "ipin", "en": "ipin", "bit": "ipin"}
for index, name in enumerate(["vdda", "vss", "clk", "en", "bit"] + outputs):
    sheet.pin(kinds.get(name, "opin"), -400, index * 40, name)

columns = 12
for index, (name, kind, d, g, s, b, w, l, comment) in enumerate(devices):
    model = "nfet_01v8" if kind == "n" else "pfet_01v8"
    sheet.mos(name, model, (index % columns) * 200, (index // columns) * 160, d, g, s, b, w, l, comment)

base = (len(devices) // columns + 2) * 160
for index, (net, value) in enumerate(wires):
    sheet.wire((index % columns) * 200, base + (index // columns) * 120, net, value)

sheet.write("atitherm_clkgen")
