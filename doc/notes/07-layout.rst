Layout of rotor_ota
===================

The core is drawn by one Magic script, layout/rotor_ota.tcl, which places the kit's own device generators at the schematic's W and L and draws every wire by coordinate. ``make layout`` runs it in batch and writes build/layout/rotor_ota.gds, which is never committed. doc/layout.png is made from that GDS by doc/layout_png.py (``make layout_png``).

Floorplan
---------

The devices sit in three row pairs, each a row of pfets in an n-well over a row of nfets, like standard-cell rows. A pfet and an nfet that share a gate net are stacked in one slot, so their gates are joined by one vertical metal1 wire. A slot may also hold a single device, as the output stage's two transistors do.

========  ================================================  =====================
Pair      Holds                                             Width x height (um)
========  ================================================  =====================
Core      Xcep, Xtip, equaliser gate, Xtin, Xcen            32.7 x 27.0
Driver    Xswap and the equaliser's EQ inverter             31.4 x 11.3
Decoder   Xdec, Xout and the driver's MIM                   17.4 x 18.4
========  ================================================  =====================

In the core the two C-elements and their trip inverters are mirror images about x = 0. The script draws the left half and reflects it, so the matched pairs are identical by construction. From the outside in, the left half holds the C-element (limiter, direct and complementary devices) and then the trip inverter, so MULP runs only from the C-element to the trip inverter's first gate and on to the equaliser's transmission gate on the axis. The trip inverters' MULBP and MULBN outputs come out 1.2 um either side of the axis and drop straight down on metal3 to the driver's and decoder's MULB gates, which are placed at the same mirrored positions in the middle of their rows. MULBN's tracks below the core are drawn as the mirror image of MULBP's, although MULBN meets fewer gates there. The driver's PD output sits under PD's riser left of the axis, with the other PD gates beside it, and the core's PD track takes PD out to both limiters. The EQ NOR and the EQ inverter sit under the EQ and EQB risers right of the axis. The driver's 8 fF MIM is in the free corner beside the decoder rows. The widths are those of the rows, without the supply risers at both ends.

Every signal pad is tapped, except those joined only by a jumper and those of the few nets named below: a via1 on the pad's edge toward the middle channel, a via2 0.4 um further on and a short metal3 riser join it to its net's track in the middle channel, where the gate wires also land. Supply pads leave their rows on metal1 toward the outer channel, which holds the VDD or VSS track and the tap strip. Three nets that join only pfet pads (sw.e1, dec.d1, dec.d2) keep a track there too. Neighbours in a series stack are joined by a short metal1 jumper between facing pads. Channels hold horizontal metal2 tracks, and metal3 risers join a net's tracks in different row pairs. Every pfet bulk is the row's n-well, tapped to VDD along the row, and every nfet bulk is the one substrate, tapped to VSS. The core's nfet row, 16 um tall for the W 16 devices, has a p-tap over it as well as under it.

Device sizes are in one table at the top of the script, one entry per schematic device, so a size change is one edit. The slots are placed from their widths, and tracks and risers follow the pads. The script stops with a message when two risers or taps of different nets come too close, when nets that share a track overlap, or when a net has no track where its pad needs one.

Results
-------

======================  =====================================================
Area                    2092 um2, against a 3500 um2 target (2802 um2 before the rework)
Devices                 80 MOSFETs and 1 MIM
DRC, Magic and KLayout  no violation
LVS                     81 devices and 6 ports match
Wiring capacitance      230 fF, extracted with ``parasitics = "c"`` (335 fF before)
======================  =====================================================

These come from ``signoff run signoff/rotor_ota.toml``, which ends in SIGNOFF PASS. The analog configuration has one specification row, the supply current with EN low (benches/disabled.sp), because signoff refuses an analog configuration whose only row is an area. It gives 3.07 nA at tt, 0.026 nA at ss and 258 nA at ff, against 500 nA, which keeps the disabled core under the 300 nW power limit at every corner. The area target is a goal of the same configuration. The planted fault open_mim_top_plate removes the via3 between the MIM's top-plate strap and the riser of sw.d1's tap, and LVS reports the open plate.

The loop's nets were reworked for low wiring capacitance. The table gives each net's total capacitance to all other nets in the netlist written by ``signoff extract signoff/rotor_ota.toml rotor_ota``, before and after, with the estimates that the schematic was sized with.

=======  =========  ==========  ==========
Net      Estimate   Before      After
=======  =========  ==========  ==========
MULBP    1.5 fF     17.5 fF     12.0 fF
MULBN    1.5 fF     21.5 fF     10.2 fF
PD       2 fF       25.8 fF     18.1 fF
EQ       1 fF       18.1 fF     7.9 fF
MULP     1 fF       19.4 fF     13.3 fF
MULN     1 fF       19.1 fF     13.4 fF
UPB      0.5 fF     9.0 fF      4.5 fF
DN       0.5 fF     6.6 fF      5.2 fF
OUT      1 fF       4.1 fF      5.7 fF
=======  =========  ==========  ==========

