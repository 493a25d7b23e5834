Crossings
=========

This file is written by ``make crossings`` (scripts/crossings.py). Do not edit it by hand.

The five corners of the locked limits pair each process corner with one supply and rsil
extreme. The crossings below are the other combinations that the specification's ranges allow.
A crossing where a row was once missed is kept as a corner of signoff/bonra.toml, so that CI
runs every row there too. Every short bench of the
whole LNA (sparam, noise, ripple, supply, loop, startup and twotone, which together cover each
block) was run once at each crossing, with no mismatch samples, by
``signoff sim build/crossings/crossings.toml sparam noise ripple supply loop startup twotone twotone_low --corner ss_cold_wcs,ss_hot_bcs,ff_hot_bcs,ff_hot_low,ss_cold_high --samples 0 -j 5 --out build/crossings/run``, with lna_core, lna_gain, lna_buffer extracted from their layouts (with the resistance of the wiring), lna_dac simulated from the schematic.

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
     - 13.49
     - 12.26
     - 12.36
     - 13.01
     - 12.43
   * - input_match
     - -11.98
     - -9.942
     - -12.11
     - -9.497
     - -12.06
   * - stability
     - 88.18
     - 102
     - 104.3
     - 94.14
     - 101.5
   * - noise_figure
     - 3.524
     - 4.792
     - 4.503
     - 4.251
     - 3.762
   * - supply_ripple
     - 32.64
     - 30.18
     - 36.14
     - 34.31
     - 38.11
   * - supply_gain_change
     - 0.678
     - 0.8326
     - 0.5435
     - 0.5376
     - 0.6588
   * - loop_phase_margin
     - 60.93
     - 71.49
     - 59.94
     - 63.83
     - 54.4
   * - startup
     - 0.882
     - 0.8929
     - 0.5601
     - 0.8566
     - 0.609
   * - power
     - 10.23
     - 10.37
     - 14.25
     - 11.57
     - 13
   * - startup_state
     - 0.0004641
     - 0.0005547
     - 0.000468
     - 0.0004664
     - 0.001669
   * - iip3_transistors
     - -9.486
     - -7.327
     - -8.041
     - -9.2
     - -9.027
   * - flatness
     - 3.74
     - 4.646
     - 3.886
     - 4.912
     - 2.693
   * - iip3_low
     - -11.53
     - -9.859
     - -10.87
     - -13.27
     - -10.15

The limits of every row are those of signoff/bonra.toml. signoff sim judged them as follows. The
rows function_typical, power hold at the typical corner only, so their figures at a crossing are
given for information and are not counted as misses.

- row gain, met on the schematic: 12.2631 dB (at least 11) at ss_hot_bcs; 5 values from 12.263 to 13.492
- row input_match, met on the schematic: -9.49651 dB (at most -7) at ff_hot_low; 5 values from -12.108 to -9.4965
- row stability, met on the schematic: 88.1799 (at least 1) at ss_cold_wcs; 5 values from 88.18 to 104.26
- row noise_figure, met on the schematic: 4.79234 dB (at most 5) at ss_hot_bcs; 5 values from 3.524 to 4.7923
- row supply_ripple, met on the schematic: 30.1755 dB (at least 26) at ss_hot_bcs; 5 values from 30.175 to 38.106
- row supply_gain_change, met on the schematic: 0.8326 dB (at most 1) at ss_hot_bcs; 5 values from 0.5376 to 0.8326
- row loop_phase_margin, met on the schematic: 54.4031 deg (at least 45) at ss_cold_high; 5 values from 54.403 to 71.489
- row startup, met on the schematic: 0.892885 us (at most 10) at ss_hot_bcs; 5 values from 0.56007 to 0.89289
- row power, missed on the schematic: 14.2458 mW (at most 12) at ff_hot_bcs; 5 values from 10.229 to 14.246, 2 outside
- row startup_state, met on the schematic: 0.00166927 mV (at most 10) at ss_cold_high; 5 values from 0.00046409 to 0.0016693
- row iip3_transistors, met on the schematic: -9.48551 dBm (at least -10) at ss_cold_wcs; 5 values from -9.4855 to -7.3271
- row flatness, missed on the schematic: 4.91231 dB (at most 3) at ff_hot_low; 5 values from 2.6928 to 4.9123, 4 outside
- row iip3_low, missed on the schematic: -13.2712 dBm (at least -10) at ff_hot_low; 5 values from -13.271 to -9.8589, 4 outside
