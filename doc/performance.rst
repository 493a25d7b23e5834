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
     - 12.8
     - 11.7
     - 13.5
     - 11.5
     - 13.5
     - 12.3
     - 
     - transistors, lna_core, lna_gain, lna_buffer extracted with wiring resistance, lna_dac from the schematic
   * - S11 at the 50 ohm port with 150 fF pad capacitance, highest from 0.5 to 2.5 GHz, transistors
     - at most -7 dB
     - -11.9
     - -12.9
     - -8.33
     - -11.9
     - -9.89
     - -9.92
     - 
     - transistors, lna_core, lna_gain, lna_buffer extracted with wiring resistance, lna_dac from the schematic
   * - Rollett K of the two-port, lowest from 10 MHz to 20 GHz, transistors
     - at least 1
     - 97.7
     - 108
     - 87.1
     - 110
     - 91.1
     - 102
     - 
     - transistors, lna_core, lna_gain, lna_buffer extracted with wiring resistance, lna_dac from the schematic
   * - NF at 2.4 GHz from .noise, source at 290 K, transistors
     - at most 5 dB
     - 4.01
     - 3.94
     - 4.39
     - 3.83
     - 4.12
     - 4.8
     - 
     - transistors, lna_core, lna_gain, lna_buffer extracted with wiring resistance, lna_dac from the schematic
   * - S21 at 2.4 GHz less the gain from a 10 MHz VDD tone to rfout, transistors
     - at least 26 dB
     - 35.9
     - 32.6
     - 29
     - 39.1
     - 35.9
     - 30.2
     - 
     - transistors, lna_core, lna_gain, lna_buffer extracted with wiring resistance, lna_dac from the schematic
   * - spread of S21 at 2.4 GHz over VDD from 1.14 to 1.32 V at each corner, codes untrimmed, transistors
     - at most 1 dB
     - 0.605
     - 0.659
     - 0.852
     - 0.534
     - 0.537
     - 0.829
     - 
     - transistors, lna_core, lna_gain, lna_buffer extracted with wiring resistance, lna_dac from the schematic
   * - phase margin of the replica bias loop, transistors
     - at least 45 deg
     - 59
     - 58.9
     - 73.5
     - 56
     - 61.8
     - 71.2
     - 
     - transistors, lna_core, lna_gain, lna_buffer extracted with wiring resistance, lna_dac from the schematic
   * - time from VDD reaching 90 % on a 1 us ramp until every bias node stays within 10 mV of its final value, transistors
     - at most 10 us
     - 0.723
     - 0.689
     - 1.16
     - 0.363
     - 0.803
     - 0.893
     - 
     - transistors, lna_core, lna_gain, lna_buffer extracted with wiring resistance, lna_dac from the schematic
   * - VDD power after start-up, reference current excluded, from a transient, schematic
     - at most 12 mW
     - 11.8
     - 
     - 
     - 
     - 
     - 
     - 
     - transistors, lna_core, lna_gain, lna_buffer extracted with wiring resistance, lna_dac from the schematic
   * - gain of a -30 dBm 2.4 GHz tone in a transient of the whole LNA, transistors
     - at least 11 dB
     - 13.1
     - 
     - 
     - 
     - 
     - 
     - 
     - transistors, lna_core, lna_gain, lna_buffer extracted with wiring resistance, lna_dac from the schematic
   * - gain of a -30 dBm 2.4 GHz tone in a transient of the whole LNA, transistors
     - at least 11 dB
     - 13.1
     - 12
     - 13.9
     - 11.7
     - 13.8
     - 12.5
     - 
     - transistors, lna_core, lna_gain, lna_buffer extracted with wiring resistance, lna_dac from the schematic
   * - S21 lowest in band, mean less three sigma over fixed-seed mismatch samples at typical
     - at least 11 dB
     - 
     - 
     - 
     - 
     - 
     - 
     - tt, 3sigma of 20 samples 12.5
     - transistors, lna_core, lna_gain, lna_buffer extracted with wiring resistance, lna_dac from the schematic
   * - S11 highest in band, mean plus three sigma over fixed-seed mismatch samples at typical
     - at most -7 dB
     - 
     - 
     - 
     - 
     - 
     - 
     - tt, 3sigma of 20 samples -10.8
     - transistors, lna_core, lna_gain, lna_buffer extracted with wiring resistance, lna_dac from the schematic
   * - IIP3 at 2.4 GHz, tones 2.40 and 2.42 GHz, Verilog-A model fitted at the same corner
     - at least -10 dBm
     - -7.99
     - -8.28
     - -6.95
     - -8.59
     - -9.21
     - -6.26
     - 
     - model fitted to the transistors, lna_core, lna_gain, lna_buffer extracted with wiring resistance, lna_dac from the schematic
   * - IIP3 at 2.4 GHz, Verilog-A model, stretch goal
     - at least -5 dBm (stretch)
     - -7.99
     - -8.28
     - -6.95
     - -8.59
     - -9.21
     - -6.26
     - 
     - model fitted to the transistors, lna_core, lna_gain, lna_buffer extracted with wiring resistance, lna_dac from the schematic
   * - difference between the model's S21 at 2.4 GHz and the transistors' at the same corner, core extracted
     - at most 0.5 dB
     - 0.0351
     - 0.0414
     - 0.168
     - 0.0354
     - 0.0832
     - 0.0303
     - 
     - model fitted to the transistors, lna_core, lna_gain, lna_buffer extracted with wiring resistance, lna_dac from the schematic
   * - largest difference between a watched node after start-up from zero and its operating point, so that start-up into a latched rail fails, transistors
     - at most 10 mV
     - 0.000271
     - 0.000495
     - 0.00031
     - 0.000396
     - 0.000408
     - 0.000364
     - 
     - transistors, lna_core, lna_gain, lna_buffer extracted with wiring resistance, lna_dac from the schematic
   * - IIP3 at 2.4 GHz on transistors, two tones of -30 dBm at 2.40 and 2.42 GHz from the operating point, worse product, one beat period after 10 ns, the specification's limit
     - at least -10 dBm
     - -8.52
     - -8.97
     - -8
     - -8.85
     - -9.36
     - -7.32
     - 
     - transistors, lna_core, lna_gain, lna_buffer extracted with wiring resistance, lna_dac from the schematic
   * - S21 into the mixer load, highest less lowest from 0.5 to 2.5 GHz, transistors
     - at most 3 dB
     - 3.83
     - 3.03
     - 5.62
     - 2.55
     - 4.72
     - 4.66
     - 
     - transistors, lna_core, lna_gain, lna_buffer extracted with wiring resistance, lna_dac from the schematic
   * - IIP3 at 0.9 GHz on transistors, two tones of -30 dBm at 0.90 and 0.92 GHz from the operating point, worse product, one beat period after 10 ns, the specification's limit applied in band
     - at least -10 dBm
     - -11
     - -10.3
     - -11.3
     - -10.4
     - -13.4
     - -9.86
     - 
     - transistors, lna_core, lna_gain, lna_buffer extracted with wiring resistance, lna_dac from the schematic
   * - S21 lowest in band, mean less three sigma over fixed-seed mismatch samples at every corner
     - at least 11 dB
     - 
     - 
     - 
     - 
     - 
     - 
     - tt, 3sigma of 20 samples 12.5, ss_cold, 3sigma of 20 samples 11.4, ss_hot, 3sigma of 20 samples 13.2, ff_cold, 3sigma of 20 samples 11.2, ff_hot, 3sigma of 20 samples 13.2, ss_hot_bcs, 3sigma of 20 samples 11.9
     - transistors, lna_core, lna_gain, lna_buffer extracted with wiring resistance, lna_dac from the schematic
   * - S11 highest in band, mean plus three sigma over fixed-seed mismatch samples at every corner
     - at most -7 dB
     - 
     - 
     - 
     - 
     - 
     - 
     - tt, 3sigma of 20 samples -10.8, ss_cold, 3sigma of 20 samples -12, ss_hot, 3sigma of 20 samples -7.8, ff_cold, 3sigma of 20 samples -11.3, ff_hot, 3sigma of 20 samples -9.24, ss_hot_bcs, 3sigma of 20 samples -9.14
     - transistors, lna_core, lna_gain, lna_buffer extracted with wiring resistance, lna_dac from the schematic
   * - largest relative error of the model's fits (input, output, gate coupling, gain sections, return paths) at each corner
     - at most 0.05
     - 0.0192
     - 0.0148
     - 0.025
     - 0.0134
     - 0.0233
     - 0.0193
     - 
     - model fitted to the transistors, lna_core, lna_gain, lna_buffer extracted with wiring resistance, lna_dac from the schematic
