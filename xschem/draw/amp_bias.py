import sys
from sheet import Sheet

AMP = dict(w7=48, l7=1, nf7=8, w1=16, l1=0.3, nf1=8, w3=21.6, l3=0.4, nf3=8,
           w5=64, l5=0.3, nf5=32, wr=1.41, lrs=5.8, lrl=5.0)


def residue_amp(p=AMP):
    s = Sheet()
    for k, (kind, lab) in enumerate([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "inp"), ("ipin", "inn"),
                                      ("opin", "outp"), ("opin", "outn"), ("ipin", "vbp"), ("ipin", "pd")]):
        s.port(kind, -300, -600 + 30 * k, lab)
    s.text("STAGE 1", 0, -720, 0.4)
    s.pfet("M7", 100, -600, "vxm", "vbp", "vdd", "vdd", p["w7"], p["l7"], p["nf7"])
    s.pfet("M8", 500, -600, "vxp", "vbp", "vdd", "vdd", p["w7"], p["l7"], p["nf7"])
    s.text("current source", 150, -660)
    s.nfet("M1", 100, -450, "vxm", "inp", "s1", "vss", p["w1"], p["l1"], p["nf1"])
    s.nfet("M2", 500, -450, "vxp", "inn", "s2", "vss", p["w1"], p["l1"], p["nf1"])
    s.text("input pair", 150, -500)
    s.nfet("M3", 100, -300, "s1", "gxm", "vss", "vss", p["w3"], p["l3"], p["nf3"])
    s.nfet("M4", 500, -300, "s2", "gxp", "vss", "vss", p["w3"], p["l3"], p["nf3"])
    s.res("RG1", 100, -150, "vxm", "gxm", "vss", 5.73, 0.5)
    s.res("RG2", 500, -150, "vxp", "gxp", "vss", 5.73, 0.5)
    s.text("loop test point", 120, -100)
    s.text("L sets local loop gain", 150, -350)
    s.res("RS", 300, -380, "s1", "s2", "vss", p["wr"], p["lrs"])
    s.text("R_S", 320, -420)
    s.text("STAGE 2", 800, -720, 0.4)
    s.res("RL1", 900, -600, "vdd", "outp", "vss", p["wr"], p["lrl"])
    s.res("RL2", 1200, -600, "vdd", "outn", "vss", p["wr"], p["lrl"])
    s.text("R_L", 920, -660)
    s.nfet("M5", 900, -450, "outp", "gxm", "vss", "vss", p["w5"], p["l5"], p["nf5"])
    s.nfet("M6", 1200, -450, "outn", "gxp", "vss", "vss", p["w5"], p["l5"], p["nf5"])
    s.text("4x M3 current", 950, -500)
    s.capa("C1", 1500, -450, "outp", "vss", "20f")
    s.capa("C2", 1650, -450, "outn", "vss", "20f")
    s.text("wire estimate", 1500, -520)
    s.text("POWER-DOWN", 800, -300, 0.4)
    s.nfet("M9", 900, -200, "vxm", "pd", "vss", "vss", 1, 0.15)
    s.nfet("M10", 1200, -200, "vxp", "pd", "vss", "vss", 1, 0.15)
    s.text("V_X to vss", 950, -250)
    return s


BIAS = dict(amp=AMP, n1=8, n5=32, lrd=16, wrd=0.35, core_l=70, rdeg_l=53, cc_mf=26, cd_mf=25, buf_units=48, cm_tail_w=4)


