Crossings
=========

This file is written by ``make crossings`` (scripts/crossings.py). Do not edit it by hand.

The five corners of the locked limits pair each process corner with one supply and rsil
extreme. The crossings below are the other combinations that the specification's ranges allow.
A crossing where a row was once missed is kept as a corner of signoff/bonra.toml, so that CI
runs every row there too. Every short bench of the
whole LNA (sparam, noise, ripple, supply, loop, startup and twotone, which together cover each
block) was run once at each crossing, with no mismatch samples, by
``signoff sim build/crossings/crossings.toml sparam noise ripple supply loop startup twotone twotone_low --corner ss_cold_wcs,ss_hot_bcs,ff_hot_bcs,ff_hot_low,ss_cold_high --samples 0 -j 5 --out build/crossings/run``, with lna_core, lna_gain, lna_buffer extracted from its layout, lna_dac simulated from the schematic.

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
     - 13.34
     - 12.16
     - 12.22
     - 12.81
     - 12.3
   * - input_match
     - -12.54
     - -10.33
     - -12.54
     - -9.795
     - -11.34
   * - stability
     - 78.94
     - 91.44
     - 93.65
     - 85.65
     - 89.67
   * - noise_figure
     - 3.597
     - 4.863
     - 4.573
     - 4.307
     - 3.862
   * - supply_ripple
     - 32.05
     - 28.85
     - 34.43
     - 32.49
     - 36.74
   * - supply_gain_change
     - 0.6704
     - 0.7774
     - 0.538
     - 0.5249
     - 0.6586
   * - loop_phase_margin
     - 59.92
     - 67.75
     - 60.58
     - 64.05
     - 54.83
   * - startup
     - 0.8697
     - 0.8841
     - 0.5323
     - 0.8271
     - 0.5991
   * - power
     - 10.08
     - 10.27
     - 13.94
     - 11.35
     - 12.76
   * - startup_state
     - 0.0004525
     - 0.00049
     - 0.0004703
     - 0.0005499
     - 0.004828
   * - iip3_transistors
     - -8.893
     - -6.877
     - -7.653
     - -9.108
     - -8.317
   * - flatness
     - 3.968
     - 4.813
     - 4.162
     - 5.247
     - 2.874
   * - iip3_low
     - -11.09
     - -9.464
     - -10.72
     - -13.61
     - -9.606

The limits of every row are those of signoff/bonra.toml. signoff sim judged them as follows. The
rows function_typical, power hold at the typical corner only, so their figures at a crossing are
given for information and are not counted as misses.

- row gain, met on the schematic: 12.1599 dB (at least 11) at ss_hot_bcs; 5 values from 12.16 to 13.337
- row input_match, met on the schematic: -9.795 dB (at most -7) at ff_hot_low; 5 values from -12.539 to -9.795
- row stability, met on the schematic: 78.9365 (at least 1) at ss_cold_wcs; 5 values from 78.936 to 93.648
- row noise_figure, met on the schematic: 4.86264 dB (at most 5) at ss_hot_bcs; 5 values from 3.5968 to 4.8626
- row supply_ripple, met on the schematic: 28.8525 dB (at least 26) at ss_hot_bcs; 5 values from 28.852 to 36.736
- row supply_gain_change, met on the schematic: 0.7774 dB (at most 1) at ss_hot_bcs; 5 values from 0.5249 to 0.7774
- row loop_phase_margin, met on the schematic: 54.8315 deg (at least 45) at ss_cold_high; 5 values from 54.831 to 67.755
- row startup, met on the schematic: 0.8841 us (at most 10) at ss_hot_bcs; 5 values from 0.53233 to 0.8841
- row power, missed on the schematic: 13.9438 mW (at most 12) at ff_hot_bcs; 5 values from 10.079 to 13.944, 2 outside
- row startup_state, met on the schematic: 0.00482779 mV (at most 10) at ss_cold_high; 5 values from 0.00045254 to 0.0048278
- row iip3_transistors, met on the schematic: -9.10817 dBm (at least -10) at ff_hot_low; 5 values from -9.1082 to -6.877
- row flatness, missed on the schematic: 5.24749 dB (at most 3) at ff_hot_low; 5 values from 2.8742 to 5.2475, 4 outside
- row iip3_low, missed on the schematic: -13.6108 dBm (at least -10) at ff_hot_low; 5 values from -13.611 to -9.4642, 3 outside
