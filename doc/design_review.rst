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
     - The model bench sweeps the input and x together with every capacitor held at its
       operating voltage, the degeneration and the drain load brought to their size at
       2.4 GHz, and returns each nonlinear current to x through its own transimpedance. At
       tt the model gives -7.46 dBm against -7.82 dBm in the two-tone record.
     - model bench, row iip3 at every corner, and ``make twotone`` (doc/twotone_record.rst)
   * - R4
     - Mp1 with 0.25 V of Vsd limits the input stage to about -16.6 dBm of IIP3.
     - serious
     - vgp comes from a MOS generator, not from a resistor. Mp1 keeps 0.25 to 0.34 V of Vsd
       over the corners, short of 0.3 V at ss_cold and ff_cold, but the input stage is no
       longer the limit: the two-tone record puts its intercept near 0 dBm or above at every
       corner, well above the whole LNA's. The swing budget was replaced by the two-tone
       figures at every corner.
     - twotone bench at every corner (row iip3_transistors), ``make twotone``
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
       outside CI, by ``make crossings``. NF at ss 85 C with bcs rsil was missed first and
       is now met (doc/design_failures.rst).
     - the five CI corners, and doc/crossings.rst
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
     - lna_core is drawn and has its layout key in signoff/bonra.toml, so every row runs
       with the core extracted inside the otherwise schematic LNA at all five corners.
       signoff/lna_core.toml holds DRC, LVS and one row on the core alone.
     - every row of signoff/bonra.toml, and signoff/lna_core.toml
   * - S3
     - The follower needs about 0.77 mA of peak current at -10 dBm, and hot rsil
       drops Rg's headroom. IIP3 would first be measured after layout.
     - serious
     - The follower runs 0.87 to 1.1 mA over the corners with its sink saturated (row F3),
       and the two-tone record ran at all five corners before the core was drawn and again
       with the core extracted.
     - twotone bench at every corner, ``make twotone``
   * - S4
     - A vgp made by a current into rsil cannot keep both Mp1's 0.3 V and the header's
       0.15 V at ss_cold and ss_hot.
     - serious
     - vgp is a strong-inversion NMOS diode less a weak-inversion follower, which does
       not follow rsil. It spans 0.24 to 0.32 V. The header reaches the edge of saturation
       at ss_hot (0.19 V across it, 1 mV above its saturation voltage on the schematic),
       which is why ripple rejection is lowest there (27.4 dB, limit 26). Mp1's Vsd is
       covered under R4.
     - startup and ripple benches at every corner, twotone bench
   * - S5
     - A model that misses the 20 MHz beat through vloc can read IIP3 3 dB high, and
       no difference to the two-tone record was set.
     - serious
     - The IIP3 row counts as met only once ``make twotone`` at tt agrees with
       model.iip3_dbm within 1 dB. The model carries the beat and the 4.8 GHz products at x
       through fitted transimpedances, and agrees within 0.36 dB at tt and 0.65 dB at every
       corner.
     - ``make twotone``, which fails when the model and the record differ by more than 1 dB
       at tt

Review of the first circuit
---------------------------

