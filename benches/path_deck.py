import os

DECK = """{title}
.include {header}
.include {netlist}
.include {root}/spice/hinres.spice
.param trim_code = {code}
vcm cm 0 {{vcm}}
vdiffp inp_s cm pwl({positive})
vdiffn inn_s cm pwl({negative})
vsubp subp vinp 0
vsubn subn vinn 0
vclk clk_s 0 pulse({{vdd}} 0 9.9n 200p 200p 9.8n 20n)
.include {root}/benches/path_pins.spice
.save {saved}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.endc
.end
"""


def write_path_deck(path, title, positive, negative, saved, code="trim_nominal"):
    """A deck of the residue path in its running state (benches/path_pins.spice), with the sub-ADC on the
    input pins, the corner's header and netlist, and the input pair driven by two PWL sources."""
    with open(path, "w") as handle:
        handle.write(DECK.format(title=title, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                 root=os.getcwd(), code=code, positive=positive, negative=negative, saved=saved))
    return path