def bias_gen(p=BIAS):
    a = p["amp"]
    n1, n5 = p["n1"], p["n5"]
    s = Sheet()
    M = lambda: s.next("M")
    R = lambda: s.next("R")
    C = lambda: s.next("C")
    for k, (kind, lab) in enumerate([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "en"), ("ipin", "vrefp"),
                                      ("ipin", "vrefn"), ("opin", "vbp"), ("opin", "vcmi")]):
        s.port(kind, -300, -600 + 30 * k, lab)

    s.text("ENABLE", 0, -720, 0.4)
    s.pfet(M(), 100, -600, "enb", "en", "vdd", "vdd", 1, 0.15)
    s.nfet(M(), 100, -450, "enb", "en", "vss", "vss", 0.5, 0.15)

    s.text("CONSTANT-GM CORE", 400, -720, 0.4)
    s.pfet(M(), 500, -600, "nb", "np", "vdd", "vdd", 8, 2)
    s.pfet(M(), 800, -600, "np", "np", "vdd", "vdd", 8, 2)
    s.nfet(M(), 500, -450, "nb", "nb", "vss", "vss", 2, 1)
    s.nfet(M(), 800, -450, "np", "nb", "nr", "vss", 8, 1, 4)
    s.text("4 units", 850, -500)
    s.res(R(), 800, -300, "nr", "vss", "vss", 1.41, p["core_l"])
    s.text("sets unit current", 820, -340)

    s.text("START-UP", 1100, -720, 0.4)
    s.pfet(M(), 1200, -600, "su", "enb", "vdd", "vdd", 0.42, 10)
    s.text("weak pull-up", 1250, -660)
    s.nfet(M(), 1200, -450, "su", "nb", "vss", "vss", 4, 0.5)
    s.nfet(M(), 1500, -450, "np", "su", "vss", "vss", 1, 0.5)
    s.text("kicks core", 1550, -500)

    s.text("DISABLE", 1800, -720, 0.4)
    x = 1900
    for net in ["np", "vbp", "dm", "bm"]:
        s.pfet(M(), x, -600, net, "en", "vdd", "vdd", 1, 0.15)
        x += 300
    x = 1900
    for net in ["nb", "su", "xr", "g"]:
        s.nfet(M(), x, -450, net, "enb", "vss", "vss", 1, 0.15)
        x += 300
    s.nfet(M(), x, -450, "vcmi", "enb", "vrefp", "vss", 1, 0.15)
    s.text("vcmi waits at vrefp, near its working level", 2800, -380)
    s.text("g stays at vss: held at vrefp it would draw 40 uA through R2", 2800, -350)

    s.text("INPUT BRANCH REPLICA", 0, -120, 0.4)
    s.pfet(M(), 100, 0, "g", "vbp", "vdd", "vdd", a["w7"] / n1, a["l7"], a["nf7"] // n1)
    s.text("one M7 finger", 150, -60)
    s.res(R(), 100, 150, "g", "xr", "vss", p["wrd"], p["lrd"])
    s.text("sets M3 drain voltage", 120, 110)
    s.nfet(M(), 400, 150, "xr", "g", "s1r", "vss", a["w1"] / n1, a["l1"], a["nf1"] // n1)
    s.nfet(M(), 400, 300, "s1r", "xr", "vss", "vss", a["w3"] / n1, a["l3"], a["nf3"] // n1)
    s.nfet(M(), 700, 300, "outr", "xr", "vss", "vss", a["w5"] / n5, a["l5"], a["nf5"] // n5)
    s.text("one M5 finger", 750, 250)
    nodes = ["vdd"] + [f"rl{k}" for k in range(1, n5)] + ["outr"]
    for k in range(n5):
        s.res(R(), 1000 + 150 * (k % 8), 0 + 150 * (k // 8), nodes[k], nodes[k + 1], "vss", a["wr"], a["lrl"])
    s.text(f"{n5} R_L units", 1000, -60)

    s.text("COMMON-MODE LOOP", 0, 600, 0.4)
    s.pfet(M(), 100, 700, "dm", "dm", "vdd", "vdd", 4, 1)
    s.pfet(M(), 400, 700, "vbpo", "dm", "vdd", "vdd", 4, 1)
    lvt = "nfet_01v8_lvt"
    s.nfet(M(), 100, 850, "dm", "vrefp", "sa1", "vss", 4, 1, model=lvt)
    s.nfet(M(), 400, 850, "vbpo", "outr", "sb1", "vss", 4, 1, model=lvt)
    s.nfet(M(), 700, 850, "dm", "vrefn", "sa2", "vss", 4, 1, model=lvt)
    s.nfet(M(), 1000, 850, "vbpo", "outr", "sb2", "vss", 4, 1, model=lvt)
    s.text("pairs balance at outr = (vrefp + vrefn)/2", 100, 790)
    s.res(R(), 250, 950, "sa1", "sb1", "vss", 0.35, p["rdeg_l"])
    s.res(R(), 850, 950, "sa2", "sb2", "vss", 0.35, p["rdeg_l"])
    s.text("degeneration", 270, 990)
    x = 100
    for net in ["sa1", "sb1", "sa2", "sb2"]:
        s.nfet(M(), x, 1100, net, "nb", "vss", "vss", p["cm_tail_w"], 1)
        x += 300
    s.mim(C(), 1300, 850, "vdd", "vbp", 3, 3, p["cc_mf"])
    s.text("loop compensation", 1320, 800)
    s.res("RT1", 1600, 850, "vbpo", "vbp", "vss", 5.73, 0.5)
    s.text("loop test point", 1620, 800)

    s.text("VCMI BUFFER", 1800, 600, 0.4)
    s.pfet(M(), 1900, 700, "bm", "bm", "vdd", "vdd", 40, 0.5, 8)
    s.pfet(M(), 2200, 700, "vcmi", "bm", "vdd", "vdd", 40, 0.5, 8)
    s.nfet(M(), 1900, 850, "bm", "g", "bt", "vss", 20, 0.5, 2)
    s.nfet(M(), 2200, 850, "vcmi", "vfb", "bt", "vss", 20, 0.5, 2)
    u = p["buf_units"]
    s.nfet(M(), 2050, 1000, "bt", "nb", "vss", "vss", 2 * u, 1, u)
    s.text(f"{u} units", 2100, 950)
    s.mim(C(), 2500, 850, "vcmi", "vss", 3, 3, p["cd_mf"])
    s.text("decoupling", 2520, 800)
    s.res("RT2", 2800, 850, "vcmi", "vfb", "vss", 5.73, 0.5)
    s.text("loop test point", 2820, 800)
    return s


def main(argv):
    """Write both schematics into a folder; KEY=VALUE arguments override sizes, as for a length sweep."""
    folder = argv[1]
    for argument in argv[2:]:
        key, value = argument.split("=")
        table = AMP if key in AMP else BIAS
        table[key] = float(value) if "." in value else int(value)
    source = "xschem/draw/amp_bias.py"
    residue_amp().write(f"{folder}/residue_amp.sch", source)
    bias_gen().write(f"{folder}/bias_gen.sch", source)


if __name__ == "__main__":
    main(sys.argv)
