Crossings
=========

This file is written by ``make crossings`` (scripts/crossings.py). Do not edit it by hand.

The five corners of the locked limits pair each process corner with one supply and rsil
extreme. The crossings below are the other combinations that the specification's ranges allow.
A crossing where a row was once missed is kept as a corner of signoff/bonra.toml, so that CI
runs every row there too. Every short bench of the
whole LNA (sparam, noise, ripple, supply, loop, startup and twotone, which together cover each
block) was run once at each crossing, with no mismatch samples, by
``signoff sim build/crossings/crossings.toml sparam noise ripple supply loop startup twotone --corner ss_cold_wcs,ss_hot_bcs,ff_hot_bcs,ff_hot_low,ss_cold_high --samples 0 -j 5 --out build/crossings/run``, with lna_core extracted from its layout, lna_gain, lna_buffer, lna_dac simulated from the schematic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - rsil
     - cap_cmim
     - What it tests
     - Corner of CI
   * - ss_cold_wcs
     - ss
     - 1.14
     - -20
     - wcs
     - wcs
     - slow and cold with high rsil
     - no
   * - ss_hot_bcs
     - ss
     - 1.14
     - 85
     - bcs
     - wcs
     - slow and hot with low rsil
     - yes
   * - ff_hot_bcs
     - ff
     - 1.32
     - 85
     - bcs
     - bcs
     - fast and hot with low rsil
     - no
   * - ff_hot_low
     - ff
     - 1.14
     - 85
     - wcs
     - bcs
     - fast and hot at low supply
     - no
   * - ss_cold_high
     - ss
     - 1.32
     - -20
     - bcs
     - wcs
     - slow and cold at high supply
     - no

.. list-table::
   :header-rows: 1

   * - Row
     - ss_cold_wcs
     - ss_hot_bcs
     - ff_hot_bcs
     - ff_hot_low
     - ss_cold_high
   * - gain
     - 14.44
     - 13.1
     - 13.44
     - 13.99
     - 13.56
   * - input_match
     - -9.645
     - -9.182
     - -9.974
     - -8.981
     - -7.406
   * - stability
     - 60.64
     - 73.99
     - 71.25
     - 63.64
     - 70.58
   * - noise_figure
     - 3.616
     - 4.885
     - 4.551
     - 4.288
     - 3.861
   * - supply_ripple
     - 30.34
     - 30.33
     - 35.66
     - 31.82
     - 37.18
   * - supply_gain_change
     - 0.7151
     - 0.7826
     - 0.574
     - 0.5599
     - 0.7194
   * - loop_phase_margin
     - 74.52
     - 75.87
     - 73.7
     - 78.16
     - 70.71
   * - startup
     - 0.9238
     - 0.9334
     - 0.5935
     - 0.931
     - 0.6273
   * - power
     - 9.349
     - 9.55
     - 12.92
     - 10.53
     - 11.81
   * - startup_state
     - 0.0004634
     - 0.0004286
     - 0.0004356
     - 0.0004781
     - 0.001895
   * - iip3_transistors
     - -8.679
     - -6.747
     - -7.558
     - -8.893
     - -8.347

The limits of every row are those of signoff/bonra.toml. signoff sim judged them as follows. The
rows function_typical, power hold at the typical corner only, so their figures at a crossing are
given for information and are not counted as misses.

- row gain, met on the schematic: 13.0951 dB (at least 11) at ss_hot_bcs; 5 values from 13.095 to 14.438
- row input_match, met on the schematic: -7.40551 dB (at most -7) at ss_cold_high; 5 values from -9.9738 to -7.4055
- row stability, met on the schematic: 60.64 (at least 1) at ss_cold_wcs; 5 values from 60.64 to 73.991
- row noise_figure, met on the schematic: 4.88537 dB (at most 5) at ss_hot_bcs; 5 values from 3.6162 to 4.8854
- row supply_ripple, met on the schematic: 30.3304 dB (at least 26) at ss_hot_bcs; 5 values from 30.33 to 37.183
- row supply_gain_change, met on the schematic: 0.7826 dB (at most 1) at ss_hot_bcs; 5 values from 0.5599 to 0.7826
- row loop_phase_margin, met on the schematic: 70.7106 deg (at least 45) at ss_cold_high; 5 values from 70.711 to 78.158
- row startup, met on the schematic: 0.933414 us (at most 10) at ss_hot_bcs; 5 values from 0.59346 to 0.93341
- row power, missed on the schematic: 12.9224 mW (at most 12) at ff_hot_bcs; 5 values from 9.3491 to 12.922, 1 outside
- row startup_state, met on the schematic: 0.00189468 mV (at most 10) at ss_cold_high; 5 values from 0.00042861 to 0.0018947
- row iip3_transistors, met on the schematic: -8.89255 dBm (at least -10) at ff_hot_low; 5 values from -8.8925 to -6.747
