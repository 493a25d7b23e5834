# bonra

bonra is an inductorless low-noise amplifier from 0.5 to 2.5 GHz for the receive path of a multi-standard radio on IHP SG13G2. It is built from sg13_lv MOS, rsil and cap_cmim only, and works from 1.14 to 1.32 V and from -20 to 85 C. It gives at least 11 dB into a mixer input of 150 fF in parallel with 1 kohm.

The input stage is a current-reuse CMOS inverter with gyrator-like active shunt feedback. A source follower returns the inverter's output to the input through RF, and because the inverter's gain falls with frequency, the input looks like a series R-L branch that tunes out the pad and gate capacitance without a coil. A resistor-loaded peaking gain stage follows. Its gate is AC-coupled from the inverter's output and biased from a diode copy, and its source resistor is bypassed by a capacitor whose zero sits near 1.6 GHz, so the stage degenerates the low band more than the top and its gain rises across the band. A source follower drives the mixer. The input stage and the gain stage's load sit on a local rail (vloc) behind a PMOS header. A 1:10 replica of both stages is forced with the DAC current, and a five-transistor error amplifier copies the replica's rail onto vloc. The gain stage and its replica take their share from a second output of the same DAC, through the diode that biases the gain stage. The stages therefore draw ten times the DAC current whatever VDD and temperature do, and the header and its loop keep supply ripple off the rail. The technique follows M. de Souza, *Digitally Controlled Low-Noise Amplifier for Adaptive Radio Applications* (doctoral thesis, title translated from Portuguese), sections 2.3 and 3.3.

```
  vdd ───────────┬───────────────────────────────────────────┐ (buffer drain)
           [header Mh] ◄── EA ◄─ RC ─ vrep ◄── IDAC into replica (1:10)
                 vloc ──┬──────────────┐
  port ─ pad ─ rfin ─►[inverter Mn1/Mp1]─ x ─┤├─►[gain stage]─ g ─┤├─►[buffer]─► rfout ─ mixer
                 ▲                    │            ▲ vbg
                 └── Cf ─ RF ─[follower Mf]◄─┤├─ x
  iref, dac[3:0], fb[2:0] ─► lna_dac: mirrors, DACs, vgp, vbg and vbb, EA, header
```

## Results

Every figure below comes from `signoff run signoff/bonra.toml`, with lna_core, lna_gain, lna_buffer and lna_dac all extracted from their Magic layouts with the resistance and capacitance of their wiring (resistive netlists); only the top level's wires between the cells are estimated capacitances. Each is the worst of the seven corners listed under Sign-off. The model rows come from the Verilog-A model fitted to those transistors at the same corner, the others from the transistors. doc/datasheet.rst gives every row at each corner.

