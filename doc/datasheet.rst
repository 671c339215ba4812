pulley-bias datasheet
=====================

pulley-bias holds the isolated p-well of an SRAM array at the forward bias that cancels the die's NMOS-to-PMOS threshold skew. A Vth-drop detector, whose NMOS devices sit in the driven well, sets DETECT at mid-supply when the die shows the typical skew. A two-stage Miller op-amp compares DETECT with a half-supply reference and drives the well through an NMOS hold switch. Forward bias lowers the NMOS threshold and pulls DETECT down, so the loop settles where the detector sees the typical skew. At a die whose skew cannot be cancelled within the range, the well rails at 0 V or at VLIM, on the side that reduces the skew.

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

On a rising EN the bias starts first. The op-amp is released and the hold switch closes when the bias core carries half its current (bias_ok), in the same order whether EN rises on its own or is tied to a ramping supply. On a falling EN the switch opens first.

Performance
-----------

All figures are schematic-level ngspice runs from ``signoff run signoff/pulley_bias.toml`` (transistors with estimated wire loads) with the bench load: a 16 by 16 array of the bench's 6T cell on the well and 50 pF. No figure comes from an extracted layout or from the model yet. The figures at the typical corner come from ``signoff sim signoff/pulley_bias.toml BENCH --corner tt``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - Limit
     - Bench
   * - Settled well
     - 0.203 V
     - 0.175 to 0.225 V
     - wake
   * - Wake-up, EN to within 5 mV, well from 0 V
     - 3.48 us
     - 5 us
     - wake
   * - Residual, 3 sigma of 30 mismatch samples
     - 5.9 mV
     - 15 mV
     - residual
   * - Main loop phase margin, 20 / 50 / 100 pF
     - 82.4 / 78.1 / 71.5 deg
     - 50 deg
     - loop
   * - Limit loop phase margin, 20 / 50 / 100 pF
     - 80.1 / 66.0 / 52.1 deg
     - 50 deg
     - limloop
   * - Main loop crossover, 20 to 100 pF
     - 504 to 489 kHz
     -
     - loop
   * - k_det
     - -1.37 V/V
     -
     - balance
   * - Active supply current, array excluded
     - 146 uA
     - 220 uA
     - supply
   * - Hold droop in 10 us
     - 3.8 mV
     - 20 mV at ff, 85 C
     - hold

Wake-up timing
--------------

At tt the bias reaches bias_ok about 0.3 us after EN, the op-amp then slews the well from 0 V and the loop settles to within 5 mV 3.48 us after the EN midpoint. Where the die's skew drives the well to a rail, the wake-up is shorter (0.29 us at sf, where the well stays at 0 V).

Longest hold between refreshes
------------------------------

The longest hold is the time for the well to droop by 20 mV with EN low. At tt the droop is 3.8 mV in 10 us, so a hold of about 50 us is possible there. The worst case is the die where the well rails high and the array's junctions leak most. The hold bench of ``signoff run`` measured 136 mV in 10 us at ff_hot (well at 0.387 V) and 134 mV in 10 us at fs, 1.98 V and 85 C (well at 0.385 V). The longest hold at the worst corner is therefore about 1.5 us. Take the longest hold from the worst corner, not from tt.

Known limitations
-----------------

- The detector's balance point drifts by about 8 mV of well per kelvin, so the well rails at 0 V at ss_cold and at VLIM at ff_hot, where the specification wants it in regulation.
- On a supply ramp the well overshoots VLIM by up to 25 mV (0.415 V at fs).
- A refresh after a hold empties the well to near 0 V before the loop recovers (about 200 mV of dip at tt).
- Layout, extraction, the Verilog-A model and the read-margin bench are not built yet.
