Layout of rotor_ota
===================

The core is drawn by one Magic script, layout/rotor_ota.tcl, which places the kit's own device generators at the schematic's W and L and draws every wire by coordinate. ``make layout`` runs it in batch and writes build/layout/rotor_ota.gds, which is never committed. doc/layout.png is made from that GDS by doc/layout_png.py (``make layout_png``).

Floorplan
---------

The devices sit in three row pairs, each a row of pfets in an n-well over a row of nfets, like standard-cell rows. A pfet and an nfet that share a gate net are stacked in one slot, so their gates are joined by one vertical metal1 wire.

========  ================================================  =====================
Pair      Holds                                             Width x height (um)
========  ================================================  =====================
Core      Xtip, Xcep, equaliser gate, Xcen, Xtin            37.3 x 30.6
Driver    Xswap and the equaliser's EQ inverter             31.4 x 17.9
Decoder   Xdec, Xout and the driver's MIM                   17.3 x 19.0
========  ================================================  =====================

In the core the two C-elements and their trip inverters are mirror images about x = 0. The script draws the left half and reflects it, so the matched pairs are identical by construction. The equaliser's transmission gate sits on the axis, and its local EQ inverter sits at the end of the driver rows next to the NOR that makes EQ. The driver's 8 fF MIM is in the free corner beside the decoder rows. The widths are those of the rows, without the supply risers at both ends.

Sources and drains leave their rows on metal1 toward the outer channel, gates toward the middle channel. Channels hold horizontal metal2 tracks, and metal3 risers join a net's tracks in different channels. Neighbours in a series stack are joined by a short metal1 jumper between facing pads. Every pfet bulk is the row's n-well, tapped to VDD along the row, and every nfet bulk is the one substrate, tapped to VSS. The core's nfet row, 16 um tall for the W 16 devices, has a p-tap over it as well as under it.

Device sizes are in one table at the top of the script, one entry per schematic device, so a size change is one edit. The slots are placed from their widths, and tracks and risers follow the pads. The script stops with a message when two risers come too close, when nets that share a track overlap, or when a net has no track where its pad needs one.

Results
-------

======================  =====================================================
Area                    2802 um2 (41.7 x 67.1 um), against a 3500 um2 target
Devices                 80 MOSFETs and 1 MIM
DRC, Magic and KLayout  no violation
LVS                     81 devices and 6 ports match
Wiring capacitance      335 fF, extracted with ``parasitics = "c"``
======================  =====================================================

These come from ``signoff run signoff/rotor_ota.toml``, which ends in SIGNOFF PASS. The analog configuration has one specification row, the supply current with EN low (benches/disabled.sp), because signoff refuses an analog configuration whose only row is an area. It gives 3.07 nA at tt, 0.026 nA at ss and 258 nA at ff, against 500 nA, which keeps the disabled core under the 300 nW power limit at every corner. The area target is a goal of the same configuration. The planted fault open_mim_top_plate removes the via3 between the MIM's top-plate strap and the sw.d1 riser, and LVS reports the open plate.

The wire estimates (Cw*) are gone from blocks/rotor_ota.spice, since an ideal capacitor has no place in LVS and the extracted netlist carries the real wiring.

Problems met
------------

**A via that loses its cut.** The first MIM hook-up extracted with the top plate open, although DRC was clean. The via3 centre fell on half a grid step, so both edges were rounded and the via came out 0.315 um wide. That is below the 0.32 um that holds a 0.2 um cut with its border, and Magic wrote the via with no cut into the GDS. The DRC decks read that GDS, so they saw no via and nothing to flag. The script now snaps a via's centre to the 5 nm grid before it adds the half size.

**N-well notches.** Without a guard ring the pfet generator still paints its own n-well, 0.18 um round the diffusion and the gate contact, which reaches below the row's well. Between neighbours this left notches under 1.27 um (nwell.2a, and hvi.5 in Magic). The row well now reaches 0.8 um below the pfet diffusion and covers the generators' wells.

**Metal3 near the MIM.** A metal3 bridge from the VSS riser onto the bottom plate is unrelated metal3 to Magic's capm.11 check (1.34 um) and to KLayout's capm.2b_a (1.2 um), although it is the same net. Both plates are now reached on metal4, the top plate through its contact and the bottom plate through the generator's own via3 pad, and no other metal3 comes within 1.5 um of the capacitor.

**Tap distance.** With the p-tap only under the core's nfet row, the top of a W 16 device was 16.5 um from it, and Magic flagged LU.2 (15 um). A second p-tap runs over any nfet row taller than 8 um.