The first circuit was reviewed again as netlists and runs, and rows F1 to F5 list what was
found. The fixes are part of the circuit that draws lna_core. Figures with the core come from
``signoff run signoff/bonra.toml`` with lna_core extracted (capacitance only) and the other
cells on the schematic. The two-tone figures come from the short CI bench (``twotone``) of the
same run and from ``make twotone`` (doc/twotone_record.rst).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - IIP3 on transistors of -10.3 dBm at tt and -11.3 dBm at ss_cold, made nearly all in
       lna_gain. A model within 1 dB of these transistors misses the IIP3 row.
     - serious
     - The product comes from Mg's square term acting on its own 20 MHz beat, which returns
       to x through Rg, vloc and Mp1. The inverter now runs 2.0 mA for less gain ahead of Mg,
       Mg is 300/0.13 um at 3 mA with 15 ohm of degeneration kept in band (Cs zero near
       5 GHz), and the mirror units match at every corner. The CI bench gives -6.7 to
       -9.2 dBm with the core extracted. The goal of -8 dBm at every corner is missed, and
       three recorded attempts stand in doc/design_failures.rst.
     - twotone bench, row iip3_transistors at every corner, ``make twotone``, pending item
       linearity_goal
   * - F2
     - S11 had 0.7 dB of margin at ss_hot and ff_cold before layout, and the drawn core adds
       capacitance at rfin and x.
     - serious
     - lna_core is drawn with rfin and x short (119 fF and 86 fF of wiring and plate
       parasitic in the extraction), each MIM's bottom plate on its lower-impedance node
       (rfin for Cp and Cf, x for Cg), and the top level's wire loads cut to the wiring
       between cells. Cf grew to 10.6 pF so that the input stays resistive at 0.5 GHz when
       cold. S11 is -7.45 dB at ff_cold with the core extracted.
     - sparam bench with lna_core extracted at every corner, and row core_input_match of
       signoff/lna_core.toml
   * - F3
     - The follower sink sat at the edge of saturation at ss_cold, so the follower current
       followed the corner and the RF swing.
     - minor
     - The follower is 80 um wide, which raises fs, and the sink is 96/0.26 um on a 4 um
       diode. The sink keeps 0.1 V or more above saturation at every corner (operating
       point on the schematic), and the follower runs 0.87 to 1.1 mA.
     - twotone bench at ss_cold and ff_cold, where the sink has least margin
   * - F4
     - Supply spread and ripple had little room for the gain-stage rework and the drawn
       core.
     - minor
     - Re-checked after every change. With the core extracted the spread is 0.79 dB and the
       rejection 27.4 dB, both at ss_hot. The rejection lost 1 dB to the noise fix at the
       ss_hot_bcs crossing, which left the header with less margin.
     - supply and ripple benches at every corner, and the crossings (doc/crossings.rst)
   * - F5
     - ``make typical`` printed each bench's rows but ended without one table.
     - minor
     - ``make typical`` runs every bench in one ``signoff sim`` call and ends with the table
       of every row at tt.
     - ``make typical``

Review of the landed design for a flat band
-------------------------------------------

The design with lna_core drawn was reviewed again as runs (rows G1 to G8), and its plan for a
flat band was reviewed before the rework (rows P1 to P5). Unless a row says otherwise, figures
come from ``signoff run signoff/bonra.toml`` with lna_core, lna_gain and lna_buffer extracted
from their layouts and lna_dac from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - S21 into the mixer spans 6.3 dB at tt and 7.9 dB at ss_hot from 0.5 to 2.5 GHz,
       because the input stage's gain falls and the gain stage does not rise.
     - serious
     - The gain stage is AC-coupled from x, biased from its own 1:10 diode and degenerated
       by 20 ohm with a 3 pF bypass, so its gain rises across the band. The span is 2.7 to
       5.8 dB (ss_hot). A flat band within 3 dB was not reached without losing the
       intercept at 2.4 GHz or NF (doc/design_failures.rst, Flat band), so the row stands
       in signoff/pending with its best figure.
     - row flatness at every corner (sparam bench), row gain_rise of signoff/lna_gain.toml
   * - G2
     - IIP3 at 0.9 GHz is -12.9 dBm at tt and -16.0 dBm at ff_hot.
     - serious
     - The low band's excess gain is partly cut before Mg's output. IIP3 at 0.9 GHz is now
       -9.5 to -13.9 dBm (ff_hot). The row stands in signoff/pending with its best figure and
       its attempts (doc/design_failures.rst, Low-band intercept).
     - twotone_low bench, row iip3_low at every corner
   * - G3
     - The mismatch rows run only at tt, while S11 at ff_cold had 0.13 dB at 3 sigma and
       S21 at ss_cold 0.9 dB.
     - serious
     - Rows gain_mismatch_corners and input_match_mismatch_corners run 20 fixed-seed samples
       at every corner with the specification's limits. S11 has 1 dB more margin than
       before at its worst corner.
     - sparam bench, both rows at every corner
   * - G4
     - NF at ss_hot_bcs (0.11 dB to spare) and the supply spread at ss_hot (0.21 dB) had no
       room for the layouts of lna_gain and lna_buffer.
     - minor
     - Both were re-met with every RF cell extracted, after the rebalance described in
       doc/design_failures.rst (Gain lost to the drawn gain stage and buffer).
     - noise and supply benches at every corner
   * - G5
     - Compression was not reported.
     - minor
     - The compression command bench steps one tone from -30 to -4 dBm at 0.9 and 2.4 GHz
       and prints the input 1 dB point (bonra.compression). The datasheet gives it at every
       corner.
     - ``signoff sim signoff/bonra.toml compression``, outside CI
   * - G6
     - The model bench stopped on a fit bar that had been raised from 5 to 8 % for the
       planted fault.
     - minor
     - The fits no longer stop on their error. The bench prints fit_error, and row model_fit
       holds it to 5 % at every corner. The bench stops only when a simulation fails or a
       fit gives no finite number.
     - model bench, row model_fit
   * - G7
     - lna_dac's Cloc, Clp, Cvbb and Cc exceed the 5625 um2 of rule MIM.g.
     - minor
     - Split in the schematic into devices of the same total area, each within the rule:
       Cloc into five of 80 by 64 um, Clp and Cvbb into four of 70 by 70 um each, and Cc
       into two of 82 by 41 um. lna_dac's layout draws them the same way when it is drawn.
     - every row of signoff/bonra.toml (lna_dac from its schematic)
   * - G8
     - The model's return paths on fixed poles hide the header's output impedance and
       Mp1's transconductance.
     - minor
     - Open. The return paths now add one fitted resonant pair (the loop's peak near
       8 MHz), but vloc is still not a node of its own in the model.
     - the next work on the model
   * - P1
     - Degeneration with Mg's gate on x costs Mg current at ff_hot, which the replica loop
       moves into the inverter.
     - serious
     - Mg's gate is AC-coupled and its current comes from the IDAC's own mirror through a
       diode copy, so both currents are set by mirrors. The bench ratios prints each stage's
       main and replica current at every corner.
     - ratios bench, twotone bench at ff_hot
   * - P2
     - Flatness of 3 dB is looser than the intercept at 0.9 GHz allows.
     - serious
     - The window for the low band's gain at each corner is given in the datasheet (section
       Low band), from the intercept and the mismatch rows.
     - rows flatness, iip3_low and gain_mismatch_corners
   * - P3
     - The input stage limits the low band at ff_hot on its own.
     - serious
     - Confirmed: with the gain stage replaced by its capacitance the input stage gives
       -7.6 dBm at 0.9 GHz at ff_hot. Cutting x's low-band gain by resistance costs NF, and
       raising vloc at the fast corners costs the supply row (doc/design_failures.rst).
     - twotone_low bench, node intercepts printed by bonra.twotone
   * - P4
     - Mg's drawn gate and overlap capacitance land on x and g.
     - serious
     - Not carried in the schematic at first, so the drawn stage cost 1.2 dB of S21 and put
       NF at 5.02 dB. The stage was rebalanced on the extracted layouts, which every row now
       simulates.
     - every row with lna_gain extracted
   * - P5
     - The gain stage's replica is drawn in lna_core, so a schematic change alone is judged
       against the old replica.
     - serious
     - Mgr (27.5/0.13 um on vbg), Rgr and Rsr changed in lna_core's size table and layout
       with the gain stage, and signoff/lna_core.toml passes with its fault. The main to
       replica ratio is 9.4 to 9.8 for both stages at every corner.
     - signoff/lna_core.toml, ratios bench

