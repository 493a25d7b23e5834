.. This table is written by scripts/series_table.py from the series bench of each
   drawn cell's configuration at tt. Do not edit it by hand.

.. list-table::
   :header-rows: 1

   * - Cell
     - Net
     - Shared (ohm)
     - Farthest terminal (ohm)
     - Terminals
     - Wiring (fF)
     - Row
   * - lna_core
     - rfin
     - 0.82
     - 31.4
     - 24
     - 134
     - at most 2 ohm
   * - lna_core
     - x
     - 0.52
     - 36.2
     - 62
     - 95
     - at most 2 ohm
   * - lna_core
     - vloc
     - 0.479
     - 35.2
     - 62
     - 148
     - at most 1 ohm
   * - lna_core
     - vss
     - 0.377
     - 9.88
     - 43
     - 468
     - at most 1 ohm
   * - lna_core
     - gp
     - 1.25
     - 27.1
     - 41
     - 38
     - printed
   * - lna_core
     - gf
     - 2.06
     - 26.4
     - 17
     - 21
     - printed
   * - lna_core
     - fs
     - 1.79
     - 9.06
     - 32
     - 34
     - printed
   * - lna_core
     - vrep
     - 2.84
     - 39.7
     - 6
     - 25
     - printed
   * - lna_core
     - sr
     - 7.06
     - 9.83
     - 5
     - 9
     - printed
   * - lna_core
     - gr
     - 9.93
     - 12.8
     - 5
     - 9
     - printed
   * - lna_gain
     - g
     - 0.472
     - 4.93
     - 51
     - 66
     - at most 2 ohm
   * - lna_gain
     - vloc
     - 0.604
     - 0.604
     - 1
     - 5
     - at most 1 ohm
   * - lna_gain
     - vss
     - 0.292
     - 1.03
     - 2
     - 129
     - at most 1 ohm
   * - lna_gain
     - s
     - 1.15
     - 5.79
     - 51
     - 86
     - printed
   * - lna_gain
     - gb
     - 1.17
     - 24.6
     - 51
     - 45
     - printed
   * - lna_buffer
     - rfout
     - 0.975
     - 7.7
     - 68
     - 66
     - at most 2 ohm
   * - lna_buffer
     - vdd
     - 0.807
     - 8.88
     - 48
     - 55
     - at most 2 ohm
   * - lna_buffer
     - vss
     - 0.674
     - 6.25
     - 20
     - 75
     - at most 1 ohm
   * - lna_buffer
     - bg
     - 0.775
     - 25.3
     - 49
     - 39
     - printed
   * - lna_dac
     - vdd@hg
     - 0.141
     - 3.13
     - 300
     - 1628
     - at most 0.6 ohm
   * - lna_dac
     - vloc@hg
     - 0.141
     - 3.37
     - 300
     - 874
     - at most 0.6 ohm
   * - lna_dac
     - vss
     - 0.255
     - 22.8
     - 114
     - 2340
     - at most 1 ohm
   * - lna_dac
     - vloc
     - 0.145
     - 17.7
     - 305
     - 874
     - printed
