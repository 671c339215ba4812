Duty cycle on the loop model
============================

This page is written by ``make duty-cycle``, and its figures come from the loop model with parameters fitted at each condition, in the run folders ``build/records/fit_ff_hot_1.98V_85C`` and ``build/records/fit_fs_1.98V_85C``, with the duty-cycle runs in ``build/records/duty_cycle``.

The model view of pulley_bias drives the bench's folded 16 by 16 array and 50 pF. EN is high for 10 us to wake the generator, then holds with EN low alternate with 5 us refreshes with EN high for about 1 ms. The hold is 80% of the longest hold at the condition (the time to 20 mV of droop on the model), rounded down to 0.1 us, and the middle cycle holds twice as long.

The well before each refresh is read 10 ns before EN rises, the droop is its fall from the end of the refresh before, the dip is how far it falls further once EN rises, and the refresh time runs from EN to within 5 mV of the well at the end of the refresh. The excursion is the largest distance of the well from its settled value (the end of the wake-up) over the hold and the refresh after it.

.. list-table::
   :header-rows: 1

   * - Condition
     - Longest hold (us)
     - Hold (us)
     - Cycles
     - Settled well (V)
     - Well before refresh (V)
     - Droop (mV)
     - Dip (mV)
     - Refresh (us)
     - Excursion (mV)
     - Excursion, double hold (mV)
   * - ff_hot, 1.98 V, 85 C
     - 20.04
     - 16.0
     - 46
     - 0.2021
     - 0.1851 to 0.1851
     - 16.96
     - 0.17
     - 1.26
     - 17.13
     - 27.88
   * - fs, 1.98 V, 85 C
     - 0.25
     - 0.2
     - 189
     - 0.3747
     - 0.3584 to 0.3584
     - 16.28
     - 35.87
     - 1.30
     - 52.15
     - 56.72

Droop, dip, refresh and excursion are the worst of the regular cycles.

At ff_hot, 1.98 V, 85 C the well stayed within 20 mV of its settled value in the regular cycles (largest excursion 17.1 mV). The cycle with the 32.0 us hold reached 27.9 mV.

At fs, 1.98 V, 85 C the well did not stay within 20 mV of its settled value in the regular cycles (largest excursion 52.1 mV). The cycle with the 0.4 us hold reached 56.7 mV. The dip alone is 35.9 mV, because the well goes on drooping after EN rises until the hold switch closes 0.97 us later (t_close of the card), so no hold length keeps this well within 20 mV.

The model carries the array's junctions as transistors, and the leakage of the hold switch and the detector's well as a diode-like term (i_hold, v_hold) fitted at 0.2 and 0.35 V, so compare the longest hold with the transistor-level hold bench in the corner results before you size a refresh interval.

.. image:: duty_cycle.png
   :alt: Well voltage against time through the duty cycle
