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
     - 13.9
     - 12.8
     - 14.4
     - 13.1
     - 14.6
     - 13.1
     - 
     - transistors, lna_core extracted, the other cells from the schematic
   * - S11 at the 50 ohm port with 150 fF pad capacitance, highest from 0.5 to 2.5 GHz, transistors
     - at most -7 dB
     - -10.1
     - -7.89
     - -8.06
     - -7.45
     - -9.43
     - -9.18
     - 
     - transistors, lna_core extracted, the other cells from the schematic
   * - Rollett K of the two-port, lowest from 10 MHz to 20 GHz, transistors
     - at least 1
     - 66.8
     - 75.1
     - 62
     - 71.4
     - 61.3
     - 74
     - 
     - transistors, lna_core extracted, the other cells from the schematic
   * - NF at 2.4 GHz from .noise, source at 290 K, transistors
     - at most 5 dB
     - 4.08
     - 4.03
     - 4.46
     - 3.81
     - 4.15
     - 4.89
     - 
     - transistors, lna_core extracted, the other cells from the schematic
   * - S21 at 2.4 GHz less the gain from a 10 MHz VDD tone to rfout, transistors
     - at least 26 dB
     - 34.4
     - 31.4
     - 27.4
     - 37.2
     - 33.2
     - 30.3
     - 
     - transistors, lna_core extracted, the other cells from the schematic
   * - spread of S21 at 2.4 GHz over VDD from 1.14 to 1.32 V at each corner, codes untrimmed, transistors
     - at most 1 dB
     - 0.639
     - 0.719
     - 0.789
     - 0.595
     - 0.56
     - 0.783
     - 
     - transistors, lna_core extracted, the other cells from the schematic
   * - phase margin of the replica bias loop, transistors
     - at least 45 deg
     - 74.2
     - 72.1
     - 79.2
     - 72.9
     - 77.6
     - 75.9
     - 
     - transistors, lna_core extracted, the other cells from the schematic
   * - time from VDD reaching 90 % on a 1 us ramp until every bias node stays within 10 mV of its final value, transistors
     - at most 10 us
     - 0.749
     - 0.706
     - 1.27
     - 0.363
     - 0.887
     - 0.933
     - 
     - transistors, lna_core extracted, the other cells from the schematic
   * - VDD power after start-up, reference current excluded, from a transient, schematic
     - at most 12 mW
     - 10.8
     - 
     - 
     - 
     - 
     - 
     - 
     - transistors, lna_core extracted, the other cells from the schematic
   * - gain of a -30 dBm 2.4 GHz tone in a transient of the whole LNA, transistors
     - at least 11 dB
     - 14.2
     - 
     - 
     - 
     - 
     - 
     - 
     - transistors, lna_core extracted, the other cells from the schematic
   * - gain of a -30 dBm 2.4 GHz tone in a transient of the whole LNA, transistors
     - at least 11 dB
     - 14.2
     - 13.1
     - 14.7
     - 13.4
     - 14.9
     - 13.4
     - 
     - transistors, lna_core extracted, the other cells from the schematic
   * - S21 lowest in band, mean less three sigma over fixed-seed mismatch samples at typical
     - at least 11 dB
     - 
     - 
     - 
     - 
     - 
     - 
     - tt, 3sigma of 20 samples 13.1
     - transistors, lna_core extracted, the other cells from the schematic
   * - S11 highest in band, mean plus three sigma over fixed-seed mismatch samples at typical
     - at most -7 dB
     - 
     - 
     - 
     - 
     - 
     - 
     - tt, 3sigma of 20 samples -9.59
     - transistors, lna_core extracted, the other cells from the schematic
   * - IIP3 at 2.4 GHz, tones 2.40 and 2.42 GHz, Verilog-A model fitted at the same corner
     - at least -10 dBm
     - -7.46
     - -8.04
     - -6.8
     - -8.41
     - -8.85
     - -6.17
     - 
     - model fitted to the transistors, lna_core extracted, the other cells from the schematic
   * - IIP3 at 2.4 GHz, Verilog-A model, stretch goal
     - at least -5 dBm (stretch)
     - -7.46
     - -8.04
     - -6.8
     - -8.41
     - -8.85
     - -6.17
     - 
     - model fitted to the transistors, lna_core extracted, the other cells from the schematic
   * - difference between the model's S21 at 2.4 GHz and the transistors' at the same corner, core extracted
     - at most 0.5 dB
     - 0.0121
     - 0.0267
     - 0.0374
     - 0.203
     - 0.077
     - 0.0672
     - 
     - model fitted to the transistors, lna_core extracted, the other cells from the schematic
   * - largest difference between a watched node after start-up from zero and its operating point, so that start-up into a latched rail fails, transistors
     - at most 10 mV
     - 0.000447
     - 0.000436
     - 0.00045
     - 0.000485
     - 0.000367
     - 0.000429
     - 
     - transistors, lna_core extracted, the other cells from the schematic
   * - IIP3 at 2.4 GHz on transistors, two tones of -30 dBm at 2.40 and 2.42 GHz from the operating point, worse product, one beat period after 10 ns, the specification's limit
     - at least -10 dBm
     - -7.67
     - -8.4
     - -7.25
     - -8.24
     - -9.19
     - -6.75
     - 
     - transistors, lna_core extracted, the other cells from the schematic
