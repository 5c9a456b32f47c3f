from leafgen import Leaf, Style

STYLE = Style(columns=8, pitch=(360, 260), note_offset=(40, 45), note_size=0.15, junctions=False,
              pin_top=0, frame_below=20, stub_layer=4, stub_first=False,
              titles=(("@symname", "top", 0, -20, 0.3, True), ("@name", "top", 0, -40, 0.2, True)),
              titles_first=True)


# GATES ON DVDD AND VSS
class SupplyLeaf(Leaf):
    def __init__(self, name):
        super().__init__(name, STYLE)

    def inv(self, name, a, y, wn=0.42, wp=0.84, note="minimum inverter, drives one gate"):
        self.fet("p", f"M{name}P", y, a, "DVDD", W=wp, note=note)
        self.fet("n", f"M{name}N", y, a, "VSS", W=wn, note=note)

    def nand(self, name, a, b, y, wn=0.84, wp=0.84, note="minimum NAND, drives one gate"):
        stack = f"{name.lower()}_x"
        self.fet("p", f"M{name}PA", y, a, "DVDD", W=wp, note=note)
        self.fet("p", f"M{name}PB", y, b, "DVDD", W=wp, note=note)
        self.fet("n", f"M{name}NA", y, a, stack, W=wn, note=note)
        self.fet("n", f"M{name}NB", stack, b, "VSS", W=wn, note=note)


# SIZES
P = dict(
    rs_l=17.5,  # beta multiplier resistor length
    rz_l=19,  # nulling resistor length
    cc_w=30, cc_l=27,
    pair_w=16, pair_l=0.75, pair_nf=4,
    m3_w=24, m3_l=0.5, m3_nf=4,
    m6_kind="nl", m6_w=48, m6_l=0.15, m6_nf=8,
    m7_w=24, m7_nf=6,
    tail_w=12, tail_nf=3,
    mrc_w=2, mrc_nf=1,
    shunt_w=200, shunt_nf=40,
    mim_w=30, mim_l=30, mim_mf=22,
)


