import sys

from sheet import Sheet, num

SOURCE = "xschem/draw/arrays.py"

# SIZES
NATIVE = 'nfet_03v3_nvt'
SWITCH_W = 3
SLICE_CELLS = 14
DRIVER_PL = 0.25  # driver pfet length
PLATE_FF = 0.67  # metal3 plate to substrate per 3 x 3 um cell, 0.13 fF area and 0.54 fF fringe
SHARED_PLATE_FF = 0.26  # per trim cell on one metal3 plate, 0.2 fF area at a 4 um pitch and 0.06 fF of edge
STRAP_FF = 0.1  # capm via stack and strap to the trim switch, per cell


def field(femto):
    """Metal estimate in fF, scaled with the field capacitance of the cap corner."""
    return f"'{num(femto)}e-15*sw_fox_cap'"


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
    s.text(f'half slice, {SLICE_CELLS} cells per side, two in parallel make a unit slice', -400, -700)

    # SAMPLING CAPACITORS
    s.mim(f'Cp[{SLICE_CELLS - 1}:0]', 600, -560, 'topp', 'botp', 3, 3, 1)
    s.mim(f'Cn[{SLICE_CELLS - 1}:0]', 900, -560, 'topn', 'botn', 3, 3, 1)
    s.text('c0 is the MIM top plate, c1 the metal3 plate', 560, -670)
    s.text('one instance per cell, so every cell draws its own mismatch', 560, -640)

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
    s.pfet('Mdp', 0, 100, 'up_b', 'up', 'vdd', 'vdd', 0.84, DRIVER_PL, 1)
    s.nfet('Mdn', 0, 200, 'up_b', 'up', 'vss', 'vss', 0.42, 0.15, 1)
    s.pfet('Mep', 0, 300, 'down_b', 'down', 'vdd', 'vdd', 0.84, DRIVER_PL, 1)
    s.nfet('Men', 0, 400, 'down_b', 'down', 'vss', 'vss', 0.42, 0.15, 1)

    s.pfet('Mop1', 300, 100, 'one_m', 'phi2_b', 'vdd', 'vdd', 2, DRIVER_PL, 1)
    s.pfet('Mop2', 300, 200, 'one', 'up_b', 'one_m', 'vdd', 2, DRIVER_PL, 1)
    s.nfet('Mon1', 300, 300, 'one', 'phi2_b', 'vss', 'vss', 0.5, 0.15, 1)
    s.nfet('Mon2', 300, 400, 'one', 'up_b', 'vss', 'vss', 0.5, 0.15, 1)

    s.pfet('Mzp1', 600, 100, 'zero_m', 'phi2_b', 'vdd', 'vdd', 2, DRIVER_PL, 1)
    s.pfet('Mzp2', 600, 200, 'zero', 'down_b', 'zero_m', 'vdd', 2, DRIVER_PL, 1)
    s.nfet('Mzn1', 600, 300, 'zero', 'phi2_b', 'vss', 'vss', 0.5, 0.15, 1)
    s.nfet('Mzn2', 600, 400, 'zero', 'down_b', 'vss', 'vss', 0.5, 0.15, 1)
    s.text('phi2 and the decision select the reference', -20, 20)
    s.text('up and down both stay low until the comparator decides, so the plate waits for the decision', -20, 50)
    s.text('pfets at 0.25 um, because at 0.15 um they leak 48 nA per um at ff and 85 C in power-down', -20, 80)

    # WIRE ESTIMATES
    s.capa('Cwtp', 1200, -560, 'topp', 'vss', field(1))
    s.capa('Cwtn', 1300, -560, 'topn', 'vss', field(1))
    s.capa('Cwph', 1200, -300, 'phi1', 'vss', field(3))
    s.capa('Cbpp', 1400, -560, 'botp', 'vss', field(SLICE_CELLS * PLATE_FF))
    s.capa('Cbpn', 1500, -560, 'botn', 'vss', field(SLICE_CELLS * PLATE_FF))
    s.text('wire estimates', 1160, -640)
    s.text('Cbpp and Cbpn are the metal3 plates of the cells to substrate, absent from the MIM model', 1160, -610)
    s.text('every estimate follows sw_fox_cap, the field capacitance of the cap corner (+-19%)', 1160, -580)
    s.write(f'{folder}/cdac_slice.sch', SOURCE)