Review of the change to the gain stage
--------------------------------------

The change to an AC-coupled, diode-biased gain stage was reviewed by one reviewer who saw only
the specification and the changed plan, with what-if figures on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - With Cc in series, a DC sweep with the gate held at vbg sees no gain through Mg, so
       a cubic from DC sweeps would leave out the stage that sets IIP3.
     - serious
     - The model's sweep holds every coupling capacitor at its operating voltage, so Mg's
       gate follows x in the sweep. The model then takes the gate as x through two fitted
       high-passes (the coupling corner and the gate divider), and is within 0.4 dB of the
       transistors' two-tone figure at every corner.
     - model bench, rows iip3 and model_fit, ``make twotone``
   * - C2
     - The stages' load on vloc is ten times lighter at 100 kHz, and the loop's phase margin
       was not shown.
     - serious
     - Confirmed at 48 degrees. Rbg is 500 ohm, so Mg follows x above about 70 MHz, and the
       margin is 57 degrees or more at every corner.
     - loop bench, row loop_phase_margin
   * - C3
     - Rdrop of 1 kohm leaves Mpg at its saturation voltage at ss_hot.
     - minor
     - Rdrop is 800 ohm, and Mpg keeps 0.23 V there.
     - ratios bench, mpg_vsd_v
   * - C4
     - The plan's figures left out ff at 85 C on 1.14 V and ss at -20 C with high rsil.
     - minor
     - Both are crossings of ``make crossings`` (doc/crossings.rst).
     - ``make crossings``

Review of the drawn RF path
---------------------------

