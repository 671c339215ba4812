pulley-bias datasheet
=====================

pulley-bias holds the isolated p-well of an SRAM array at the forward bias that cancels the die's NMOS-to-PMOS threshold skew. A Vth-drop detector, whose sensing NMOS (N1) sits in the driven well, sets DETECT at mid-supply when the die shows the typical skew. A two-stage Miller op-amp compares DETECT with a half-supply reference and drives the well through an NMOS hold switch. Forward bias lowers the NMOS threshold and pulls DETECT down, so the loop settles where the detector sees the typical skew. At a die whose skew cannot be cancelled within the range, the well rails at 0 V or at VLIM, on the side that reduces the skew.

When EN falls, the hold switch opens at once and the generator powers down about 45 ns later, so the well keeps its charge until the next refresh.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Description
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - supply
     - 0 V and substrate
   * - EN
     - input
     - High runs the loop. Low opens the hold switch and powers down. CMOS levels
   * - VPW
     - output
     - Drive of the array's isolated p-well, 0 to 0.40 V

The array's deep n-well must be tied to VDD outside the IP.

Operation
---------

On a rising EN the bias starts first, together with the reference, VLIM and the detector. When the bias core carries half its current (bias_ok), the op-amp's output gate is preset for about 0.6 us by a gated follower, so that OUT meets the held well without drawing charge from it. The op-amp then runs, and the hold switch closes about 25 ns later. The order is the same whether EN rises on its own or is tied to a ramping supply. On a falling EN the switch opens first and the blocks power down about 45 ns later.

Performance
-----------

All figures are ngspice runs from ``signoff run signoff/pulley_bias.toml`` with the bench load: the folded 16 by 16 array of the bench's 6T cell on the well and 50 pF. pb_ota, pb_det and pb_hold are simulated as netlists extracted from their layouts (capacitance only), and pb_bias, pb_vlim, pb_ref and pb_ctl as schematics with estimated wire loads. No figure comes from the model yet. ``doc/results.rst`` gives every figure at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - Worst corner
     - Limit
     - Bench
   * - Settled well
     - 0.205 V
     - 0.222 V (ss_cold)
     - 0.175 to 0.225 V at tt
     - wake
   * - Wake-up, EN to within 5 mV, well from 0 V
     - 2.65 us
     - 4.23 us (ss_cold)
     - 5 us
     - wake
   * - Residual, 3 sigma of 30 mismatch samples
     - -3.8 to 6.6 mV
     - -4.0 to 7.1 mV (ss_cold)
     - 15 mV
     - residual
   * - Main loop phase margin, 20 to 100 pF
     - 81 to 92 deg
     - 59 deg (fs, 100 pF)
     - 50 deg
     - loop
   * - Limit loop phase margin, 20 to 100 pF
     - 69 to 92 deg
     - 56.2 deg (fs, 100 pF)
     - 50 deg
     - limloop
   * - k_det
     - -1.31 V/V
     - -1.02 to -1.63 V/V (ss_cold, ff_hot)
     -
     - balance
   * - Refresh dip
     - 0.12 mV
     - 0.69 mV (fs)
     - 20 mV
     - refresh
   * - Active supply current, array excluded
     - 160.2 uA
     - 221.8 uA (ff_hot)
     - 220 uA at tt
     - supply
   * - Power-down supply current
     - 0.005 uA
     - 0.558 uA (ff_hot)
     - 1 uA at ff_hot
     - supply

Wake-up timing
--------------

At tt the well is within 5 mV of its final value 2.65 us after the EN midpoint, and at ss_cold, the slowest corner, after 4.23 us (wake bench). Where the die's skew drives the well to a rail, the wake-up is shorter (1.28 us at sf and 1.50 us at fs). A refresh from a held well settles within 1.3 us at every corner (refresh bench).

Longest hold between refreshes
------------------------------

The longest hold is the time for the well to droop by 20 mV with EN low (hold_us of the hold bench). At ff_hot, with the well at 0.207 V, the well droops 15.9 mV in 10 us and reaches 20 mV after 13.8 us. At fs, 1.98 V and 85 C the well rails at VLIM (0.385 V), where the array's junctions leak most, and the well droops 20 mV after 0.15 us. Size the refresh interval from the worst die that your product must serve, not from tt.

Known limitations
-----------------

- On a supply ramp the well overshoots VLIM to 0.420 V at fs before it settles at 0.386 V.
- At sf the clamp level lies 35 mV below VLIM.
- pb_bias, pb_vlim, pb_ref and pb_ctl are not drawn yet. The Verilog-A model and the read-margin bench are not built yet.