def trim_array(folder, pad=13, parts=(4,)):
    s = Sheet()
    for i, net in enumerate(['vdd', 'vss', 'top']):
        s.port('iopin', -400, -400 + 30 * i, net)
    for bit in range(7):
        s.port('ipin', -400, -300 + 30 * bit, f't{bit}')

    # TRIM BITS
    for bit in range(7):
        x = 200 * bit
        cells = 2 ** bit
        s.mim(f'Ct{bit}[{cells - 1}:0]', x, -300, f'b{bit}', 'top', 3, 3, 1)
        s.nfet(f'Mt{bit}', x - 20, -200, f'b{bit}', f't{bit}', 'vss', 'vss', round(0.42 * cells, 2), 0.15, 1)
        s.capa(f'Cbp{bit}', x + 80, -420, 'top', 'vss', field(cells * SHARED_PLATE_FF))
        s.capa(f'Cwb{bit}', x + 80, -120, f'b{bit}', 'vss', field(cells * STRAP_FF))
    s.text('bit i is 2^i cells, switch 2^i x 0.42 um, one instance per cell', -20, -580)
    s.text('The metal3 plates face top, so their substrate load is fixed and the off residual holds only the switch.', -20, -550)
    s.text('All 127 cells sit on one metal3 plate with the capm plates at a 4 um pitch.', -20, -520)
    s.text('Cbp: that plate to substrate, 0.26 fF per cell. Cwb: via stack and strap to the switch, 0.1 fF per cell', -20, -490)
    s.text('Metal estimates follow sw_fox_cap, the field capacitance of the cap corner, as the MIM follows its own.', -20, -460)
    s.text('minimum switch keeps the off residual near 2% of a cell', -20, -40)

    # PAD
    if pad:
        s.mim(f'Cpad[{pad - 1}:0]', 1500, -300, 'top', 'vss', 3, 3, 1)
    for chain, series in enumerate(parts):
        x = 1700 + 300 * chain
        nodes = ['top'] + [f'part{chain}_{k}' for k in range(1, series)] + ['vss']
        for k in range(series):
            s.mim(f'Cpart{chain}_{k}', x, -300 + 100 * k, nodes[k + 1], nodes[k], 3, 3, 1)
        for k in range(1, series):
            s.nfet(f'Mpart{chain}_{k}', x + 180, -250 + 100 * k, nodes[k], 'vss', 'vss', 'vss', 0.42, 0.15, 1)
            s.capa(f'Cbpm{chain}_{k}', x + 250, -250 + 100 * k, nodes[k], 'vss', field(PLATE_FF))
        s.capa(f'Cbpp{chain}', x + 100, -420, 'top', 'vss', field(PLATE_FF))
    fraction = ' + '.join(f'1/{series}' for series in parts)
    s.text(f'pad {pad} + {fraction} cells, set by the trim testbench at tt, ss, ff and the crossed cap corners', 1460, -520)
    s.text('the whole cells put their metal3 plate on vss, so it adds nothing', 1460, -490)
    s.text('n cells in series give 1/n of a cell, so the pad tracks the MIM corner', 1460, -460)
    s.text('each series cell faces its metal3 plate toward top, so every middle node carries one plate load', 1460, -430)
    s.text('Mpart devices are always off and give the middle nodes a DC level, like an off trim bit', 1460, -400)

    # WIRE ESTIMATES
    s.capa('Cwt', 1500, -100, 'top', 'vss', field(5))
    s.text('top-plate route to the CDAC', 1460, -40)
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
    s.nfet('Mdp', 0, 100, 'topp', 'pd', 'vrefp', 'vss', 8, 0.5, 2, model=NATIVE)
    s.nfet('Mdn', 300, 100, 'topn', 'pd', 'vrefp', 'vss', 8, 0.5, 2, model=NATIVE)
    s.text('held at vrefp, 0.1 V under vcmi, so wake-up recharges little', -20, 10)
    s.text('Native, because a 1.8 V nfet stops near 0.75 V and leaves the plates there after power-up.', -20, 40)
    s.text('8 um brings both plates and vcmi from 0.7 V to within 20 mV of vrefp in 8 ns at ss, 85 C.', -20, 70)
    s.write(f'{folder}/top_switch.sch', SOURCE)


def main(argv):
    """Write the three schematics into a folder; a second argument sets the whole pad cells."""
    folder = argv[1]
    cdac_slice(folder)
    trim_array(folder, *(int(value) for value in argv[2:3]))
    top_switch(folder)


if __name__ == "__main__":
    main(sys.argv)