| Row | Limit | Worst | Corner |
|---|---|---|---|
| S21 into the mixer, lowest from 0.5 to 2.5 GHz | at least 11 dB | 11.91 dB | ff_cold |
| S11, highest from 0.5 to 2.5 GHz | at most -7 dB | -7.81 dB | ss_hot |
| Rollett K, lowest from 10 MHz to 20 GHz | at least 1 | 82 | ss_hot |
| NF at 2.4 GHz | at most 5 dB | 4.97 dB | ss_hot_low_rc |
| Ripple rejection, 10 MHz on VDD against S21 at 2.4 GHz | at least 26 dB | 28.7 dB | ss_hot |
| S21 change at 2.4 GHz over 1.14 to 1.32 V, codes untrimmed | at most 1 dB | 0.78 dB | ss_hot |
| Replica loop phase margin | at least 45 deg | 53.9 deg | ff_cold |
| Start-up to 10 mV of final | at most 10 us | 1.46 us | ss_hot |
| Supply power, reference excluded, 1.20 V on the vdd pin | at most 12 mW | 11.78 mW (11.81 mW on the schematic) | tt |
| Gain of a -30 dBm tone after power-up (transient) | at least 11 dB | 12.1 dB (13.6 dB at tt) | ff_cold |
| S21 over 20 mismatch samples, mean less 3 sigma | at least 11 dB | 13.0 dB | tt |
| S11 over 20 mismatch samples, mean plus 3 sigma | at most -7 dB | -9.78 dB | tt |
| IIP3 at 2.4 GHz, model | at least -10 dBm | -9.13 dBm | ff_hot |
| IIP3 at 2.4 GHz, model, stretch (printed, not gating) | at least -5 dBm | -9.13 dBm, missed | ff_hot |
| Model against transistors, S21 at 2.4 GHz | at most 0.5 dB | 0.20 dB | ss_hot |
| Settled start-up state against the operating point (own row) | at most 10 mV | 0.07 mV | ss_cold |
| IIP3 at 2.4 GHz on transistors, CI bench (own row) | at least -10 dBm | -9.86 dBm | ss_cold |
| S21 flatness, highest less lowest from 0.5 to 2.5 GHz (own row) | at most 3 dB | 4.50 dB, missed | ss_hot |
| IIP3 at 0.9 GHz on transistors (own row) | at least -10 dBm | -11.9 dBm, missed | ff_hot |
| S21 over 20 mismatch samples at every corner, mean less 3 sigma (own row) | at least 11 dB | 11.59 dB | ff_cold |
| S11 over 20 mismatch samples at every corner, mean plus 3 sigma (own row) | at most -7 dB | -7.31 dB | ss_hot |
| Header Vsd at its worst finger (own row) | at least 0.15 V | 0.164 V | ss_hot |
| Inverter current over its replica's (own row) | 9 to 11 | 9.41 | ss_hot |
| Gain stage current over its replica's (own row) | 9 to 11 | 9.90 | ss_hot |
| Largest relative error of the model's fits (own row) | at most 0.05 | 0.024 | ss_hot |

The verdict is SIGNOFF OPEN: the flatness and low-band intercept rows are missed and stand in signoff/pending with their best figures, with the whole IP's drawing, which is not built yet; doc/design_failures.rst records the attempts, what drawing lna_dac cost ("Margins with lna_dac drawn") and how NF and power were brought under their limits once NF was taken against a source truly at 290 K and power with 1.20 V on the pin ("Noise figure read against a 317 K source"). The crossings of the specification's ranges, run once outside CI by `make crossings`, are in doc/crossings.rst, where IIP3 at 2.4 GHz on the transistors misses the project's -10 dBm at ss_cold_wcs (-10.37 dBm, listed in signoff/pending), the settled two-tone record of `make twotone` in doc/twotone_record.rst, and the compression points of `make compression` in doc/compression.rst. The drawn core passes `signoff run signoff/lna_core.toml` with S11 of -10.1 dB at ff_hot with the core alone, the drawn gain stage passes `signoff run signoff/lna_gain.toml` with a gain rise of 1.43 dB at ss_cold, the drawn buffer passes `signoff run signoff/lna_buffer.toml` with a gain of -2.82 dB at ff_hot, and the drawn bias and loop block passes `signoff run signoff/lna_dac.toml` with its largest DAC step 0.21 LSB off at three sigma, each on its resistive netlist, with no DRC error, an LVS match, and every net that carries a stage's current or the RF signal within its series resistance row (doc/series_resistance.rst). signoff/pending lists what is not met or not built yet, with the reason for each.

## Model

model/bonra.va is a Verilog-A two-port for system simulation, compiled by OpenVAF into build/model/bonra.osdi. The model bench fits it at every corner from DC sweeps in the RF state and AC sweeps of the transistors, with the core extracted, and model/bonra_corners.lib holds one model card per corner. doc/datasheet.rst describes its equations, lists its parameters and shows how to use it in an ngspice deck.

## Ports

| Port | Direction | Use |
|---|---|---|
| rfin | in | RF input, through the board's DC block, with the pad on it |
| rfout | out | RF output into the mixer (150 fF and 1 kohm), DC near 0.37 V |
| vdd, vss | supply | 1.14 to 1.32 V |
| iref | in | 50 uA sunk into the IP from the bench |
| dac0 to dac3 | in | replica current code, tied to vdd or vss, 8 is nominal, each step 1/16 of nominal |
| fb0 to fb2 | in | follower bias code, tied to vdd or vss, 4 is nominal, each step 1/8 of nominal |

