Crossings
=========

This file is written by ``make crossings`` (scripts/crossings.py). Do not edit it by hand.

The five corners of the locked limits pair each process corner with one supply and rsil
extreme. The crossings below are the other combinations that the specification's ranges allow.
A crossing where a row was once missed is kept as a corner of signoff/bonra.toml, so that CI
runs every row there too. Every short bench of the
whole LNA (sparam, noise, ripple, supply, loop, startup and twotone, which together cover each
block) was run once at each crossing, with no mismatch samples, by
``signoff sim build/crossings/crossings.toml sparam noise ripple supply loop startup twotone twotone_low --corner ss_cold_wcs,ss_hot_bcs,ss_hot_low_rc,ff_hot_bcs,ff_hot_low,ss_cold_high,ff_cold_low --samples 0 -j 7 --out build/crossings/run``, with lna_core, lna_gain, lna_buffer, lna_dac extracted from their layouts (with the resistance of the wiring).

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
   * - ss_hot_low_rc
     - ss
     - 1.14
     - 85
     - bcs
     - bcs
     - slow and hot with low rsil and cap_cmim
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
   * - ff_cold_low
     - ff
     - 1.14
     - -20
     - bcs
     - bcs
     - fast and cold at low supply
     - no

.. list-table::
   :header-rows: 1

   * - Row
     - ss_cold_wcs
     - ss_hot_bcs
     - ss_hot_low_rc
     - ff_hot_bcs
     - ff_hot_low
     - ss_cold_high
     - ff_cold_low
   * - gain
     - 14.06
     - 12.85
     - 12.32
     - 12.8
     - 13.55
     - 12.95
     - 11.42
   * - input_match
     - -10.8
     - -9.219
     - -9.376
     - -10.65
     - -8.584
     - -14.53
     - -13.71
   * - stability
     - 81.28
     - 95.13
     - 100.3
     - 96.09
     - 87.3
     - 91.88
     - 102.1
   * - noise_figure
     - 3.612
     - 4.863
     - 4.969
     - 4.644
     - 4.392
     - 3.849
     - 4.072
   * - supply_ripple
     - 31.29
     - 30.04
     - 29.56
     - 35.04
     - 33.34
     - 36.3
     - 35.48
   * - supply_gain_change
     - 0.6191
     - 0.7474
     - 0.7317
     - 0.4991
     - 0.5054
     - 0.5904
     - 0.4801
   * - loop_phase_margin
     - 58.86
     - 66.33
     - 66.78
     - 57.49
     - 61.52
     - 52.75
     - 54.79
   * - startup
     - 1.128
     - 1.121
     - 0.969
     - 0.787
     - 1.158
     - 0.7835
     - 0.6314
   * - power
     - 10.29
     - 10.4
     - 10.4
     - 13.99
     - 11.45
     - 12.97
     - 11.38
   * - startup_state
     - 0.0004321
     - 0.0004346
     - 0.0004346
     - 0.001053
     - 0.0004066
     - 0.002108
     - 0.04468
   * - iip3_transistors
     - -10.37
     - -8.301
     - -7.936
     - -8.77
     - -9.591
     - -9.861
     - -9.814
   * - flatness
     - 2.68
     - 3.592
     - 3.602
     - 2.782
     - 3.732
     - 1.783
     - 1.809
   * - iip3_low
     - -10.99
     - -9.594
     - -9.198
     - -10.14
     - -12.03
     - -9.384
     - -10.13

The limits of every row are those of signoff/bonra.toml. signoff sim judged them as follows. The
rows function_typical, power hold at the typical corner only, so their figures at a crossing are
given for information and are not counted as misses.

- row gain, met: 11.4199 dB (at least 11) at ff_cold_low; 7 values from 11.42 to 14.06
- row input_match, met: -8.58426 dB (at most -7) at ff_hot_low; 7 values from -14.535 to -8.5843
- row stability, met: 81.2795 (at least 1) at ss_cold_wcs; 7 values from 81.279 to 102.15
- row noise_figure, met: 4.96861 dB (at most 5) at ss_hot_low_rc; 7 values from 3.6122 to 4.9686
- row supply_ripple, met: 29.5642 dB (at least 26) at ss_hot_low_rc; 7 values from 29.564 to 36.3
- row supply_gain_change, met: 0.7474 dB (at most 1) at ss_hot_bcs; 7 values from 0.4801 to 0.7474
- row loop_phase_margin, met: 52.7536 deg (at least 45) at ss_cold_high; 7 values from 52.754 to 66.785
- row startup, met: 1.15776 us (at most 10) at ff_hot_low; 7 values from 0.63144 to 1.1578
- row power, missed: 13.9924 mW (at most 12) at ff_hot_bcs; 7 values from 10.291 to 13.992, 2 outside
- row startup_state, met: 0.0446753 mV (at most 10) at ff_cold_low; 7 values from 0.00040656 to 0.044675
- row iip3_transistors, missed: -10.3672 dBm (at least -10) at ss_cold_wcs; 7 values from -10.367 to -7.9356, 1 outside
- row flatness, missed: 3.73181 dB (at most 3) at ff_hot_low; 7 values from 1.7832 to 3.7318, 3 outside
- row iip3_low, missed: -12.0327 dBm (at least -10) at ff_hot_low; 7 values from -12.033 to -9.1983, 4 outside
