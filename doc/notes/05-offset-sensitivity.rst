Offset four times the budget
============================

The offset row reads 46.6 mV as mean plus three sigma of 20 mismatch samples at tt (mean 3.2 mV, sigma 14.4 mV, signoff run of the CI configuration), against 20 mV. The budget expected a sigma of 7.8 mV from Pelgrom estimates of 5 mV um (nfet) and 4 mV um (pfet), which are first estimates and not the kit's figures.

To find which devices carry it, a 10 mV source was put in series with one gate of the plus side at a time and the settled output of the follower was read (hand-run transients at tt, 15 pF, mid-supply input, 80 us, output averaged over the whole PD periods after 50 us):

.. list-table::
   :header-rows: 1

   * - Device
     - Output shift for 10 mV on its gate
   * - c_element XMNI (direct nfet, W 10 L 0.15)
     - -7.8 mV
   * - c_element XMPI (direct pfet, W 0.42 L 0.5)
     - -2.3 mV
   * - trip_inverter XMP1 (pfet W 0.42 L 1)
     - +1.4 mV
   * - c_element XMNS (limiter, nfet W 0.42 L 6)
     - -1.5 mV
   * - c_element XMPS (limiter, pfet W 0.42 L 3)
     - -1.1 mV
   * - c_element XMPX (complementary pfet)
     - +0.4 mV
   * - trip_inverter XMN1 (nfet W 8 L 0.15)
     - +0.2 mV
   * - c_element XMNX (complementary nfet)
     - 0.0 mV

At mid-supply the pull-up phase runs with its limiter in control, so the direct pfet has little gain and the direct nfet of the pull-down phase decides most of the output. A larger direct nfet was therefore tried (offset bench through ``signoff sim ... offset --corner tt``, 20 samples, on a copy of the project): with W 16 L 0.5 the sigma rose to 20.9 mV (mean plus three sigma 69.1 mV), and with W 24 L 1 four of the 20 samples did not settle at all. Neither was kept.

Cause: not found yet. The single-gate shifts above add up to far less than the measured spread, so most of it must come from mismatch that changes the loop's timing (the trip chain, the MCswap driver and the decoder) rather than from the input devices' thresholds. The next step is a mismatch run with mismatch switched on in one block at a time.
