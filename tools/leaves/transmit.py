from leafgen import Leaf, Style

STYLE = Style(columns=6, pitch=(420, 200), note_offset=(60, 40), note_size=0.2, junctions=True,
              pin_top=10, frame_below=30, stub_layer=7, stub_first=True,
              titles=(("@symname", "bottom", -40, 5, 0.2, False), ("@name", "top", -40, -20, 0.2, False)),
              titles_first=False)

# Rails of a domain: (top, bottom). NMOS bodies go to the bottom rail (deep n-well p-well in
# the high domain) and PMOS bodies to the top rail.
LO = ("DVDD", "VSS")
HI = ("VDDH", "DVDD")


# GATES
# A device is (kind, name, drain, gate, source, body, W, L, nf, note) or
# ("mim", name, top, bottom, W, L, note).
def inv(name, a, y, rails, wn, wp, note, l=0.15):
    top, bottom = rails
    return [("p", f"MP{name}", y, a, top, top, wp, l, 1 if wp <= 5 else int(wp // 4 + 0.99), note),
            ("n", f"MN{name}", y, a, bottom, bottom, wn, l, 1 if wn <= 5 else int(wn // 4 + 0.99), note)]


def nand2(name, a, b, y, rails, wn, wp, note):
    top, bottom = rails
    stack = f"x{name.lower()}"
    return [("p", f"MP{name}A", y, a, top, top, wp, 0.15, 1, note),
            ("p", f"MP{name}B", y, b, top, top, wp, 0.15, 1, note),
            ("n", f"MN{name}A", y, a, stack, bottom, wn, 0.15, 1, note),
            ("n", f"MN{name}B", stack, b, bottom, bottom, wn, 0.15, 1, note)]


def nand3(name, a, b, c, y, rails, wn, wp, note):
    top, bottom = rails
    stack1, stack2 = f"x{name.lower()}1", f"x{name.lower()}2"
    return [("p", f"MP{name}A", y, a, top, top, wp, 0.15, 1, note),
            ("p", f"MP{name}B", y, b, top, top, wp, 0.15, 1, note),
            ("p", f"MP{name}C", y, c, top, top, wp, 0.15, 1, note),
            ("n", f"MN{name}A", y, a, stack1, bottom, wn, 0.15, 1, note),
            ("n", f"MN{name}B", stack1, b, stack2, bottom, wn, 0.15, 1, note),
            ("n", f"MN{name}C", stack2, c, bottom, bottom, wn, 0.15, 1, note)]


def nor2(name, a, b, y, rails, wn, wp, note):
    top, bottom = rails
    stack = f"x{name.lower()}"
    return [("p", f"MP{name}A", stack, a, top, top, wp, 0.15, 1, note),
            ("p", f"MP{name}B", y, b, stack, top, wp, 0.15, 1, note),
            ("n", f"MN{name}A", y, a, bottom, bottom, wn, 0.15, 1, note),
            ("n", f"MN{name}B", y, b, bottom, bottom, wn, 0.15, 1, note)]


def chain(prefix, a, y, stages, rails, wn, wp, l, note):
    devices, previous = [], a
    for i in range(stages):
        out = y if i == stages - 1 else f"{prefix.lower()}_{i + 1}"
        devices += inv(f"{prefix}{i + 1}", previous, out, rails, wn, wp, note, l)
        previous = out
    return devices


def cell(name, ports, devices):
    leaf = Leaf(name, STYLE)
    for port, direction in ports:
        leaf.port(port, direction)
    for kind, device, *fields in devices:
        if kind == "mim":
            top, bottom, width, length, note = fields
            leaf.cap(device, top, bottom, width, length, note=note)
        else:
            leaf.fet(kind, device, *fields)
    return leaf


# SIZES
P = dict(
    m1=100, m2=200, m3=100, m4=40, kp=8, kn=8, cfp=4.0, cfn=3.0,
    # gate drivers: stage widths (n, p)
    gl=[(2, 4), (6, 12), (16, 12)], gh=[(4, 8), (16, 32), (64, 48)],
    # pulse generators
    nc_pc=12, nc_pl=2, nc_d=8, nc_h=8, pc_nc=20, pc_nl=1, pc_d=40, pc_h=48,
    chain_lo=5, chain_hi=5, chain2=6,
    # level shifter
    ls_c=4.0,
    # tap units
    tap_p=1.0, tap_n=2.0, tap_t=2.0, en_delay=8,
)


# OUTPUT STAGE
def outstage():
    ports = [("GP", "in"), ("GPB", "in"), ("PC", "in"), ("NC", "in"), ("GN", "in"), ("GNB", "in"),
             ("RING_K", "inout"), ("YP", "inout"), ("XN", "inout"), ("VDDH", "inout"), ("DVDD", "inout"),
             ("VL", "inout"), ("VSS", "inout")]
    devices = [
        ("p", "M1", "YP", "GP", "VDDH", "VDDH", P["m1"], 0.15, P["m1"] // 5, "main pull-up, M1 and M2 under 60 ohm at ss"),
        ("p", "M2", "RING_K", "PC", "YP", "YP", P["m2"], 0.15, P["m2"] // 5, "cascode twice M1 so the edge needs a small carry overdrive"),
        ("n", "M3", "RING_K", "NC", "XN", "XN", P["m3"], 0.15, P["m3"] // 5, "cascode in deep n-well, wider than M4 for a small carry overdrive"),
        ("n", "M4", "XN", "GN", "VL", "VSS", P["m4"], 0.15, P["m4"] // 5, "main pull-down, M3 and M4 under 60 ohm at ss"),
        ("n", "MKP", "YP", "GP", "DVDD", "DVDD", P["kp"], 0.15, 2, "YP keeper and clamp, on while M1 is off"),
        ("p", "MKN", "XN", "GN", "DVDD", "DVDD", P["kn"], 0.15, 2, "XN keeper and clamp, on while M4 is off"),
        ("mim", "CFP", "GPB", "YP", P["cfp"], P["cfp"], "cancels the GP feed-through into YP"),
        ("mim", "CFN", "GNB", "XN", P["cfn"], P["cfn"], "cancels the GN feed-through into XN"),
    ]
    return cell("outstage", ports, devices)


# GATE DRIVERS
def gatedrv(rails, sizes, data, out, out_b, note_final):
    devices = inv("1", data, "mid", rails, *sizes[0], "first stage, small load on the level shifter")
    devices += inv("2", "mid", out_b, rails, *sizes[1], "taper of four")
    devices += inv("3", out_b, out, rails, *sizes[2], note_final)
    return devices


def gatedrv_hi():
    ports = [("UH", "in"), ("GP", "out"), ("GPB", "out"), ("VDDH", "inout"), ("DVDD", "inout")]
    devices = gatedrv(HI, P["gh"], "UH", "GP", "GPB", "strong pull-up turns M1 off first")
    return cell("gatedrv_hi", ports, devices)


def gatedrv_lo():
    ports = [("VR", "in"), ("GN", "out"), ("GNB", "out"), ("DVDD", "inout"), ("VSS", "inout")]
    devices = gatedrv(LO, P["gl"], "VR", "GN", "GNB", "strong pull-down turns M4 off first")
    return cell("gatedrv_lo", ports, devices)


# LEVEL SHIFTER
def lvlshift():
    ports = [("A", "in"), ("PD", "in"), ("Y", "out"), ("YB", "out"),
             ("VHI", "inout"), ("VLO", "inout"), ("DVDD", "inout"), ("VSS", "inout")]
    coupling = P["ls_c"]
    devices = inv("I1", "A", "AB", LO, 3, 6, "drives the coupling capacitor and I2")
    devices += inv("I2", "AB", "A2", LO, 3, 6, "drives the coupling capacitor")
    devices += [("mim", "CA", "A2", "H", coupling, coupling, "coupling capacitor, about 4x the latch node"),
                ("mim", "CB", "AB", "HB", coupling, coupling, "coupling capacitor, about 4x the latch node")]
    devices += [("p", "MPL1", "H", "HB", "VHI", "VHI", 0.42, 0.3, 1, "weak latch, flipped by the coupling"),
                ("n", "MNL1", "H", "HB", "VLO", "VLO", 0.42, 0.15, 1, "weak latch"),
                ("p", "MPL2", "HB", "H", "VHI", "VHI", 0.42, 0.3, 1, "weak latch"),
                ("n", "MNL2", "HB", "H", "VLO", "VLO", 0.42, 0.15, 1, "weak latch"),
                ("n", "MNS1", "H", "AB", "VLO", "VLO", 0.42, 0.5, 1, "holds the latch at DC in the low-domain replica, off in the high domain"),
                ("n", "MNS2", "HB", "A2", "VLO", "VLO", 0.42, 0.5, 1, "holds the latch at DC in the low-domain replica"),
                ("p", "MPD3", "x1", "DVDD", "H", "H", 2, 0.15, 1, "power-down hold, cascode in its own n-well, stops at DVDD plus VT"),
                ("n", "MND3", "x1", "DVDD", "n1", "VSS", 2, 0.15, 1, "power-down hold, cascode"),
                ("n", "MND1", "n1", "PD", "VSS", "VSS", 2, 0.15, 1, "power-down hold, pulls H below the latch trip point at DC"),
                ("p", "MPD1", "n1", "PD", "DVDD", "DVDD", 0.42, 0.15, 1, "parks n1 at DVDD so MND3 never sees more than DVDD")]
    devices += inv("O1", "H", "YB", ("VHI", "VLO"), 1, 2, "output buffer, light load on H")
    devices += inv("O2", "YB", "Y", ("VHI", "VLO"), 3, 6, "output buffer")
    return cell("lvlshift", ports, devices)


# PULSE GENERATORS
def pulsegen_lo():
    # NC: carry pulse on a falling pad edge, landing pulse on a rising one, in the high domain
    ports = [("UH", "in"), ("NC", "out"), ("VDDH", "inout"), ("DVDD", "inout")]
    devices = chain("D", "UH", "d1b", P["chain_lo"], HI, 0.42, 0.84, 0.15, "carry width")
    devices += inv("DT", "d1b", "d1", HI, 1, 2, "carry width")
    devices += chain("E", "d1", "d2b", P["chain2"] + 1, HI, 0.42, 0.84, 0.15, "landing width")
    devices += nor2("C", "UH", "d1b", "carry", HI, 2, 8, "carry, from the falling edge for one chain delay")
    devices += inv("C2", "carry", "carry_b", HI, 6, 12, "drives the carry pull-up and the hold")
    devices += nand2("L", "d1", "d2b", "land_b", HI, 2, 4, "landing, after the carry time")
    devices += [("p", "MPC", "NC", "carry_b", "VDDH", "VDDH", P["nc_pc"], 0.15, 3, "carry pull-up, sets the replica current density of M3"),
                ("p", "MPLD", "NC", "land_b", "VDDH", "VDDH", P["nc_pl"], 0.15, 1, "landing pull-up, low current density"),
                ("n", "MD", "NC", "NC", "DVDD", "DVDD", P["nc_d"], 0.15, 2, "diode-connected replica of M3, sets NC one VGS above DVDD"),
                ("n", "MH1", "NC", "carry_b", "h", "DVDD", P["nc_h"], 0.15, 2, "returns NC to DVDD"),
                ("n", "MH2", "h", "land_b", "DVDD", "DVDD", P["nc_h"], 0.15, 2, "returns NC to DVDD")]
    return cell("pulsegen_lo", ports, devices)


def pulsegen_hi():
    # PC: carry pulse on a rising pad edge, landing pulse on a falling one, in the low domain
    ports = [("VR", "in"), ("PC", "out"), ("DVDD", "inout"), ("VSS", "inout")]
    devices = chain("D", "VR", "d1b", P["chain_hi"], LO, 1, 2, 0.15, "carry width")
    devices += inv("DT", "d1b", "d1", LO, 1, 2, "carry width")
    devices += chain("E", "d1", "d2", P["chain2"], LO, 0.42, 0.84, 0.15, "landing width")
    devices += nand2("C", "VR", "d1b", "carry_b", LO, 4, 8, "carry, from the rising edge for one chain delay")
    devices += inv("C2", "carry_b", "carry", LO, 16, 32, "drives the carry pull-down and the hold")
    devices += nand2("L", "d1b", "d2", "land_b", LO, 1, 2, "landing, after the carry time")
    devices += inv("L2", "land_b", "land", LO, 4, 8, "drives the landing pull-down and the hold")
    devices += [("n", "MNC", "PC", "carry", "VSS", "VSS", P["pc_nc"], 0.15, 5, "carry pull-down, sets the replica current density of M2"),
                ("n", "MNLD", "PC", "land", "VSS", "VSS", P["pc_nl"], 0.15, 1, "landing pull-down, low current density"),
                ("p", "MD", "PC", "PC", "DVDD", "DVDD", P["pc_d"], 0.15, 8, "diode-connected replica of M2, sets PC one VSG below DVDD"),
                ("p", "MH1", "h", "carry", "DVDD", "DVDD", P["pc_h"], 0.15, 12, "returns PC to DVDD"),
                ("p", "MH2", "PC", "land", "h", "DVDD", P["pc_h"], 0.15, 12, "returns PC to DVDD")]
    return cell("pulsegen_hi", ports, devices)


# INPUT BUFFER
def inbuf():
    ports = [("DIN", "in"), ("DPOST", "in"), ("DRV_EN", "in"),
             ("EQP0", "in"), ("EQP1", "in"), ("EQP2", "in"), ("EQP3", "in"),
             ("EQN0", "in"), ("EQN1", "in"), ("EQN2", "in"), ("EQN3", "in"),
             ("U", "out"), ("V", "out"), ("PDD", "out"), ("TPL0", "out"), ("TPL1", "out"), ("TPL2", "out"), ("TPL3", "out"),
             ("TN0", "out"), ("TN1", "out"), ("TN2", "out"), ("TN3", "out"),
             ("TNB0", "out"), ("TNB1", "out"), ("TNB2", "out"), ("TNB3", "out"),
             ("DVDD", "inout"), ("VSS", "inout")]

    # enable: ENL at once, data gate END after the last edge has completed
    devices = inv("E1", "DRV_EN", "enb", LO, 1, 2, "enable input")
    devices += inv("E2", "enb", "ENL", LO, 2, 4, "enable to the data path and the taps")
    devices += chain("ED", "enb", "enbd", P["en_delay"], LO, 0.42, 0.42, 1.0, "long channel, holds the data gate open after DRV_EN falls")
    devices += nand2("EG", "enb", "enbd", "END", LO, 1, 1, "data gate enable, falls one delay after DRV_EN")
    devices += inv("EP", "END", "PDD", LO, 1, 2, "power-down hold of the level shifters, after the last edge")

    # data
    devices += nand2("DI", "DIN", "END", "dinb", LO, 1, 2, "first gate, closes in power-down")
    devices += inv("DI2", "dinb", "D", LO, 2, 4, "data")
    devices += inv("DI3", "D", "db2", LO, 1, 2, "balances the V path")
    devices += nand2("DU", "D", "ENL", "ub", LO, 1, 2, "pull-up request")
    devices += inv("DU2", "ub", "U", LO, 2, 4, "drives the level shifter")
    devices += nand2("DV", "db2", "ENL", "V", LO, 2, 4, "M4 off request, high while disabled")
    devices += nand2("DP", "DPOST", "END", "dpb", LO, 1, 2, "first gate, closes in power-down")
    devices += inv("DP2", "dpb", "DP", LO, 1, 2, "post-cursor data")

    # taps
    devices += nand3("R1", "D", "DP", "ENL", "r1b", LO, 1, 1, "repeated one")
    devices += nor2("R0", "D", "DP", "r0", LO, 1, 2, "repeated zero")
    for k in range(4):
        devices += inv(f"QP{k}", f"EQP{k}", f"eqpb{k}", LO, 0.42, 0.42, "static weight")
        devices += nor2(f"TP{k}", "r1b", f"eqpb{k}", f"TPL{k}", LO, 1, 2, "tap request to its level shifter")
        devices += nand3(f"TN{k}", f"EQN{k}", "r0", "ENL", f"TNB{k}", LO, 1, 2, "N leg gate, low on a repeated zero")
        devices += inv(f"TT{k}", f"TNB{k}", f"TN{k}", LO, 1, 2, "twin gate")
    return cell("inbuf", ports, devices)


# FFE TAP
def ffetap():
    ports = [("TP0", "in"), ("TP1", "in"), ("TP2", "in"), ("TP3", "in"),
             ("TNB0", "in"), ("TNB1", "in"), ("TNB2", "in"), ("TNB3", "in"),
             ("TN0", "in"), ("TN1", "in"), ("TN2", "in"), ("TN3", "in"),
             ("YP", "inout"), ("XN", "inout"), ("DVDD", "inout"), ("VL", "inout"), ("VSS", "inout")]
    devices = []
    for k in range(4):
        weight = 2 ** k
        devices += [("n", f"MP{k}", "YP", f"TP{k}", "DVDD", "DVDD", P["tap_p"] * weight, 0.15, weight, f"P leg, weight {weight}, shunts YP to DVDD"),
                    ("p", f"MN{k}", "XN", f"TNB{k}", "DVDD", "DVDD", P["tap_n"] * weight, 0.15, weight, f"N leg, weight {weight}, feeds DVDD into XN"),
                    ("n", f"MT{k}", "VL", f"TN{k}", "VSS", "VSS", P["tap_t"] * weight, 0.15, weight, f"twin of N leg {k}, sinks its current from VL")]
    return cell("ffetap", ports, devices)


def leaves():
    return [outstage(), ffetap(), lvlshift(), pulsegen_hi(), pulsegen_lo(), gatedrv_hi(), gatedrv_lo(), inbuf()]