# STRING DAC
def vldac():
    leaf = SupplyLeaf("vldac")
    for i in range(4):
        leaf.port(f"VLCODE{i}", "in")
    leaf.port("VREF", "in")
    leaf.port("BIAS_EN", "in")
    leaf.port("DACOUT", "out")
    leaf.port("VREFM", "out")
    leaf.port("DVDD", "inout")
    leaf.port("VSS", "inout")

    leaf.inv("IEN", "BIAS_EN", "enb")
    for i in range(4):
        leaf.inv(f"IC{i}", f"VLCODE{i}", f"codeb{i}")
    leaf.fet("p", "MSW", "t24", "enb", "VREF", W=200, nf=20,
             note="string switch, about 50 ohm, 1 mV at code 15")
    for k in range(1, 25):
        bottom = "VSS" if k == 1 else f"t{k - 1}"
        leaf.res(f"R{k}", f"t{k}", bottom, W=1, L=4,
                 note="unit, 1.7 kohm, 30 uA string, 1 um wide for matching")

    # tap trees, VREFM one code below DACOUT
    taps = {k: ("VSS" if k == 0 else f"t{k}") for k in range(16)}
    for tree, out, tap in (("a", "DACOUT", lambda k: taps[k]),
                           ("b", "VREFM", lambda k: taps[max(k - 1, 0)])):
        level = [tap(k) for k in range(16)]
        for bit in range(4):
            following = []
            for j in range(len(level) // 2):
                node = out if bit == 3 else f"{tree}{bit + 1}_{j}"
                leaf.fet("n", f"M{tree.upper()}{bit}_{2 * j}", level[2 * j], f"codeb{bit}", node, W=1,
                         note="tap switch, passes a gate voltage only")
                leaf.fet("n", f"M{tree.upper()}{bit}_{2 * j + 1}", level[2 * j + 1], f"VLCODE{bit}", node, W=1,
                         note="tap switch, passes a gate voltage only")
                following.append(node)
            level = following
    return leaf


# BIAS
def bias():
    leaf = SupplyLeaf("bias")
    leaf.port("BIAS_EN", "in")
    leaf.port("VBN", "out")
    leaf.port("DVDD", "inout")
    leaf.port("VSS", "inout")

    leaf.inv("IEN", "BIAS_EN", "enb")
    leaf.fet("n", "MN1", "VBN", "VBN", "VSS", W=2, L=1,
             note="unit NMOS of every VBN mirror, 20 uA")
    leaf.fet("n", "MN2", "vbp", "VBN", "nsrc", W=8, L=1, nf=4,
             note="K = 4 against MN1")
    leaf.res("RS", "nsrc", "VSS", W=1, L=P["rs_l"],
             note="sets 20 uA with K = 4, keep current follows 1/(mu R^2)")
    leaf.fet("p", "MP1", "VBN", "vbp", "DVDD", W=4, L=1,
             note="1:1 mirror, long for output resistance")
    leaf.fet("p", "MP2", "vbp", "vbp", "DVDD", W=4, L=1,
             note="1:1 mirror, long for output resistance")
    leaf.fet("p", "MSU", "st", "enb", "DVDD", W=0.42, L=4,
             note="weak start-up pull-up, about 2 uA")
    leaf.fet("n", "MSD", "st", "VBN", "VSS", W=1, L=0.5,
             note="turns the start-up off once VBN is up")
    leaf.fet("n", "MST", "vbp", "st", "VSS", W=1, L=0.15,
             note="start-up kick into the PMOS gates")
    leaf.fet("n", "MSK", "st", "enb", "VSS", W=0.42, L=0.15,
             note="holds the start-up off in power-down")
    leaf.fet("p", "MPU", "vbp", "BIAS_EN", "DVDD", W=0.42, L=0.15,
             note="power-down, PMOS gates to DVDD")
    leaf.fet("n", "MND", "VBN", "enb", "VSS", W=0.42, L=0.15,
             note="power-down, NMOS gates to VSS")
    return leaf


# OP-AMP
def opamp():
    leaf = SupplyLeaf("opamp")
    leaf.port("INP", "in")
    leaf.port("INN", "in")
    leaf.port("VBN", "in")
    leaf.port("LOOP_EN", "in")
    leaf.port("OUT", "out")
    leaf.port("DVDD", "inout")
    leaf.port("VSS", "inout")

    leaf.inv("IEN", "LOOP_EN", "enb")
    leaf.fet("n", "MR1", "nr", "VBN", "VSS", W=2, L=1, note="one VBN unit, 20 uA reference")
    leaf.fet("n", "MR2", "vpo", "LOOP_EN", "nr", W=2, L=0.15, note="enable switch, small drop")
    leaf.fet("p", "MPD", "vpo", "vpo", "DVDD", W=4, L=0.5, note="PMOS unit, 20 uA")
    leaf.fet("p", "MPU", "vpo", "LOOP_EN", "DVDD", W=0.42, L=0.15, note="power-down, PMOS gates to DVDD")
    leaf.fet("p", "MT", "tail", "vpo", "DVDD", W=P["tail_w"], L=0.5, nf=P["tail_nf"], note="tail, 3 units, 60 uA")
    leaf.fet("pl", "M1", "n1a", "INN", "tail", body="DVDD", W=P["pair_w"], L=P["pair_l"], nf=P["pair_nf"],
             note="input pair, 12 um2 for 15 mV 3-sigma, lvt for VL up to 0.75 V")
    leaf.fet("pl", "M2", "n1", "INP", "tail", body="DVDD", W=P["pair_w"], L=P["pair_l"], nf=P["pair_nf"],
             note="input pair, 12 um2 for 15 mV 3-sigma, lvt for VL up to 0.75 V")
    leaf.fet("nl", "M3", "n1a", "n1a", "VSS", W=P["m3_w"], L=P["m3_l"], nf=P["m3_nf"],
             note="mirror load, lvt and weak inversion to leave the pair headroom at VL = 0")
    leaf.fet("nl", "M4", "n1", "n1a", "VSS", W=P["m3_w"], L=P["m3_l"], nf=P["m3_nf"],
             note="mirror load, lvt and weak inversion to leave the pair headroom at VL = 0")
    leaf.fet(P["m6_kind"], "M6", "OUT", "n1", "VSS", W=P["m6_w"], L=P["m6_l"], nf=P["m6_nf"],
             note="second stage, lvt and wide so that n1 sits at the n1a level")
    leaf.fet("p", "M7", "OUT", "vpo", "DVDD", W=P["m7_w"], L=0.5, nf=P["m7_nf"], note="second stage load, 6 units, 120 uA")
    leaf.res("RZ", "n1", "nz", W=1, L=P["rz_l"], note="nulling resistor, about 6.5 kohm, zero near 15 MHz")
    leaf.cap("CC", "nz", "OUT", W=P["cc_w"], L=P["cc_l"], note="Miller capacitor, 1.6 pF, sets the code-1 crossover")
    leaf.fet("n", "MOFF", "OUT", "enb", "VSS", W=1, L=0.15, note="holds the shunt gate at VSS when unbiased")
    leaf.fet("n", "MN1OFF", "n1", "enb", "VSS", W=0.42, L=0.15, note="parks n1 when unbiased")

    # output clamp
    leaf.fet("p", "MCR", "vcl", "vpo", "DVDD", W=1, L=1.2, note="clamp reference, about 2 uA")
    leaf.fet("n", "MRC", "vcl", "vcl", "vth", W=P["mrc_w"], L=0.15, nf=P["mrc_nf"],
             note="sets the clamp about 0.3 V below n1, MCL leaks 1 uA at most")
    leaf.fet("nl", "MRS", "vth", "vth", "VSS", W=P["m3_w"] / 16, L=P["m3_l"],
             note="replica of the n1 level, at the density of M3")
    leaf.fet("n", "MCL", "n1", "vcl", "OUT", W=1, L=0.15,
             note="output clamp, passes the tail current from n1 to OUT")
    return leaf


# SHUNT
def shunt():
    leaf = SupplyLeaf("shunt")
    leaf.port("GATE", "in")
    leaf.port("VL", "inout")
    leaf.port("SRC", "inout")
    leaf.port("VSS", "inout")

    leaf.fet("n", "MSH", "VL", "GATE", "SRC", W=P["shunt_w"], L=0.15, nf=P["shunt_nf"],
             note="at most 12 ohm at ss_cold, wide for the code-1 loop gain")
    leaf.cap("CVL", "VL", "VSS", W=P["mim_w"], L=P["mim_l"], MF=P["mim_mf"], note="40 pF on VL, 22 plates of 30 x 30 um")
    return leaf


# PRECHARGE
def precharge():
    leaf = SupplyLeaf("precharge")
    for name in ("PRE_EN", "LOOP_EN", "DRV_EN", "DIN", "VBN", "VREFM"):
        leaf.port(name, "in")
    for name in ("VL", "DVDD", "VSS"):
        leaf.port(name, "inout")

    leaf.fet("n", "MR1", "nr", "VBN", "VSS", W=5, L=1, note="2.5 VBN units, 50 uA reference")
    leaf.fet("n", "MR2", "vpp", "LOOP_EN", "nr", W=2, L=0.15, note="enable switch")
    leaf.fet("p", "MPD", "vpp", "vpp", "DVDD", W=2, L=0.25, note="PMOS unit, 50 uA")
    leaf.fet("p", "MPU", "vpp", "LOOP_EN", "DVDD", W=0.42, L=0.15, note="power-down, PMOS gates to DVDD")
    leaf.fet("p", "MK", "VL", "vpp", "DVDD", W=18, L=0.25, nf=4, note="keep, 9 units, 0.4 mA")
    leaf.fet("p", "MDM", "nd", "vpp", "DVDD", W=52, L=0.25, nf=13, note="dummy, 26 units, 1.0 mA")
    leaf.fet("p", "MDS", "VL", "qb", "nd", W=26, L=0.15, nf=2, note="dummy switch, small drop at 1 mA")
    leaf.fet("p", "MF", "nf", "vpp", "DVDD", W=108, L=0.25, nf=27, note="fast, 54 units, 1.5 mA at ss")
    leaf.fet("p", "MFS", "VL", "fastb", "nf", W=54, L=0.15, nf=9, note="fast switch, small drop at 3 mA")

    # comparator
    leaf.fet("p", "MCT", "ct", "vpp", "DVDD", W=2, L=0.25, note="comparator tail, 50 uA")
    leaf.fet("pl", "MC1", "ca", "VREFM", "ct", body="DVDD", W=4, L=0.35, note="comparator pair, lvt for inputs near VSS")
    leaf.fet("pl", "MC2", "cb", "VL", "ct", body="DVDD", W=4, L=0.35, note="comparator pair, lvt for inputs near VSS")
    leaf.fet("n", "MC3", "ca", "ca", "VSS", W=1, L=0.25, note="comparator mirror, short for speed")
    leaf.fet("n", "MC4", "cb", "ca", "VSS", W=1, L=0.25, note="comparator mirror, short for speed")
    leaf.inv("IC1", "cb", "cbn")
    leaf.inv("IC2", "cbn", "below")
    leaf.nand("NF", "PRE_EN", "below", "fastb", wn=2, wp=2, note="drives the fast switch gate")

    # first falling data edge after DRV_EN
    leaf.nand("NSA", "DIN", "DRV_EN", "san", note="minimum NAND, the only gate on DIN, idle while DRV_EN is low")
    leaf.nand("NQA", "san", "qab", "qa")
    leaf.nand("NQAB", "qa", "DRV_EN", "qab")
    leaf.nand("NSB", "san", "qa", "sbn")
    leaf.nand("NQB", "sbn", "qbb", "qb")
    leaf.nand("NQBB", "qb", "DRV_EN", "qbb")
    return leaf


def leaves():
    return [vldac(), bias(), opamp(), shunt(), precharge()]
