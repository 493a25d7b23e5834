.. This table is written by scripts/datasheet_table.py from the values of
   ``signoff run signoff/bonra.toml``. Do not edit it by hand.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - ss_hot_bcs
     - Other
     - Source
   * - S21 into the mixer load (150 fF and 1 kohm), 2 V(rfout)/V(source), lowest from 0.5 to 2.5 GHz, transistors
     - at least 11 dB
     - 12.9
     - 11.9
     - 13.6
     - 11.5
     - 13.5
     - 12.4
     - 
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - S11 at the 50 ohm port with 150 fF pad capacitance, highest from 0.5 to 2.5 GHz, transistors
     - at most -7 dB
     - -11.5
     - -14.7
     - -8.28
     - -14.7
     - -9.45
     - -9.87
     - 
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - Rollett K of the two-port, lowest from 10 MHz to 20 GHz, transistors
     - at least 1
     - 78.3
     - 83.5
     - 71.5
     - 84.7
     - 74.7
     - 82.5
     - 
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - NF at 2.4 GHz from .noise, source at 290 K, transistors
     - at most 5 dB
     - 4.09
     - 4.01
     - 4.44
     - 3.95
     - 4.22
     - 4.85
     - 
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - S21 at 2.4 GHz less the gain from a 10 MHz VDD tone to rfout, transistors
     - at least 26 dB
     - 34.9
     - 31.2
     - 28.1
     - 37.9
     - 34.8
     - 29.2
     - 
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - spread of S21 at 2.4 GHz over VDD from 1.14 to 1.32 V at each corner, codes untrimmed, transistors
     - at most 1 dB
     - 0.546
     - 0.587
     - 0.801
     - 0.473
     - 0.494
     - 0.768
     - 
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - phase margin of the replica bias loop, transistors
     - at least 45 deg
     - 58.9
     - 58.7
     - 74.1
     - 55.6
     - 61.7
     - 71.6
     - 
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - time from VDD reaching 90 % on a 1 us ramp until every bias node stays within 10 mV of its final value, transistors
     - at most 10 us
     - 0.765
     - 0.737
     - 1.21
     - 0.396
     - 0.842
     - 0.942
     - 
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - VDD power after start-up, reference current excluded, from a transient, schematic
     - at most 12 mW
     - 11.9
     - 
     - 
     - 
     - 
     - 
     - 
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - gain of a -30 dBm 2.4 GHz tone in a transient of the whole LNA, transistors
     - at least 11 dB
     - 13.1
     - 
     - 
     - 
     - 
     - 
     - 
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - gain of a -30 dBm 2.4 GHz tone in a transient of the whole LNA, transistors
     - at least 11 dB
     - 13.1
     - 12.1
     - 13.9
     - 11.6
     - 13.7
     - 12.6
     - 
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - S21 lowest in band, mean less three sigma over fixed-seed mismatch samples at typical
     - at least 11 dB
     - 
     - 
     - 
     - 
     - 
     - 
     - tt, 3sigma of 20 samples 12.6
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - S11 highest in band, mean plus three sigma over fixed-seed mismatch samples at typical
     - at most -7 dB
     - 
     - 
     - 
     - 
     - 
     - 
     - tt, 3sigma of 20 samples -10.7
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - IIP3 at 2.4 GHz, tones 2.40 and 2.42 GHz, Verilog-A model fitted at the same corner
     - at least -10 dBm
     - -7.77
     - -7.82
     - -6.92
     - -8.1
     - -8.88
     - -6.11
     - 
     - model fitted to the transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - IIP3 at 2.4 GHz, Verilog-A model, stretch goal
     - at least -5 dBm (stretch)
     - -7.77
     - -7.82
     - -6.92
     - -8.1
     - -8.88
     - -6.11
     - 
     - model fitted to the transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - difference between the model's S21 at 2.4 GHz and the transistors' at the same corner, core extracted
     - at most 0.5 dB
     - 0.0799
     - 0.154
     - 0.0889
     - 0.148
     - 0.00647
     - 0.0521
     - 
     - model fitted to the transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - largest difference between a watched node after start-up from zero and its operating point, so that start-up into a latched rail fails, transistors
     - at most 10 mV
     - 0.000304
     - 0.000479
     - 0.000482
     - 0.00135
     - 0.000396
     - 0.00047
     - 
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - IIP3 at 2.4 GHz on transistors, two tones of -30 dBm at 2.40 and 2.42 GHz from the operating point, worse product, one beat period after 10 ns, the specification's limit
     - at least -10 dBm
     - -8.56
     - -8.9
     - -8.18
     - -8.7
     - -9.25
     - -7.43
     - 
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - S21 into the mixer load, highest less lowest from 0.5 to 2.5 GHz, transistors
     - at most 3 dB
     - 2.88
     - 2.13
     - 4.56
     - 1.78
     - 3.79
     - 3.65
     - 
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - IIP3 at 0.9 GHz on transistors, two tones of -30 dBm at 0.90 and 0.92 GHz from the operating point, worse product, one beat period after 10 ns, the specification's limit applied in band
     - at least -10 dBm
     - -9.73
     - -8.82
     - -10.3
     - -9
     - -11.9
     - -8.68
     - 
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - S21 lowest in band, mean less three sigma over fixed-seed mismatch samples at every corner
     - at least 11 dB
     - 
     - 
     - 
     - 
     - 
     - 
     - tt, 3sigma of 20 samples 12.6, ss_cold, 3sigma of 20 samples 11.6, ss_hot, 3sigma of 20 samples 13.4, ff_cold, 3sigma of 20 samples 11.2, ff_hot, 3sigma of 20 samples 13.2, ss_hot_bcs, 3sigma of 20 samples 12.1
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - S11 highest in band, mean plus three sigma over fixed-seed mismatch samples at every corner
     - at most -7 dB
     - 
     - 
     - 
     - 
     - 
     - 
     - tt, 3sigma of 20 samples -10.7, ss_cold, 3sigma of 20 samples -13.1, ss_hot, 3sigma of 20 samples -7.86, ff_cold, 3sigma of 20 samples -14.5, ff_hot, 3sigma of 20 samples -8.99, ss_hot_bcs, 3sigma of 20 samples -9.25
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - source-drain voltage of the header's worst finger at the operating point, behind lna_dac's drawn vdd and vloc wiring, so that the header stays in saturation and keeps supply ripple off vloc, every leaf extracted with resistance
     - at least 0.15 V
     - 0.284
     - 0.183
     - 0.16
     - 0.464
     - 0.442
     - 0.165
     - 
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - input inverter's current over its replica's, within 10 % of the 1:10 scaling that makes the stages draw ten times the DAC current, every leaf extracted with resistance
     - at least 9 and at most 11
     - 9.66
     - 9.6
     - 9.34
     - 9.71
     - 9.68
     - 9.36
     - 
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - gain stage's current over its replica's, within 10 % of the 1:10 scaling, every leaf extracted with resistance
     - at least 9 and at most 11
     - 9.94
     - 9.92
     - 9.89
     - 9.96
     - 9.94
     - 9.92
     - 
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - largest relative error of the model's fits (input, output, gate coupling, gain sections, return paths) at each corner
     - at most 0.05
     - 0.0192
     - 0.0148
     - 0.0248
     - 0.0138
     - 0.0235
     - 0.0191
     - 
     - model fitted to the transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
