import sys

from sheet import Sheet

SOURCE = "xschem/draw/arrays.py"

# SIZES
NATIVE = 'nfet_03v3_nvt'
SWITCH_W = 3


def cdac_slice(folder):
    s = Sheet()
    for i, net in enumerate(['vdd', 'vss']):
        s.port('iopin', -400, -600 + 30 * i, net)
    for i, net in enumerate(['vinp', 'vinn', 'vrefp', 'vrefn']):
        s.port('ipin', -400, -520 + 30 * i, net)
    for i, net in enumerate(['topp', 'topn']):
        s.port('iopin', -400, -380 + 30 * i, net)
    for i, net in enumerate(['phi1', 'phi2_b', 'up', 'down']):
        s.port('ipin', -400, -300 + 30 * i, net)
    s.text('half slice, 15 cells per side, two in parallel make a unit slice', -400, -700)

    # SAMPLING CAPACITORS
    s.mim('Cp', 600, -560, 'topp', 'botp', 3, 3, 15)
    s.mim('Cn', 900, -560, 'topn', 'botn', 3, 3, 15)
    s.text('c0 is the MIM top plate', 560, -640)

    # INPUT SWITCHES
    s.nfet('Mip', 0, -200, 'botp', 'phi1', 'vinp', 'vss', SWITCH_W, 0.5, 1, model=NATIVE)
    s.nfet('Min', 200, -200, 'botn', 'phi1', 'vinn', 'vss', SWITCH_W, 0.5, 1, model=NATIVE)
    s.text('Native nfets, because a 1.8 V transmission gate is nearly off near 0.9 V at ss and -40 C.', -20, -300)
    s.text('0.2 um per cell', -20, -270)

    # REFERENCE SWITCHES
    s.nfet('Mhp', 400, -200, 'botp', 'one', 'vrefp', 'vss', SWITCH_W, 0.5, 1, model=NATIVE)
    s.nfet('Mlp', 600, -200, 'botp', 'zero', 'vrefn', 'vss', SWITCH_W, 0.5, 1, model=NATIVE)
    s.nfet('Mln', 800, -200, 'botn', 'one', 'vrefn', 'vss', SWITCH_W, 0.5, 1, model=NATIVE)
    s.nfet('Mhn', 1000, -200, 'botn', 'zero', 'vrefp', 'vss', SWITCH_W, 0.5, 1, model=NATIVE)

    # SWITCH DRIVERS
    s.pfet('Mdp', 0, 100, 'up_b', 'up', 'vdd', 'vdd', 0.84, 0.15, 1)
    s.nfet('Mdn', 0, 200, 'up_b', 'up', 'vss', 'vss', 0.42, 0.15, 1)
    s.pfet('Mep', 0, 300, 'down_b', 'down', 'vdd', 'vdd', 0.84, 0.15, 1)
    s.nfet('Men', 0, 400, 'down_b', 'down', 'vss', 'vss', 0.42, 0.15, 1)

    s.pfet('Mop1', 300, 100, 'one_m', 'phi2_b', 'vdd', 'vdd', 2, 0.15, 1)
    s.pfet('Mop2', 300, 200, 'one', 'up_b', 'one_m', 'vdd', 2, 0.15, 1)
    s.nfet('Mon1', 300, 300, 'one', 'phi2_b', 'vss', 'vss', 0.5, 0.15, 1)
    s.nfet('Mon2', 300, 400, 'one', 'up_b', 'vss', 'vss', 0.5, 0.15, 1)

    s.pfet('Mzp1', 600, 100, 'zero_m', 'phi2_b', 'vdd', 'vdd', 2, 0.15, 1)
    s.pfet('Mzp2', 600, 200, 'zero', 'down_b', 'zero_m', 'vdd', 2, 0.15, 1)
    s.nfet('Mzn1', 600, 300, 'zero', 'phi2_b', 'vss', 'vss', 0.5, 0.15, 1)
    s.nfet('Mzn2', 600, 400, 'zero', 'down_b', 'vss', 'vss', 0.5, 0.15, 1)
    s.text('phi2 and the decision select the reference', -20, 20)
    s.text('up and down both stay low until the comparator decides, so the plate waits for the decision', -20, 50)

    # WIRE ESTIMATES
    s.capa('Cwtp', 1200, -560, 'topp', 'vss', '1f')
    s.capa('Cwtn', 1300, -560, 'topn', 'vss', '1f')
    s.capa('Cwph', 1200, -300, 'phi1', 'vss', '3f')
    s.text('wire estimates', 1160, -640)
    s.write(f'{folder}/cdac_slice.sch', SOURCE)


