Delay chain layout
==================

The delay chain is drawn in Magic by layout/delay_chain.tcl, which places
the kit's device generators and wires them. ``make`` runs it in batch and
writes build/delay_chain.gds, the view that signoff judges. The device sizes
and the cell pitch are variables at the top of the script.

.. image:: delay_chain.png

The image shows the whole block above and its left end below, with
TopMetal1 hidden in the lower view. ``make layout-png`` regenerates it from
build/delay_chain.gds.

Floorplan
---------

The block is one row of 71 identical cells in one orientation: start0,
start1, cell0 to cell63, end, a 2.4 um spacer, then the replica head
(head0 to head3). The spacer keeps the ref_in wire clear of the end dummy's
output wire. A cell is 4.8 um wide and holds two half cells of 2.4 um, one
starved inverter each. The PMOS starve device sits at the top under the vdd
rail and the NMOS starve device at the bottom over the vss rail. Both are
turned so that their ten fingers stack vertically. The switches sit in the
middle, and their shared gate contact lies on a Metal1 band that carries the
previous output across.

The first half cell holds the tap-buffer load of the inner node. The second
half cell has the same rail metal in its load slot without devices, so a
tap sees the same metal around it as an inner node. The six dummy outputs
(start0, start1, end, head0, head1, head_end) get their extra load in that
slot from the top cell.

Every output, tap or inner node, leaves its switch drains on a Metal2 wire
that runs straight to the bottom edge, 10.6 um long. Only the taps and
ref_tap are labelled there. The substrate and the N-well are tied along the
Metal1 rails in every cell.

Ports and rails
---------------

=================  =========  ==========  ===========================================
Port               Layer      Width       Place
=================  =========  ==========  ===========================================
tap0 to tap63      Metal2     0.2 um      bottom edge, one every 4.8 um
ref_tap            Metal2     0.2 um      bottom edge, head2's output
in, ref_in         Metal2     0.2 um      bottom edge, 0.2 um before start0 and head0
vbn, vbp           Metal3     0.4 um      along the row, labelled at both ends
vdd                TopMetal1  4.0 um      top edge, labelled at both ends
vss                TopMetal1  4.0 um      bottom edge, labelled at both ends
=================  =========  ==========  ===========================================

The cells span 343.2 um and the block is 346.2 by 17.6 um. The vdd and vss
rails run the whole 346.2 um and must be fed from both ends. Every half cell
has a via stack from its Metal1 rail up to TopMetal1, so the chain's current
enters the rail evenly along the row.

Extraction
----------

Every bench simulates build/delay_chain.extracted.spice, which ``make``
builds from the GDS in two steps:

1. layout/delay_chain_extract.tcl flattens the block in Magic and extracts
   it with capacitance only, with the ports in the order of
   circuits/delay_chain.sp. It writes build/delay_chain.magic.spice, in
   which every finger is a transistor of its own (3,278 in all).
2. scripts/merge_fingers.tcl merges the fingers of each starve device into
   one transistor of ten fingers with the full width and the summed
   junction areas and perimeters, so the netlist holds the schematic's 722
   transistors.

Both configurations name this netlist with ``extracted``. signoff's LVS
still judges the GDS, and its pex check compares the netlist with Magic's
own extraction, which holds the same 1,615 fF of wiring.

Every extracted transistor carries pre_layout=0. Without it the kit's
models add an estimate of the overlap and fringe capacitance that the
extraction already holds, and the range-A span at tt grew from 7.99 to
9.81 ns. Note that signoff sets this flag on its own extraction but not on
a project's.

The table compares linearity_a at tt, without mismatch, on signoff's own
extraction and on the merged netlist. The CPU time is that of the 1.2 V
run.

=====================  ==========  ===========  ===========  ==============  =====
Netlist                Span 1.2 V  Span 1.08 V  Span 1.32 V  Rise-fall span  CPU
=====================  ==========  ===========  ===========  ==============  =====
Magic's, every finger  7.948 ns    9.176 ns     7.183 ns     29.0 ps         224 s
Fingers merged         7.989 ns    9.197 ns     7.246 ns     29.2 ps         66 s
=====================  ==========  ===========  ===========  ==============  =====

The merged netlist is 0.2 to 0.9% slower. Step 1's netlist gives signoff's
7.948 ns exactly in the same deck, so the difference comes from the merge.
One sg13_lv_nmos of ten fingers draws the same current as the ten
separate fingers, but it shows 1.1 fF less at its drain and 2.1 fF less
at its gate, most likely because the kit's models divide the outer fringe
capacitance by ng. The schematic's starve devices are modelled in the same
way.

``signoff extract signoff/delay_chain.toml delay_chain`` writes Magic's
own extraction to build/extracted/delay_chain.spice. The totals below
count every capacitor on the net, to ground and to other nets.

==============================  ===============
Net                             Capacitance
==============================  ===============
every tap (tap0 to tap63)       3.55 fF
ref_tap                         3.55 fF
inner node of a cell            3.72 fF
start0, start1, head0, head1    3.72 fF
end, head_end                   3.35 to 3.37 fF
==============================  ===============

The 64 taps agree to within 0.01 fF. An inner node carries 0.17 fF more
than its tap, all of it to vdd and vss around its load's gates. The end
dummy and head_end have no gate pair after them, so their band ends
without one.

Checks
------

Run the drawn checks and the planted fault with::

    make build/delay_chain.extracted.spice
    signoff run signoff/delay_chain.toml --only drc,lvs,pex,faults

The planted fault tests/faults/short_tap20.patch adds a Metal2 jumper from
tap20 to the inner stub of cell21, and LVS must fail on it.

tests/merge_fingers.test checks the merge on a small netlist with a known
answer, and ``make test-scripts`` runs it with the other script tests.
