import os

DECK = """{title}
.include {header}
.include {netlist}
.include {root}/spice/hinres.spice
.param trim_code = {code}
vcm cm 0 {{vcm}}
vdiffp inp_s cm {shape}({positive})
vdiffn inn_s cm {shape}({negative})
vsubp subp vinp 0
vsubn subn vinn 0
vclk clk_s 0 pulse({{vdd}} 0 9.9n 200p 200p 9.8n 20n)
.include {root}/benches/path_pins.spice
.save {saved}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{run}.endc
.end
"""


def path_deck(title, positive, negative, saved, code="trim_nominal", shape="pwl", run=""):
    """A deck of the residue path in its running state (benches/path_pins.spice), with the sub-ADC on the
    input pins, the corner's header and netlist, and the input pair driven by two sources of the given
    shape. run holds control lines for a batch run, each ending in a newline."""
    return DECK.format(title=title, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       root=os.getcwd(), code=code, shape=shape, positive=positive, negative=negative, saved=saved,
                       run=run)


def write_path_deck(path, title, positive, negative, saved, code="trim_nominal"):
    """The PWL deck of path_deck, written to path for an ngspice session."""
    with open(path, "w") as handle:
        handle.write(path_deck(title, positive, negative, saved, code))
    return path