def trim_array(folder, pad_whole=2):
    s = Sheet()
    for i, net in enumerate(['vdd', 'vss', 'top']):
        s.port('iopin', -400, -400 + 30 * i, net)
    for bit in range(7):
        s.port('ipin', -400, -300 + 30 * bit, f't{bit}')

    # TRIM BITS
    for bit in range(7):
        x = 200 * bit
        s.mim(f'Ct{bit}', x, -300, 'top', f'b{bit}', 3, 3, 2 ** bit)
        s.nfet(f'Mt{bit}', x - 20, -200, f'b{bit}', f't{bit}', 'vss', 'vss', round(0.42 * 2 ** bit, 2), 0.15, 1)
    s.text('bit i is 2^i cells, switch 2^i x 0.42 um', -20, -420)
    s.text('minimum switch keeps the off residual near 2% of a cell', -20, -120)

    # PAD
    if pad_whole:
        s.mim('Cpad', 1500, -300, 'top', 'vss', 3, 3, pad_whole)
    s.mim('Chalf1', 1700, -300, 'top', 'half', 3, 3, 1)
    s.mim('Chalf2', 1700, -200, 'half', 'vss', 3, 3, 1)
    s.nfet('Mhalf', 1880, -250, 'half', 'vss', 'vss', 'vss', 0.42, 0.15, 1)
    s.text(f'pad {pad_whole} and a half cells, set by the trim testbench', 1460, -400)
    s.text('two cells in series give the half, so the pad tracks the MIM corner', 1460, -370)
    s.text('Mhalf is always off and gives the middle node a DC level, like an off trim bit', 1460, -340)
    s.write(f'{folder}/trim_array.sch', SOURCE)


def top_switch(folder):
    s = Sheet()
    for i, net in enumerate(['vdd', 'vss', 'topp', 'topn', 'vcmi', 'vrefp', 'trk', 'pd']):
        kind = 'iopin' if i < 6 else 'ipin'
        s.port(kind, -400, -400 + 30 * i, net)

    # PLATE SHORT
    s.nfet('Ms', 0, -200, 'topp', 'trk', 'topn', 'vss', 24, 0.5, 4, model=NATIVE)
    s.text('differential reset, about 0.5 ns with 2.5 pF', -20, -290)

    # COMMON MODE
    s.nfet('Mcp', 300, -200, 'topp', 'trk', 'vcmi', 'vss', 24, 0.5, 4, model=NATIVE)
    s.nfet('Mcn', 600, -200, 'topn', 'trk', 'vcmi', 'vss', 24, 0.5, 4, model=NATIVE)
    s.text('native, conducts at vcmi near 1.16 V', 280, -290)
    s.text('24 um, so the plate common mode follows vcmi within one track phase', 280, -260)

    # POWER-DOWN CLAMP
    s.nfet('Mdp', 0, 100, 'topp', 'pd', 'vrefp', 'vss', 0.42, 0.15, 1)
    s.nfet('Mdn', 300, 100, 'topn', 'pd', 'vrefp', 'vss', 0.42, 0.15, 1)
    s.text('minimum size', -20, 10)
    s.text('held at vrefp, 0.1 V under vcmi, so wake-up recharges little', -20, 40)
    s.write(f'{folder}/top_switch.sch', SOURCE)


def main(argv):
    """Write the three schematics into a folder; a second argument sets the whole pad cells."""
    folder = argv[1]
    cdac_slice(folder)
    trim_array(folder, *(int(value) for value in argv[2:3]))
    top_switch(folder)


if __name__ == "__main__":
    main(sys.argv)