The codes are static pins, set once at typical and never trimmed per corner. The bench ties dac3 and fb2 to vdd and the other code pins to vss.

## Setting up

You need the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk), ngspice, OpenVAF, xschem, Magic, netgen, KLayout and `signoff` on PATH. To build and run every bench at the typical corner, which is the main job:

    python3 -m pip install numpy scipy scikit-rf pytest matplotlib && make typical

To pass the tests as CI does (it installs what it uses, then runs `make test`):

    bash .ci/run

`make` netlists the schematics into build/xschem and draws lna_core, lna_gain, lna_buffer and lna_dac into build/layout/CELL.gds. `make typical` ends with one table of every row at tt. `make test` runs pytest on the measurement code, `signoff run` on each configuration in signoff/, and prints signoff/pending. `make` also compiles the Verilog-A model into build/model/bonra.osdi. `make twotone`, `make compression` and `make crossings` run the longer records outside CI and rewrite doc/twotone_record.rst, doc/compression.rst and doc/crossings.rst. `make plots` redraws the datasheet's curves, `make model_library` refits the model at every corner and rewrites model/bonra_corners.lib and doc/model_parameters.rst, and `python3 scripts/datasheet_table.py` rewrites the datasheet's table from the last `signoff run`. `make layout_png` redraws the layout pictures (doc/lna_core_layout.png, doc/lna_gain_layout.png, doc/lna_buffer_layout.png and doc/lna_dac_layout.png) from the GDS, every block at one scale of 2.3 pixels per um, and `make series_table` rewrites doc/series_resistance.rst from each drawn cell's series bench. `make typical` prints its table even when rows are missed, and fails only when a row could not be measured.

## Sign-off

The project's sign-off is the `signoff` command, which the project needs installed. It runs the benches at each corner, holds every figure to the limits in signoff/bonra.limits.toml (an exact copy of the locked limits), plants the faults and checks the lock. Its last line is its verdict, and only SIGNOFF PASS is signed off. While items stand in signoff/pending, the verdict is SIGNOFF OPEN at best.

| Corner | Process | VDD | Temperature | rsil | cap_cmim |
|---|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typical | typical |
| ss_cold | ss | 1.14 V | -20 C | bcs | wcs |
| ss_hot | ss | 1.14 V | 85 C | wcs | wcs |
| ff_cold | ff | 1.32 V | -20 C | bcs | bcs |
| ff_hot | ff | 1.32 V | 85 C | wcs | bcs |
| ss_hot_bcs | ss | 1.14 V | 85 C | bcs | wcs |
| ss_hot_low_rc | ss | 1.14 V | 85 C | bcs | bcs |

The first five corners are the locked ones. ss_hot_bcs and ss_hot_low_rc are crossings that the project keeps as corners of their own, because NF is highest there, with ss_hot_low_rc the worse of the two. Every corner's VDD is applied at the vdd pin, where the specification sets the supply range.

signoff/bonra.toml holds every row of the specification and rows of the project's own: the start-up state, IIP3 on transistors at 2.4 and 0.9 GHz, the flatness of S21 across the band, S21 and S11 over 20 mismatch samples at every corner, the header's Vsd at its worst finger (at least 0.15 V, so that it stays in saturation), each stage's main-to-replica current ratio (9 to 11, the 1:10 scaling within 10 %), and the model's fit error. After start-up from zero, every watched node must lie within 10 mV of its operating point, so that a latched rail cannot pass as a settled one. IIP3 on transistors, from the short two-tone bench, must be at least -10 dBm at every corner, the specification's limit for the model. lna_core, lna_gain, lna_buffer and lna_dac have their layout keys there with `parasitics = "rc"`, so every row runs on Magic's resistive extraction of all four leaves; only the top level's wires between them are still estimated capacitances. Magic also writes resistors of 1e4 to 1e13 ohm through the substrate between nodes of vss and the NMOS bodies. They lie in parallel with the metal paths, and deleting them moves NF by 0.01 dB, so the netlists are simulated as Magic writes them. The planted fault ea_inputs_swapped (tests/faults/) swaps the error amplifier's inputs in lna_dac's schematic and layout alike and must fail the typical function row. The planted fault source_resistor_wide draws the gain stage's source resistor 20 um wide instead of 5 um in the lna_gain layout, a quarter of its resistance, and must fail the model's IIP3 row (the fault run of `signoff run signoff/bonra.toml` gives -13.2 dBm at ff_hot).

