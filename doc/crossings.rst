Crossings
=========

This file is written by ``make crossings`` (scripts/crossings.py). Do not edit it by hand.

The five corners of the locked limits pair each process corner with one supply and rsil
extreme. The crossings below are the other combinations that the specification's ranges allow.
A crossing where a row was once missed is kept as a corner of signoff/bonra.toml, so that CI
runs every row there too. Every short bench of the
whole LNA (sparam, noise, ripple, supply, loop, startup and twotone, which together cover each
block) was run once at each crossing, with no mismatch samples, by
``signoff sim build/crossings/crossings.toml sparam noise ripple supply loop startup twotone twotone_low --corner ss_cold_wcs,ss_hot_bcs,ff_hot_bcs,ff_hot_low,ss_cold_high --samples 0 -j 5 --out build/crossings/run``, with lna_core, lna_gain, lna_buffer, lna_dac extracted from their layouts (with the resistance of the wiring).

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
     - 13.59
     - 12.37
     - 12.3
     - 12.99
     - 12.48
   * - input_match
     - -11.67
     - -9.866
     - -11.42
     - -9.13
     - -15.7
   * - stability
     - 70.55
     - 82.35
     - 84.03
     - 77.28
     - 78.97
   * - noise_figure
     - 3.59
     - 4.851
     - 4.622
     - 4.35
     - 3.854
   * - supply_ripple
     - 31.32
     - 29.25
     - 35.16
     - 33.44
     - 36.73
   * - supply_gain_change
     - 0.6125
     - 0.7679
     - 0.4928
     - 0.4944
     - 0.587
   * - loop_phase_margin
     - 60.89
     - 71.62
     - 59.62
     - 63.55
     - 54.09
   * - startup
     - 0.9333
     - 0.9419
     - 0.595
     - 0.8956
     - 0.6606
   * - power
     - 10.34
     - 10.44
     - 14.09
     - 11.52
     - 13.06
   * - startup_state
     - 0.0004927
     - 0.0004703
     - 0.0004321
     - 0.0003539
     - 0.002936
   * - iip3_transistors
     - -9.475
     - -7.434
     - -8.047
     - -9.167
     - -8.846
   * - flatness
     - 2.756
     - 3.645
     - 2.993
     - 4
     - 1.845
   * - iip3_low
     - -10.19
     - -8.679
     - -9.578
     - -11.86
     - -8.581

The limits of every row are those of signoff/bonra.toml. signoff sim judged them as follows. The
rows function_typical, power hold at the typical corner only, so their figures at a crossing are
given for information and are not counted as misses.

- row gain, met: 12.2978 dB (at least 11) at ff_hot_bcs; 5 values from 12.298 to 13.585
- row input_match, met: -9.12973 dB (at most -7) at ff_hot_low; 5 values from -15.701 to -9.1297
- row stability, met: 70.5455 (at least 1) at ss_cold_wcs; 5 values from 70.546 to 84.035
- row noise_figure, met: 4.8511 dB (at most 5) at ss_hot_bcs; 5 values from 3.59 to 4.8511
- row supply_ripple, met: 29.2498 dB (at least 26) at ss_hot_bcs; 5 values from 29.25 to 36.735
- row supply_gain_change, met: 0.7679 dB (at most 1) at ss_hot_bcs; 5 values from 0.4928 to 0.7679
- row loop_phase_margin, met: 54.091 deg (at least 45) at ss_cold_high; 5 values from 54.091 to 71.618
- row startup, met: 0.941852 us (at most 10) at ss_hot_bcs; 5 values from 0.59505 to 0.94185
- row power, missed: 14.0944 mW (at most 12) at ff_hot_bcs; 5 values from 10.338 to 14.094, 2 outside
- row startup_state, met: 0.00293636 mV (at most 10) at ss_cold_high; 5 values from 0.00035389 to 0.0029364
- row iip3_transistors, met: -9.47544 dBm (at least -10) at ss_cold_wcs; 5 values from -9.4754 to -7.4341
- row flatness, missed: 4.00042 dB (at most 3) at ff_hot_low; 5 values from 1.8449 to 4.0004, 2 outside
- row iip3_low, missed: -11.859 dBm (at least -10) at ff_hot_low; 5 values from -11.859 to -8.5806, 2 outside
