# ---------------------------------------------------------------------------
# fb_load.py: the stages that load fb in the chip
# ---------------------------------------------------------------------------
from benches import kit_cells

# leaf cells that a bench using the load must list
CELLS = ("pfd", "phase_sel")

# the routed logic's input buffer on fb
LOGIC_PIN = "BUFx8_ASAP7_75t_R"


def definition():
    """Subcircuits fb_load (PFD, phase selector, logic pin, wire) and fb_side_load (all but the PFD).

    fb_load fb ref cp_en vdd vss takes ref and cp_en from the bench, since
    they set the PFD's state. fb_side_load fb ref vdd vss serves a bench
    whose PFD is the device under test.
    """
    pin = kit_cells.load(LOGIC_PIN)
    logic = pin.instance("xlogic", {"a": "fb", "vdd": "vdd", "vss": "vss", "y": "fb_logic"})
    return pin.text + f"""
.subckt fb_side_load fb ref vdd vss

* band detector idle: run and trim low, its fb and ref dividers held in reset
rrun   run   vss 1k
rtrim  trim  vss 1k
rref2  ref2  vss 1k
rref2b ref2b vdd 1k
rfb2   fb2   vss 1k
rfb2b  fb2b  vdd 1k
xsel run ref trim ref2 ref2b fb fb2 fb2b runb rdone fhold fdone rstb refm fbm short rarm farm
+ vdd vss phase_sel
cw_fbm fbm vss {{1f*wire_scale}}

* logic pin and its clock net
{logic}cw_logic fb_logic vss {{1f*wire_scale}}

* long net from the divider
cw_fb fb vss {{1f*wire_scale}}
.ends fb_side_load

.subckt fb_load fb ref cp_en vdd vss
xpfd ref fb cp_en up upb dn dnb vdd vss pfd
cw_up  up  vss {{1f*wire_scale}}
cw_upb upb vss {{1f*wire_scale}}
cw_dn  dn  vss {{1f*wire_scale}}
cw_dnb dnb vss {{1f*wire_scale}}
xside fb ref vdd vss fb_side_load
.ends fb_load
"""