signoff/lna_core.toml is a configuration of kind analog for the drawn core alone, at tt, ss_cold and ff_hot. It requires zero DRC errors in the kit's KLayout deck and an LVS match in netgen, and holds one row of its own: S11 at most -7 dB from 0.5 to 2.5 GHz with the core extracted, driven from the port and loaded by lna_gain, with lna_dac for bias (benches/core.sp). Every analog configuration extracts its cell with resistance, and its series bench (`python3 -m bonra.series`) prints the resistance from each port to the terminals on its net: the mean drop when the net's current is shared equally among its transistor gates, sources and drains, resistor ends and capacitor plates, the drop to the farthest terminal, and the net's wiring capacitance. Rows hold rfin and x to 2 ohm and vloc and vss to 1 ohm in lna_core, g to 2 ohm and vloc and vss to 1 ohm in lna_gain, and rfout and vdd to 2 ohm and vss to 1 ohm in lna_buffer. The planted fault replica_source_on_vloc moves the first source strip of each replica PMOS group onto vloc and must fail LVS.

signoff/lna_dac.toml judges the drawn bias and loop block alone at tt, ss_cold and ff_hot, with DRC, LVS and its resistive netlist. Its series rows hold the header's paths: at most 0.6 ohm from the vdd port to the header's sources and from the vloc port to its drains, with the header's current shared among its fingers, and 1 ohm on vss. Its own row is one that the DAC's matching decides: the replica current over dac codes 0 to 15, with vrep held 0.3 V below vdd and 6.5 mA drawn from vloc (benches/dac.sp, read by bonra.steps), must step by its mean step within 0.5 of a step at every code, as the mean plus three sigma over 20 fixed-seed mismatch samples of the drawn units at tt. A second row holds the replica current at code 8 between 0.5 and 0.7 mA. The planted fault dac_unit_on_bit2 draws one unit of bit 3 on bit 2's drain bus and must fail LVS.

signoff/lna_buffer.toml judges the drawn buffer alone in the same way and at the same corners. Its one row asks for a gain from g to rfout of at least -3.5 dB from 0.5 to 2.5 GHz with the buffer extracted, driven through the gain stage's 100 ohm load resistor and loaded by the mixer, with lna_dac for bias (benches/buffer.sp). The run also prints the buffer's area and wiring capacitance. The planted fault sink_gate_on_vss drops a via where a vss tie crosses the Mbs gate strap, which shorts bbn to vss, and must fail LVS.

signoff/lna_gain.toml judges the drawn gain stage alone in the same way and at the same corners. Its one row asks for the peaking that the stage is drawn for: the gain from x to g at 2.4 GHz must be at least 0.5 dB above that at 0.5 GHz, with the stage extracted, x driven through 100 ohm at 0.55 V as by the input stage, g loaded by lna_buffer into the mixer, and lna_dac for bias (benches/gain.sp). Rg returns to vdd in that bench. The bench also prints the gain at 2.4 GHz and the lowest gain in the band. The planted fault cc_plates_swapped takes x from the Cc top plate and puts the bottom plate on gb, and must fail LVS.

## Layout

Each drawn block has its own Magic script in layout/, which draws it with the kit's device generators and wires of its own, from one table of sizes at its top. That table must match the block's schematic (LVS names any difference). The scripts share the drawing procedures in layout/draw.tcl: rectangles, via stacks and via arrays sized by resistance, via rungs that join a strap to the metals below it piece by piece, port and net labels, transistor rows with their metal3 lanes and tap ring, resistor banks with lengthened, contacted heads, and pads.

