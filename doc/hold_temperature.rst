Longest hold against temperature
================================

This page is written by ``make hold-temperature``, and its figures come from the loop model with parameters fitted at each condition, in the run folders ``build/records/fit_<corner>_<supply>V_<temperature>C``, with the hold runs in ``build/records/hold_temperature``.

The longest hold is the time from EN falling until the well has moved 20 mV in either direction, measured as the hold bench measures it. The model view of pulley_bias drives the bench's folded 16 by 16 array and 50 pF, wakes with EN high for 10 us and then holds for 1000 us. Each corner runs at its own supply. Where the well has not drooped 20 mV by the end of the run, the table gives the run's length as a lower bound.

The model carries the array's junctions as transistors, and the leakage of the hold switch and the detector's well as a diode-like term (i_hold, v_hold) fitted at 0.2 and 0.35 V. Check a hold near your refresh interval against the transistor-level hold bench in the corner results before you rely on it.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 C (us)
     - 27 C (us)
     - 55 C (us)
     - 85 C (us)
   * - tt, 1.8 V
     - 858.1, rising
     - more than 1000
     - 389.8
     - 20.7
   * - ss_cold, 1.62 V
     - more than 1000
     - more than 1000
     - 256.3
     - 18.2
   * - ff_hot, 1.98 V
     - 716.9, rising
     - 891.5, rising
     - 470.1
     - 20.0
   * - sf, 1.8 V
     - 667.7, rising
     - 663.2, rising
     - 650.3, rising
     - 608.6, rising
   * - fs, 1.8 V
     - 111.9
     - 15.0
     - 1.7
     - 0.2

A hold marked rising ended with the well 20 mV above its held value, because there the net current into the well outweighs the array's forward leakage. Elsewhere the well when EN falls sets the droop, because the array's junctions leak exponentially with forward bias:

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 C (V)
     - 27 C (V)
     - 55 C (V)
     - 85 C (V)
   * - tt, 1.8 V
     - 0.1858
     - 0.1939
     - 0.1992
     - 0.2001
   * - ss_cold, 1.62 V
     - 0.2023
     - 0.2045
     - 0.2050
     - 0.2024
   * - ff_hot, 1.98 V
     - 0.1750
     - 0.1878
     - 0.1977
     - 0.2021
   * - sf, 1.8 V
     - 0.0000
     - 0.0000
     - 0.0000
     - 0.0000
   * - fs, 1.8 V
     - 0.3825
     - 0.3817
     - 0.3807
     - 0.3758

.. image:: hold_temperature.png
   :alt: Longest hold against temperature at each corner
