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

All figures are schematic-level ngspice runs from ``signoff run signoff/pulley_bias.toml`` (transistors with estimated wire loads) with the bench load: the folded 16 by 16 array of the bench's 6T cell on the well and 50 pF. No figure comes from an extracted layout or from the model yet. ``doc/results.rst`` gives every figure at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - Worst corner
     - Limit
     - Bench
   * - Settled well
     - 0.198 V
     - 0.215 V (ss_cold)
     - 0.175 to 0.225 V at tt
     - wake
   * - Wake-up, EN to within 5 mV, well from 0 V
     - 2.60 us
     - 4.08 us (ss_cold)
     - 5 us
     - wake
   * - Residual, 3 sigma of 30 mismatch samples
     - -3.4 to 4.8 mV
     - -3.6 to 5.1 mV (ss_cold)
     - 15 mV
     - residual
   * - Main loop phase margin, 20 to 100 pF
     - 82 to 93 deg
     - 58 deg (fs, 100 pF)
     - 50 deg
     - loop
   * - Limit loop phase margin, 20 to 100 pF
     - 70 to 93 deg
     - 58.4 deg (fs, 100 pF)
     - 50 deg
     - limloop
   * - k_det
     - -1.28 V/V
     - -0.99 to -1.61 V/V (ss_cold, ff_hot)
     -
     - balance
   * - Refresh dip
     - 0.13 mV
     - 0.77 mV (fs)
     - 20 mV
     - refresh
   * - Active supply current, array excluded
     - 160.6 uA
     - 221.6 uA (ff_hot)
     - 220 uA at tt
     - supply
   * - Power-down supply current
     - 0.005 uA
     - 0.557 uA (ff_hot)
     - 1 uA at ff_hot
     - supply

Wake-up timing
--------------

At tt the well is within 5 mV of its final value 2.60 us after the EN midpoint, and at ss_cold, the slowest corner, after 4.08 us (wake bench). Where the die's skew drives the well to a rail, the wake-up is shorter (1.27 us at sf and 1.47 us at fs). A refresh from a held well settles within 1.3 us at every corner (refresh bench).

Longest hold between refreshes
------------------------------

The longest hold is the time for the well to droop by 20 mV with EN low (hold_us of the hold bench). At ff_hot, with the well at 0.201 V, the well droops 14.7 mV in 10 us and reaches 20 mV after 16.3 us. At fs, 1.98 V and 85 C the well rails at VLIM (0.385 V), where the array's junctions leak most, and the well droops 20 mV after 0.15 us. Size the refresh interval from the worst die that your product must serve, not from tt.

Known limitations
-----------------

- On a supply ramp the well overshoots VLIM to 0.413 V at fs before it settles at 0.386 V.
- At sf the clamp level lies 35 mV below VLIM.
- Layout, extraction, the Verilog-A model and the read-margin bench are not built yet.
