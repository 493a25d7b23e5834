Design review
=============

The plan of bonra was reviewed before design work by reviewers who saw only the
specification and the plan. Each finding below was worked as a concrete case at the
worst corner. The fix is part of the first circuit, and the last column names the
bench or run that covers it. Rows S1 to S5 come from a second reading of the same plan.
Figures come from the schematic, in ``signoff run signoff/bonra.toml`` unless a row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The 40 pF on vloc gives almost no ripple rejection at 10 MHz against 30 mS of
       load. A PMOS-pair error amplifier with an NMOS mirror holds the header's gate to
       ground, so VDD ripple reaches vloc, and it loses its output range at 1.32 V.
     - serious
     - Five-transistor error amplifier with an NMOS pair and a PMOS mirror, fed directly
       from vsense and from the filtered vrep. 10 pF from the header's gate to VDD. The
       header is 3000/0.4 um for its output resistance.
     - ripple bench at every corner, printing vloc, vbb and vrep against VDD at 10 MHz
   * - R2
     - A short-channel source for vbb and a short IDAC let VDD ripple into vbb and
       vrep, and the loop copies vrep onto vloc.
     - serious
     - 29 pF on vbb, long-channel IDAC at low density, and vrep reaching the error
       amplifier through 4.8 kohm and 29 pF (1.1 MHz).
     - ripple bench, vbb_over_vdd_db and vrep_over_vdd_db
   * - R3
     - A DC sweep sees Mp1's gate held by Cp and a fully degenerated gain stage, so a
       cubic fitted there reads up to 6.7 dB above the transistors.
     - serious
     - The model's cubic is to come from sweeps in the RF state, checked against
       ``make twotone`` at tt. Not built yet.
     - pending items model and twotone
   * - R4
     - Mp1 with 0.25 V of Vsd limits the input stage to about -16.6 dBm of IIP3.
     - serious
     - vgp comes from a MOS generator, not from a resistor. The schematic gives Mp1
       0.26 to 0.35 V of Vsd over the corners, short of 0.3 V at ss_cold (0.28 V) and
       ff_cold (0.26 V). Still open.
     - pending item swing_budget, and later the model bench at every corner
   * - R5
     - NF at ss 85 C near 5.1 dB, because the gain stage and the hot devices were left
       out of the budget.
     - serious
     - Gain stage at 2.1 to 2.8 mA, Rgp and Rgf raised to 9.6 kohm, and the source
       resistor of the noise bench at 290 K. NF is at most 4.12 dB, at ss_hot.
     - noise bench nf_db at every corner, with each device's share printed
   * - R6
     - rfin charges only through RB, so a 1 nF block with 10 kohm takes 13 us, and
       supply power was read before the bias settled.
     - serious
     - 100 pF block on the bench port and RB of 2.9 kohm. The start-up bench watches
       rfin, x, g, rfout, vloc, vrep, vgp and vbb, and reads power only after 18 us.
     - startup bench settle_us and supply_mw
   * - R7
     - The worst-corner gain column multiplied to 11.3 dB and ignored the band edges.
     - minor
     - Stage gains kept near the plan's targets. The sparam bench reports where the
       lowest S21 lies (2.5 GHz at every corner).
     - sparam bench s21_min_db and s21_min_freq_ghz
   * - R8
     - The corners cancelled rsil's temperature coefficient.
     - minor
     - rsil is paired against temperature in the corners. The crossings run once
       outside CI. Not run yet.
     - the five CI corners, and pending item crossings
   * - R9
     - The loop bench could not reach its break point inside bonra_lna.
     - minor
     - ``scripts/open_loop.awk`` derives bonra_lna_loop from the shipped netlist, with
       vsense and vloc as ports. The port and the mixer load stay on.
     - loop bench phase_margin_deg at every corner
   * - S1
     - With a latched rail, every watched node settles and power is only 3.4 mW, so
       settle_us and power pass while the LNA never amplifies. The AC benches start
       from an operating point that Newton can find in the intended state.
     - serious
     - The function bench powers up from zero before its tone. The start-up bench
       compares the settled nodes with the operating point (row startup_state, at most
       10 mV). With the error amplifier's inputs swapped (``signoff sim`` at tt on a
       patched copy), start-up settles in 0.36 us at 3.47 mW, and the state error is
       20.9 mV and the gain -28 dB.
     - function bench, startup_state row, fault ea_inputs_swapped
   * - S2
     - Every planned run judges the schematic, so 0.1 pF of layout at x could cost
       1.2 dB of S21 unseen.
     - serious
     - A configuration of kind analog with the extracted core inside the schematic LNA,
       holding every binding row and model_match at all five corners. Not built yet.
     - pending item drawn_core
   * - S3
     - The follower needs about 0.77 mA of peak current at -10 dBm, and hot rsil
       drops Rg's headroom. IIP3 would first be measured after layout.
     - serious
     - The follower sink was raised to 24 times its diode, so the follower runs 0.72 to
       1.02 mA over the corners (0.72 mA at ss_cold), and Rg drops 0.16 to 0.35 V. The
       two-tone record is to run at all five corners before the core is drawn. Still
       open.
     - pending items swing_budget and twotone
   * - S4
     - A vgp made by a current into rsil cannot keep both Mp1's 0.3 V and the header's
       0.15 V at ss_cold and ss_hot.
     - serious
     - vgp is a strong-inversion NMOS diode less a weak-inversion follower, which does
       not follow rsil. It spans 0.25 to 0.33 V. The header keeps at least 0.19 V. Mp1's
       share is still short at ss_cold and ff_cold.
     - pending item swing_budget
   * - S5
     - A model that misses the 20 MHz beat through vloc can read IIP3 3 dB high, and
       no difference to the two-tone record was set.
     - serious
     - The IIP3 row counts as met only once ``make twotone`` at tt agrees with
       model.iip3_dbm within 1 dB. Not built yet.
     - pending items model and twotone
