Minimum-length nfet in the logic
================================

The decoder, the MCswap driver and the equaliser first used nfet L 0.15. At full drive this is the weakest LVT nfet: 146 nA/um at tt and 3.69 nA/um at ss, against 329 and 25.6 nA/um at L 0.5 (sizing/tables). Every falling edge in the logic was slowed by two to seven times.

Cause: the short nfet has a higher threshold in this model (near 0.62 V at tt), so at a 0.5 V rail it never leaves weak inversion. Only at VDD/2 drive and low VDS, where the C-element's direct device sits, is L 0.15 the better choice.

Fix: every logic nfet is L 0.5 or longer. L 0.15 is kept only for the C-element's direct and complementary nfets and the trip inverter's first stage.