Every net that carries a stage's current or the RF signal is drawn for it. A single via1 to via4 cut is 9 ohm in the kit's extraction rules, so every change of level is an array of cuts, every source and drain strip reaches its lane through its own cuts, and the lanes are lifted onto straps on metal4, metal5 and TopMetal1 along their length. Each port is labelled on its strap at the cell's edge, where the level above joins it. Magic joins a via area to its metals at a single node, so long straps are joined by rungs of short via areas rather than by one long one. doc/series_resistance.rst gives each net's resistance from its port. The farthest terminal of rfin, x and the gate nets is the end of a bias resistor, which carries no current.

In lna_core, Mn1 and Mn1r share one common-centroid row of 5 um fingers (4, 1, 12, 1, 4), with the Mn1 gates contacted at both ends, and Mp1 and Mp1r share the next (10, 2, 20, 2, 10) in one n-well on vloc. The rows stand under Cp against the gap that holds Rf. Mp1 sits directly below Cp and reaches its top plate through five stacks, Mn1 is level with the foot of Cf and joins its bottom plate across the gap, and Mf and Mfs sit above Cg. Rsense takes vloc from the Mp1 source lane to the vsense port, so that the error amplifier holds vloc where the inverter draws it. Cdec1 to Cdec4 (10.1 pF from vloc to vss) cover the bias resistors and return the stages' RF current next to the rows. The replica gain stage (Mgr, Rgr, Rsr) lies under Cdec2, with rows of contacts at both ends of Rgr and Rsr, so that its wiring is about ten times that of the stage it copies. Each MIM's bottom plate, which carries more parasitic, faces its lower-impedance node: rfin for Cp and Cf, x for Cg and vss for Cdec. Cf is two 84 by 42 um devices, because one MIM may not exceed 5625 um2. The cell is 149.0 by 148.0 um.

![lna_core layout](doc/lna_core_layout.png)

