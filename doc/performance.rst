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
     - 12.7
     - 11.6
     - 13.4
     - 11.5
     - 13.3
     - 12.2
     - 
     - transistors, lna_core, lna_gain, lna_buffer extracted, lna_dac from the schematic
   * - S11 at the 50 ohm port with 150 fF pad capacitance, highest from 0.5 to 2.5 GHz, transistors
     - at most -7 dB
     - -12.5
     - -12.1
     - -8.64
     - -11.1
     - -10.2
     - -10.3
     - 
     - transistors, lna_core, lna_gain, lna_buffer extracted, lna_dac from the schematic
   * - Rollett K of the two-port, lowest from 10 MHz to 20 GHz, transistors
     - at least 1
     - 87.2
     - 94.9
     - 78.7
     - 96.3
     - 82.5
     - 91.4
     - 
     - transistors, lna_core, lna_gain, lna_buffer extracted, lna_dac from the schematic
   * - NF at 2.4 GHz from .noise, source at 290 K, transistors
     - at most 5 dB
     - 4.07
     - 4.04
     - 4.43
     - 3.89
     - 4.16
     - 4.86
     - 
     - transistors, lna_core, lna_gain, lna_buffer extracted, lna_dac from the schematic
   * - S21 at 2.4 GHz less the gain from a 10 MHz VDD tone to rfout, transistors
     - at least 26 dB
     - 34.3
     - 32.6
     - 27.5
     - 38.4
     - 33.8
     - 28.9
     - 
     - transistors, lna_core, lna_gain, lna_buffer extracted, lna_dac from the schematic
   * - spread of S21 at 2.4 GHz over VDD from 1.14 to 1.32 V at each corner, codes untrimmed, transistors
     - at most 1 dB
     - 0.599
     - 0.659
     - 0.789
     - 0.538
     - 0.525
     - 0.777
     - 
     - transistors, lna_core, lna_gain, lna_buffer extracted, lna_dac from the schematic
   * - phase margin of the replica bias loop, transistors
     - at least 45 deg
     - 59.4
     - 58.1
     - 70.1
     - 56.8
     - 62.6
     - 67.8
     - 
     - transistors, lna_core, lna_gain, lna_buffer extracted, lna_dac from the schematic
   * - time from VDD reaching 90 % on a 1 us ramp until every bias node stays within 10 mV of its final value, transistors
     - at most 10 us
     - 0.701
     - 0.678
     - 1.15
     - 0.332
     - 0.775
     - 0.884
     - 
     - transistors, lna_core, lna_gain, lna_buffer extracted, lna_dac from the schematic
   * - VDD power after start-up, reference current excluded, from a transient, schematic
     - at most 12 mW
     - 11.6
     - 
     - 
     - 
     - 
     - 
     - 
     - transistors, lna_core, lna_gain, lna_buffer extracted, lna_dac from the schematic
   * - gain of a -30 dBm 2.4 GHz tone in a transient of the whole LNA, transistors
     - at least 11 dB
     - 13
     - 
     - 
     - 
     - 
     - 
     - 
     - transistors, lna_core, lna_gain, lna_buffer extracted, lna_dac from the schematic
   * - gain of a -30 dBm 2.4 GHz tone in a transient of the whole LNA, transistors
     - at least 11 dB
     - 13
     - 11.8
     - 13.7
     - 11.7
     - 13.6
     - 12.4
     - 
     - transistors, lna_core, lna_gain, lna_buffer extracted, lna_dac from the schematic
   * - S21 lowest in band, mean less three sigma over fixed-seed mismatch samples at typical
     - at least 11 dB
     - 
     - 
     - 
     - 
     - 
     - 
     - tt, 3sigma of 20 samples 12.3
     - transistors, lna_core, lna_gain, lna_buffer extracted, lna_dac from the schematic
   * - S11 highest in band, mean plus three sigma over fixed-seed mismatch samples at typical
     - at most -7 dB
     - 
     - 
     - 
     - 
     - 
     - 
     - tt, 3sigma of 20 samples -11.4
     - transistors, lna_core, lna_gain, lna_buffer extracted, lna_dac from the schematic
   * - IIP3 at 2.4 GHz, tones 2.40 and 2.42 GHz, Verilog-A model fitted at the same corner
     - at least -10 dBm
     - -7.52
     - -7.62
     - -6.75
     - -7.98
     - -9.24
     - -5.9
     - 
     - model fitted to the transistors, lna_core, lna_gain, lna_buffer extracted, lna_dac from the schematic
   * - IIP3 at 2.4 GHz, Verilog-A model, stretch goal
     - at least -5 dBm (stretch)
     - -7.52
     - -7.62
     - -6.75
     - -7.98
     - -9.24
     - -5.9
     - 
     - model fitted to the transistors, lna_core, lna_gain, lna_buffer extracted, lna_dac from the schematic
   * - difference between the model's S21 at 2.4 GHz and the transistors' at the same corner, core extracted
     - at most 0.5 dB
     - 0.0278
     - 0.029
     - 0.0495
     - 0.0884
     - 0.0762
     - 0.0213
     - 
     - model fitted to the transistors, lna_core, lna_gain, lna_buffer extracted, lna_dac from the schematic
   * - largest difference between a watched node after start-up from zero and its operating point, so that start-up into a latched rail fails, transistors
     - at most 10 mV
     - 0.000466
     - 0.000393
     - 0.000479
     - 0.00102
     - 0.000446
     - 0.00049
     - 
     - transistors, lna_core, lna_gain, lna_buffer extracted, lna_dac from the schematic
   * - IIP3 at 2.4 GHz on transistors, two tones of -30 dBm at 2.40 and 2.42 GHz from the operating point, worse product, one beat period after 10 ns, the specification's limit
     - at least -10 dBm
     - -8.01
     - -8.31
     - -7.65
     - -8.24
     - -9.38
     - -6.88
     - 
     - transistors, lna_core, lna_gain, lna_buffer extracted, lna_dac from the schematic
   * - S21 into the mixer load, highest less lowest from 0.5 to 2.5 GHz, transistors
     - at most 3 dB
     - 4.08
     - 3.17
     - 5.78
     - 2.72
     - 5.04
     - 4.81
     - 
     - transistors, lna_core, lna_gain, lna_buffer extracted, lna_dac from the schematic
   * - IIP3 at 0.9 GHz on transistors, two tones of -30 dBm at 0.90 and 0.92 GHz from the operating point, worse product, one beat period after 10 ns, the specification's limit applied in band
     - at least -10 dBm
     - -10.6
     - -9.8
     - -11.1
     - -9.91
     - -13.9
     - -9.46
     - 
     - transistors, lna_core, lna_gain, lna_buffer extracted, lna_dac from the schematic
   * - S21 lowest in band, mean less three sigma over fixed-seed mismatch samples at every corner
     - at least 11 dB
     - 
     - 
     - 
     - 
     - 
     - 
     - tt, 3sigma of 20 samples 12.3, ss_cold, 3sigma of 20 samples 11.2, ss_hot, 3sigma of 20 samples 13.1, ff_cold, 3sigma of 20 samples 11.1, ff_hot, 3sigma of 20 samples 13, ss_hot_bcs, 3sigma of 20 samples 11.8
     - transistors, lna_core, lna_gain, lna_buffer extracted, lna_dac from the schematic
   * - S11 highest in band, mean plus three sigma over fixed-seed mismatch samples at every corner
     - at most -7 dB
     - 
     - 
     - 
     - 
     - 
     - 
     - tt, 3sigma of 20 samples -11.4, ss_cold, 3sigma of 20 samples -11.5, ss_hot, 3sigma of 20 samples -8.11, ff_cold, 3sigma of 20 samples -10.6, ff_hot, 3sigma of 20 samples -9.59, ss_hot_bcs, 3sigma of 20 samples -9.55
     - transistors, lna_core, lna_gain, lna_buffer extracted, lna_dac from the schematic
   * - largest relative error of the model's fits (input, output, gate coupling, gain sections, return paths) at each corner
     - at most 0.05
     - 0.0207
     - 0.016
     - 0.0271
     - 0.0144
     - 0.025
     - 0.0211
     - 
     - model fitted to the transistors, lna_core, lna_gain, lna_buffer extracted, lna_dac from the schematic