The drawn RF path was re-run with resistance extracted, and the plan for the rest of the IP was
read by one reviewer. Figures come from ``signoff run signoff/bonra.toml`` on the resistive
netlists of lna_core, lna_gain and lna_buffer, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - The drawn cells carry milliamps and RF through single via cuts and narrow risers.
       On a resistive extraction the LNA loses S21, S11 and NF.
     - serious
     - Confirmed worse than reported: as Magic extracts them, the old layouts give S21 of
       2.7 dB, S11 of -3.6 dB and NF of 10.5 dB at tt, because the core's vss sat 0.18 V
       above ground. Every current-carrying and RF net is redrawn with via arrays, cuts on
       every finger and straps on the thick metals (doc/design_failures.rst, "Wiring drawn
       with single cuts"). Every row now runs on the resistive netlists and is met at every
       corner (doc/datasheet.rst).
     - every row of signoff/bonra.toml; series rows of each drawn cell's configuration
   * - W2
     - Magic's resistive extraction puts 1e9 to 8e13 ohm between vss and the NMOS source
       and body nodes, and the netlist seemed unusable as written.
     - serious
     - Not a fault of the netlist. Those resistors lie in parallel with the metal paths:
       every node of every port's net reaches its port through resistors under 10 kohm, and
       deleting every resistor above 10 kohm moves NF at tt by 0.01 dB (10.48 to 10.50 dB on
       the old layouts). Setting them to 1 mohm, as the review's what-if did, joins the vss
       port straight to the finger sources and hides the wiring, which is why it read S21 of
       10.8 dB. Magic's netlist reaches the benches as written, with ``parasitics = "rc"``,
       and no netlist of the project's own or 'tool:' row is needed.
     - series bench (a net that reached its port only through such resistors would print
       its largest figure in kohms)
   * - W3
     - The README's main command stops with a make error before its table when a row is
       missed at tt.
     - minor
     - ``make typical`` prints its table whatever rows are missed, marked in the table, and
       fails only when a row could not be measured.
     - ``make typical`` on a clean clone
   * - H1
     - About 20 ohm in the stages' rail drops about 70 mV at 3.7 mA, off Mp1's Vsg, while
       the error amplifier senses vloc in lna_dac.
     - serious
     - As W1. The error amplifier now senses vloc at the Mp1 sources through Rsense and the
       vsense port of lna_core, which carries no current. The ratios bench prints the drop
       from the core's vloc port to the Mp1 sources: 0.6 mV at tt.
     - ratios bench, vloc_drop_v; loop bench (56 degrees or more at every corner)
   * - H2
     - The low-power mode has no code that holds its rows.
     - serious
     - Open, for the work that adds the modes.
     - mode table at the worst corners
   * - H3
     - At dac 15 and ss_hot the mirrors and the header run out of headroom.
     - serious
     - Open, for the work that adds the modes.
     - headroom figures per mode
   * - H4
     - A mode-change bench with a tone would take days per corner.
     - serious
     - Open, for the work that adds the modes.
     - mode-change bench
   * - H5
     - The loop cannot be opened on a flat extraction of the whole IP.
     - serious
     - Open, for the work that draws lna_dac and the whole IP. The loop of the present top
       level opens between the core's vsense port and the error amplifier's input.
     - loop bench on the flat netlist

Review of the wiring redraw
---------------------------

The design with lna_core, lna_gain and lna_buffer redrawn for their current was re-run on a
clean clone and probed with held-out runs on the resistive netlists (rows D1 to D5). Figures
come from ``signoff run signoff/bonra.toml`` with all four leaves extracted with resistance,
unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - CI was red by chance: at ff_hot the model bench's DC sweep returned 600 points
       instead of 625 when the operating point's ninth digit put the rounded stop 1 nV under
       start plus 24 steps.
     - serious
     - Every counted sweep is written by ``bonra.model.sweep_words`` with its stop half a step
       past the last point (doc/design_failures.rst, "Sweep count lost to rounding").
     - tests/test_sweep.py: ngspice returns 625 points at the centre values of that run, at
       values that round the other way, and 600 with the old stop; ``.ci/run`` on a clean
       clone
   * - D2
     - The probe behind W1 and W2 shorted Magic's parallel resistors and was optimistic.
     - correction
     - Closed by the layout: every NMOS row lies in its tap ring, and every leaf, lna_dac
       included, is simulated on its resistive netlist as Magic writes it.
     - every row of signoff/bonra.toml, with the four layout keys at ``parasitics = "rc"``
   * - D3
     - The top level's vloc and vss wiring has no resistance, while the header keeps
       0.15 to 0.18 V at ss_hot.
     - serious
     - lna_dac's header is drawn for its 6.5 mA: 0.14 ohm from the vdd port to its sources
       and 0.14 ohm from its drains to the vloc port, 1.8 mV in all. The top's wiring rows
       come with the whole IP's drawing, which stands in signoff/pending (bonra_lna_layout).
     - series rows of signoff/lna_dac.toml; header_vsd row (0.160 V at ss_hot with the
       header's worst finger behind its wiring)
   * - D4
     - Copies made with m have the right mismatch as a group, but units cannot mismatch each
       other, and gradients across an array are not in the models.
     - correction
     - The DACs are drawn as rows of units, each its own device in the extraction, every
       bit's units spread about the row's centre unit with a dummy at each end. With 1 um
       units the largest step erred by 0.52 LSB at three sigma; the units are now 2 by 2 um,
       and it errs by 0.22 LSB (mean 0.08, sigma 0.04).
     - dac_steps row of signoff/lna_dac.toml (20 fixed-seed samples at tt on the resistive
       netlist)
   * - D5
     - Supply power is 11.82 mW at tt against 12 mW.
     - minor
     - With lna_dac drawn the power is 11.85 mW at tt. The first draw gave 11.99 mW, because
       bbn, fbn and vbb left lna_dac behind the wire that carries their diodes' current
       (bbn 6 mV high); they now leave at their diodes (doc/design_failures.rst, "Bias
       outputs behind their current").
     - power row; ratios bench, inverter_ratio and gain_ratio rows (9.34 to 9.71 and 9.90
       to 9.96 over the six corners)

Review of the plan for lna_dac and the whole IP
-----------------------------------------------

The plan's steps for lna_dac and the whole IP were read by one reviewer (rows E1 to E5).
Figures come from ``signoff run signoff/bonra.toml`` with all four leaves extracted with
resistance, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - Separate wiring budgets add to 25 to 30 mV and leave the header near 0.12 V of Vsd at
       ss_hot, in triode.
     - serious
     - The header is drawn for its current (1.8 mV from the vdd port to the vloc port at
       6.5 mA), and a row holds its worst finger's Vsd at 0.15 V or more at every corner:
       0.160 V at ss_hot. The one budget from the vdd port to Mp1's sources, the vss rise
       included, comes with the whole IP.
     - header_vsd row; series rows of signoff/lna_dac.toml; bonra_lna_layout in
       signoff/pending
   * - E2
     - Mpd, Mpi and Mpg had fingers of 8 and 10 um and could not share one row; each mV
       between their sources moves the stages' current by about 1 %.
     - serious
     - All three have 8 um fingers (Mpi 920 um in 115, Mpg 432 um in 54, Mpd 128 um in 16),
       interleaved in one pattern drawn twice, as two rows mirrored about their centres with
       dummies at both ends, which keeps the block no wider than the header. They take vdd
       from a TopMetal1 strap that carries none of the header's current.
     - inverter_ratio and gain_ratio rows; dac_steps and replica_current rows of
       signoff/lna_dac.toml (replica current 0.570 to 0.636 mA at code 8)
   * - E3
     - The error amplifier took vrep at Rlp's end, upstream of the wire that carries the
       replica's 575 uA.
     - serious
     - lna_core has a vrsense port: Rrsense takes vrep at the first replica source strip on a
       line of its own, and Rlp in lna_dac runs from vrsense to the amplifier's input. The
       loop bench opens the loop at the same point as before.
     - ratios bench on the drawn IP (inverter ratio 9.66 at tt); loop row (55.6 degrees at
       ff_cold)
   * - E4
     - The function bench took 300 to 430 s a corner, three times the two-tone bench, and
       drawing lna_dac multiplies the devices.
     - serious
     - The function bench's tone was paced by breakpoints every 4 ps, after each of which
       ngspice restarts at a tenth of the step; it is now paced by the truncation error of a
       35 GHz sine on a capacitor of its own, 8,000 time points against 33,000, with the same
       gain within 0.001 dB. With lna_dac extracted the netlists hold four times the
       elements; the many-point benches factor with KLU, and every operating point is
       allowed 400 Newton iterations, where ngspice's 100 fell back to gmin stepping
       (doc/design_failures.rst, "Function bench paced by breakpoints" and "Run time with
       lna_dac extracted").
     - ``.ci/run`` on a clean clone with an empty HOME: green in 28 min 49 s on 8 cores;
       bench times in the README
   * - E5
     - lna_gain has no capacitor on vloc, so its signal current returns through the top's
       vloc wiring, which the simulations take as ideal.
     - serious
     - Open, for the whole IP's drawing (bonra_lna_layout in signoff/pending).
     - the whole drawn IP's S21 at ff_cold
   * - N1
     - NF read 0.23 dB low, because temp=16.85 gives 317 K in ngspice-45, and power was taken
       with 1.19 V on the pin.
     - serious
     - Noiseless source, VDD on the pin, circuit rebalanced (doc/design_failures.rst).
     - tests/test_noise.py; noise and startup benches; corner ss_hot_low_rc
