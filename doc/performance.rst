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
     - ss_hot_low_rc
     - Other
     - Source
   * - S21 into the mixer load (150 fF and 1 kohm), 2 V(rfout)/V(source), lowest from 0.5 to 2.5 GHz, transistors
     - at least 11 dB
     - 13.4
     - 12.3
     - 14.1
     - 11.9
     - 14.1
     - 12.8
     - 12.3
     - 
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - S11 at the 50 ohm port with 150 fF pad capacitance, highest from 0.5 to 2.5 GHz, transistors
     - at most -7 dB
     - -10.6
     - -13.4
     - -7.81
     - -14
     - -8.87
     - -9.22
     - -9.38
     - 
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - Rollett K of the two-port, lowest from 10 MHz to 20 GHz, transistors
     - at least 1
     - 89.6
     - 96.9
     - 81.7
     - 97.8
     - 84.3
     - 95.1
     - 100
     - 
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - NF at 2.4 GHz from .noise, source at 290 K, transistors
     - at most 5 dB
     - 4.11
     - 4
     - 4.49
     - 3.95
     - 4.27
     - 4.86
     - 4.97
     - 
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - S21 at 2.4 GHz less the gain from a 10 MHz VDD tone to rfout, transistors
     - at least 26 dB
     - 34.7
     - 31.1
     - 28.7
     - 36.6
     - 34.6
     - 30
     - 29.6
     - 
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - spread of S21 at 2.4 GHz over VDD from 1.14 to 1.32 V at each corner, codes untrimmed, transistors
     - at most 1 dB
     - 0.553
     - 0.59
     - 0.778
     - 0.48
     - 0.505
     - 0.747
     - 0.732
     - 
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - phase margin of the replica bias loop, transistors
     - at least 45 deg
     - 57.3
     - 56
     - 69.6
     - 53.9
     - 60.1
     - 66.3
     - 66.8
     - 
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - time from VDD reaching 90 % on a 1 us ramp until every bias node stays within 10 mV of its final value, transistors
     - at most 10 us
     - 0.964
     - 0.863
     - 1.46
     - 0.567
     - 1.1
     - 1.12
     - 0.969
     - 
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - VDD power after start-up, reference current excluded, from a transient, schematic
     - at most 12 mW
     - 11.8
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - gain of a -30 dBm 2.4 GHz tone in a transient of the whole LNA, transistors
     - at least 11 dB
     - 13.6
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - gain of a -30 dBm 2.4 GHz tone in a transient of the whole LNA, transistors
     - at least 11 dB
     - 13.6
     - 12.5
     - 14.5
     - 12.1
     - 14.3
     - 13.1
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
     - 
     - tt, 3sigma of 20 samples 13
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - S11 highest in band, mean plus three sigma over fixed-seed mismatch samples at typical
     - at most -7 dB
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - tt, 3sigma of 20 samples -9.78
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - IIP3 at 2.4 GHz, tones 2.40 and 2.42 GHz, Verilog-A model fitted at the same corner
     - at least -10 dBm
     - -8.49
     - -8.85
     - -7.46
     - -9.09
     - -9.13
     - -6.86
     - -6.71
     - 
     - model fitted to the transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - IIP3 at 2.4 GHz, Verilog-A model, stretch goal
     - at least -5 dBm (stretch)
     - -8.49
     - -8.85
     - -7.46
     - -9.09
     - -9.13
     - -6.86
     - -6.71
     - 
     - model fitted to the transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - difference between the model's S21 at 2.4 GHz and the transistors' at the same corner, core extracted
     - at most 0.5 dB
     - 0.0245
     - 0.122
     - 0.198
     - 0.174
     - 0.149
     - 0.0748
     - 0.0661
     - 
     - model fitted to the transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - largest difference between a watched node after start-up from zero and its operating point, so that start-up into a latched rail fails, transistors
     - at most 10 mV
     - 0.000423
     - 0.0761
     - 0.000484
     - 0.000452
     - 0.000472
     - 0.000435
     - 0.000435
     - 
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - IIP3 at 2.4 GHz on transistors, two tones of -30 dBm at 2.40 and 2.42 GHz from the operating point, worse product, one beat period after 10 ns, the specification's limit
     - at least -10 dBm
     - -9.35
     - -9.86
     - -8.91
     - -9.69
     - -9.61
     - -8.3
     - -7.94
     - 
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - S21 into the mixer load, highest less lowest from 0.5 to 2.5 GHz, transistors
     - at most 3 dB
     - 2.73
     - 2.08
     - 4.5
     - 1.61
     - 3.52
     - 3.59
     - 3.6
     - 
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - IIP3 at 0.9 GHz on transistors, two tones of -30 dBm at 0.90 and 0.92 GHz from the operating point, worse product, one beat period after 10 ns, the specification's limit applied in band
     - at least -10 dBm
     - -10.4
     - -9.7
     - -11.1
     - -9.82
     - -11.9
     - -9.6
     - -9.2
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
     - 
     - tt, 3sigma of 20 samples 13, ss_cold, 3sigma of 20 samples 12, ss_hot, 3sigma of 20 samples 13.8, ff_cold, 3sigma of 20 samples 11.6, ff_hot, 3sigma of 20 samples 13.7, ss_hot_bcs, 3sigma of 20 samples 12.5, ss_hot_low_rc, 3sigma of 20 samples 12
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - S11 highest in band, mean plus three sigma over fixed-seed mismatch samples at every corner
     - at most -7 dB
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - tt, 3sigma of 20 samples -9.78, ss_cold, 3sigma of 20 samples -11.8, ss_hot, 3sigma of 20 samples -7.31, ff_cold, 3sigma of 20 samples -13.6, ff_hot, 3sigma of 20 samples -8.34, ss_hot_bcs, 3sigma of 20 samples -8.52, ss_hot_low_rc, 3sigma of 20 samples -8.67
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - source-drain voltage of the header's worst finger at the operating point, behind lna_dac's drawn vdd and vloc wiring, so that the header stays in saturation and keeps supply ripple off vloc, every leaf extracted with resistance
     - at least 0.15 V
     - 0.29
     - 0.188
     - 0.164
     - 0.472
     - 0.45
     - 0.169
     - 0.169
     - 
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - input inverter's current over its replica's, within 10 % of the 1:10 scaling that makes the stages draw ten times the DAC current, every leaf extracted with resistance
     - at least 9 and at most 11
     - 9.68
     - 9.63
     - 9.41
     - 9.72
     - 9.69
     - 9.43
     - 9.43
     - 
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - gain stage's current over its replica's, within 10 % of the 1:10 scaling, every leaf extracted with resistance
     - at least 9 and at most 11
     - 9.94
     - 9.93
     - 9.9
     - 9.97
     - 9.94
     - 9.93
     - 9.93
     - 
     - transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
   * - largest relative error of the model's fits (input, output, gate coupling, gain sections, return paths) at each corner
     - at most 0.05
     - 0.0166
     - 0.0126
     - 0.0243
     - 0.0117
     - 0.0207
     - 0.0184
     - 0.0162
     - 
     - model fitted to the transistors, lna_core, lna_gain, lna_buffer, lna_dac extracted with wiring resistance