MULP and MULN now differ by 0.06 fF. MULBP is still 1.8 fF above MULBN (it was 4.1 fF below). Most of the rest is MULBP's two gates in the decoder's NAND and NOR, which MULBN has no counterpart for, and their neighbours' pads. The largest remaining parts are PD to VSS (6.8 fF, its 27 um track across the core and its 30 um riser), MULP to cep.up and cep.down (3.2 and 2.5 fF, mostly inside the W 16 and W 10 devices) and MULBP to VSS (3.5 fF, its 41 um riser). OUT grew because the output stage's two devices now sit at both ends of the decoder rows, which does not matter beside the hold capacitor. The t_D node sw.d1 carries 8.0 fF of wiring beside its 8 fF MIM, against 11.6 fF before, so t_D is shorter than it was with the old layout.

The wire estimates (Cw*) are gone from blocks/rotor_ota.spice, since an ideal capacitor has no place in LVS and the extracted netlist carries the real wiring.

Problems met
------------

**A via that loses its cut.** The first MIM hook-up extracted with the top plate open, although DRC was clean. The via3 centre fell on half a grid step, so both edges were rounded and the via came out 0.315 um wide. That is below the 0.32 um that holds a 0.2 um cut with its border, and Magic wrote the via with no cut into the GDS. The DRC decks read that GDS, so they saw no via and nothing to flag. The script now snaps a via's centre to the 5 nm grid before it adds the half size.

**N-well notches.** Without a guard ring the pfet generator still paints its own n-well, 0.18 um round the diffusion and the gate contact, which reaches below the row's well. Between neighbours this left notches under 1.27 um (nwell.2a, and hvi.5 in Magic). The row well now reaches 0.8 um below the pfet diffusion and covers the generators' wells.

**Metal3 near the MIM.** A metal3 bridge from the VSS riser onto the bottom plate is unrelated metal3 to Magic's capm.11 check (1.34 um) and to KLayout's capm.2b_a (1.2 um), although it is the same net. Both plates are now reached on metal4, the top plate through its contact and the bottom plate through the generator's own via3 pad, and no other metal3 comes within 1.5 um of the capacitor.

**Tap distance.** With the p-tap only under the core's nfet row, the top of a W 16 device was 16.5 um from it, and Magic flagged LU.2 (15 um). A second p-tap runs over any nfet row taller than 8 um.

**Stacked vias at the taps.** A via2 placed straight on a tap's via1 left metal2 only as large as the two vias, and both decks flagged the metal2 enclosure in one direction (m2.5, via2.4a). The via2 now sits 0.4 um from the via1 toward the channel on a metal2 strip, and the via1 has a 0.32 by 0.4 um metal2 pad. A tap whose jog was narrower than that pad left a 0.12 um notch, which is why the jog is as tall as the pad.

**Taps of one net side by side.** A pfet's and an nfet's tap of the same net whose pads lie 0.4 to 0.6 um apart gave two metal3 risers with a gap under 0.3 um (m3.2). Such taps are given an offset so that both risers share one x. The clearance check covers risers and taps, but not the metal2 jogs, so a PD jog that reached the pad of sw.d1 beside it shorted the two nets once. DRC was clean, and LVS reported PD, sw.d1 and MULBP as one net. PD's riser now stands on the driver's PD pads, which leaves a 0.075 um jog.

**Long gate heads.** The limiter devices (L 3 and L 6) had a poly contact, local interconnect and metal1 along their whole length, over the field, which put about 2.5 fF of PD on VSS. Gates of L 2 and more now get a single contact at the centre, where the gate wire lands.

**Inner nets lose their names in a faulted copy.** Once the models configuration simulated the extracted layout, the planted fault swapped_input_pins, which then changed only blocks/rotor_ota.spice, could no longer be caught. signoff names the nets of an extraction after the schematic only where LVS matches, and the faulted copy's schematic no longer matched the unchanged layout, so the level bench found no node xdut.xota.pd and gave no figure. The layout now carries plain labels on MULP, MULN, MULBP, MULBN, PD, EQ, UPB and DN, the nets that the benches probe, and the fault swaps the pins in the schematic and in the layout alike and rebuilds the layout (``build = "make -B layout"``). A flat Magic extraction of the labelled GDS was checked net by net: each label sits on the net of its name, with the devices that the schematic puts there.

**Inner nodes in the start-up bench.** The start-up bench presets every inner node, and the nodes inside the blocks (xcep.up, xswap.d1 and the rest) have the flat names of the extracted netlist (xcep_up, xswap_d1), so the bench now uses those.