The extraction puts 134 fF of wiring and plate parasitic on rfin, 95 fF on x and 38 fF on gp. The top level's wire loads cover only the wiring between cells, at 0.07 fF/um for a 0.5 um Metal3 line in Magic's extraction: 10 fF from the pad to rfin (150 um), 10 fF on x (150 um to the gain stage), 6 fF on g (80 um to the buffer), 7 fF on rfout (100 um to the IP's edge) and 50 fF on vloc (700 um from lna_dac to the core and the gain stage). They are estimates until the whole IP is drawn.

In lna_gain, Cc sits on the left, Rg stands beside it as one 67.5 um strip (95 ohm), and the Mg row of 50 fingers of 5.5 um lies under Cs, with Rs beside the row. Both heads of Rg and Rs are lengthened with rows of poly contacts and via1 arrays, Rs's less than Rg's, because their resistance adds to the 20 ohm of degeneration. The source lane rises along its whole length to TopMetal1 and meets the Cs top plate past the end of the row, and vss runs on metal5 from the foot of Rs to the Cs bottom plate. The gate strap widens into a metal2 and metal3 band over the ring and rises above Rg to TopMetal1 into the Cc top plate. x leaves on metal5 at the left edge, g and vloc on metal4 at the bottom and top edges, and vss on metal5 and vbg on metal3 at the bottom edge. Cc's bottom plate faces x. Labels on the source lane and the gate strap keep the names s and gb in the extracted netlist, so that benches can probe v(xdut.xgain.s). The cell is 120.4 by 80.0 um.

![lna_gain layout](doc/lna_gain_layout.png)

The extraction puts 66 fF of wiring on g, mostly between the interleaved source and drain strips of Mg, 86 fF on s and 45 fF on gb.

In lna_buffer, Mb and Mbs share one row of 5 um fingers under Cb, with rfout on the middle lane between them. The Mb gate strap rises along its whole 24 um to TopMetal1 and runs into the Cb top plate on a strap as wide. vdd is strapped on metal4 and metal5 along its lane and leaves at the left edge, rfout on metal4 to the right edge, and vss on a metal3 to metal5 fill to the bottom edge, with two columns of via2 cuts on every Mbs source strip. The lanes stand 0.65 um apart, and the vdd and vss straps keep back from rfout, to hold rfout's capacitance. Rbb is three 28 um strips beside Cb. Cb's bottom plate faces g, which leaves at the top edge on Metal5. The cell is 48.2 by 54.9 um.

![lna_buffer layout](doc/lna_buffer_layout.png)

The extraction puts 66 fF of wiring on rfout, mostly to vdd between the neighbouring Metal1 strips of Mb's own fingers and to vss, and 39 fF on bg.

lna_dac holds the bias and the replica loop. The header Mh, 300 fingers of 10 um at 0.4 um, runs along the north edge, the edge that will face the stages; vloc leaves its drain lane on a metal4 and metal5 strap to the port on that edge, vdd reaches its source lane from a TopMetal1 plate over the row, and its gate strap drops onto an hg rail on TopMetal1 every 20 um. Under it, the mirrors that set the stages' current, Mpd, Mpi and Mpg, share two rows of one interleaved pattern of equal 8 um fingers (Mpd 16, Mpi 115, Mpg 52, as in the schematic) with dummies at both ends, and take vdd from a TopMetal1 strap on the west edge that carries none of the header's current. The error amplifier's pair (Me1, Me2) and its mirror (Me3, Me4) are interleaved in two rows beside them. The 19 MIMs stand in a grid of four rows (Cloc in five, Clp and Cvbb in four, Cc in two, each within rule MIM.g), their bottom plates joined into the vss plate and their top plates dropped onto metal3 lines as wide as the row allows, which reach a channel of metal4 columns along the east edge. Along the south edge lie the two current DACs, each one row of 2 by 2 um units with every bit's units spread about the row's centre unit, the fixed part and the reference among them and a dummy at each end, then the n-channel and p-channel bias rows, with Rlp, Rdrop and Rsd west of them on heads lengthened with rows of contacts. vbb, fbn and bbn leave their diodes on tracks of their own that carry no current, to the columns that hold their MIMs and ports, and vrep and vrsense reach the loop on separate lines, vrsense carrying no current. The cell is 380.0 by 439.3 um, 0.167 mm2, most of it MIM.

![lna_dac layout](doc/lna_dac_layout.png)

## Benches

Every bench is a plain ngspice deck in benches/ that includes the netlist of bonra_lna and the board fixture (benches/board.inc). The port has 50 ohm, a 100 pF DC block and 150 fF of pad. VDD is applied at the vdd pin, and iref from a source with 1 Mohm and 1 pF across it. The run times are the "Total elapsed time" line of each bench's run.log at tt, on one ngspice thread with every leaf's resistive netlist, eight benches at a time, from the `signoff run` of `.ci/run` on a clean clone at the commit before the function bench's tone was cut to 20 ns and the low-band two-tone step raised to 20 ps (each about a third shorter since, with the same figures within 0.005 dB at ff_hot). Before lna_dac was drawn, the function bench took 311 s and the two-tone bench 148 s at tt; with lna_dac extracted and ngspice's default solver they took 726 and 868 s, and KLU and 400 Newton iterations per operating point (doc/design_failures.rst, "Run time with lna_dac extracted") brought them to the figures below.

| Bench | Analysis | Figures | Run time at tt |
|---|---|---|---|
| sparam | .sp from 10 MHz to 20 GHz in 10 MHz steps, Touchstone read by bonra.sparam | s21_min_db, s11_max_db, k_min, s21_flatness_db | 19.6 s |
| noise | .noise at 2.4 GHz with a noiseless source resistor, NF from the input-referred noise against 4kTR at 290 K, and each device's share, by bonra.noise | nf_db | 11.4 s |
| ripple | .ac at 10 MHz on VDD, then 2.4 GHz on the port | rejection_db | 14.3 s |
| supply | .ac at 2.4 GHz with VDD at 1.14, 1.20, 1.26 and 1.32 V | s21_change_db | 72.5 s |
| loop | .ac with the loop opened between the core's vsense port and the error amplifier on build/xschem/bonra_lna_loop.spice | phase_margin_deg | 30.2 s |
| startup | .tran 20 us from zero with uic, VDD ramped in 1 us | settle_us, supply_mw, state_error_mv | 57.0 s |
| function | .tran from zero, -30 dBm tone at 2.4 GHz from 5 us, steps held near 4 ps under the tone by the truncation error of a 35 GHz sine on a capacitor of its own | gain_db | 316 s |
| twotone | .tran 60 ns at 4 ps steps from the operating point, tones of -30 dBm at 2.40 and 2.42 GHz, read by bonra.twotone from 10 to 60 ns | iip3_dbm | 373 s |
| twotone_low | the same with tones at 0.90 and 0.92 GHz and 20 ps steps | iip3_dbm | 156 s |
| twotone_long | the same for 130 ns at 2 ps steps, read from 30 to 130 ns, run by `make twotone` only | iip3_dbm | |
| model | command bench `python3 -m bonra.model`: DC and AC sweeps of the transistors, the fit, then the model on the sparam, twotone and noise benches | iip3_dbm, s21_error_db, fit_error | |
| noise_sweep | .noise from 0.1 to 6 GHz, for the datasheet only | nf_2g4_db | |
| nodes | .ac from 0.5 to 2.5 GHz, gain into rfin and of each stage, for the datasheet only | stage_x_2g4_db and the like | |
| ratios | command bench `python3 -m bonra.ratios`: operating point, each stage's main and replica current summed over its fingers, and the headroom of the stages | inverter_ratio, gain_ratio, header_vsd_v, vloc_drop_v | |
| compression | command bench `python3 -m bonra.compression`: one tone stepped from -30 to -4 dBm at 0.9 and 2.4 GHz, one transient each, run by `make compression` only | p1db_0g9_dbm, p1db_2g4_dbm | |
| core | .ac of lna_core alone from 0.5 to 2.5 GHz, in signoff/lna_core.toml | s11_max_db | 1.6 s |
| buffer | .ac of lna_buffer alone from 0.5 to 2.5 GHz, in signoff/lna_buffer.toml | buffer_gain_db | 2.3 s |
| dac | operating points of lna_dac alone at dac codes 0 to 15, vrep held 0.3 V below vdd and 6.5 mA drawn from vloc, read by bonra.steps, in signoff/lna_dac.toml | step_error_lsb, replica_ma | |
| gain | .ac of lna_gain alone from 0.5 to 2.5 GHz, in signoff/lna_gain.toml | gain_rise_db, gain_2g4_db, gain_min_db | 1.5 s |
| series | command bench `python3 -m bonra.series CELL NET ...` on the cell's resistive netlist, in each drawn cell's configuration | NET_ohm, NET_max_ohm, NET_terminals, NET_wiring_ff | |

S21 into the mixer is 2 Z21 / (Z11 + 50) of the two-port that holds the mixer load, and K comes from the same two-port. The loop bench runs on a netlist that `scripts/open_loop.awk` derives from the shipped bonra_lna, so it always measures the top level that ships. bonra.twotone takes each tone and both third-order products on their exact bins over a whole number of beat periods, and refers IIP3 to the available power of one tone with the worse product.

## Files

| Folder | Contents |
|---|---|
| xschem/ | one schematic and symbol per cell: lna_core, lna_gain, lna_buffer, lna_dac and the top level bonra_lna |
| layout/ | the Magic scripts that draw lna_core, lna_gain, lna_buffer and lna_dac, and their shared drawing procedures |
| benches/ | ngspice decks and the board fixture |
| bonra/ | Python measurement code (S-parameter figures, noise shares, two-tone intercept, compression, replica ratios, series resistance of drawn nets) and the model fit |
| model/ | the Verilog-A model and its generated model cards, one per corner |
| tests/ | pytest cases, with inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the configurations, the locked limits copy and the pending list |
| scripts/ | the loop-opening netlist filter, the two-tone and crossing records, the datasheet's plots, tables and model cards, the series resistance table, and the layout pictures |
| doc/ | the datasheet with its plots and tables, design review table, design failure notes, the two-tone and crossing records |
