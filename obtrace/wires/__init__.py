"""The project's own wire layouts (obtrace specification §7.1), drawn and extracted with Magic.

pair: the parallel met1 pair, its three views (§4.1), SPEF (§7.2, §7.3) and coupling report (§7.4).
magic: Magic runs (templates/pair.tcl, templates/extract.tcl) and the reading of their outputs.
parasitics: the extracted nets handed on (Parasitics, WireNet, WiresError).
How each view is made and why: 'Wires: the parallel met1 pair and its SPEF' (the docs).
"""
