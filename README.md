# bonra

bonra is an inductorless low-noise amplifier from 0.5 to 2.5 GHz for the receive path of a multi-standard radio on IHP SG13G2. It is built from sg13_lv MOS, rsil and cap_cmim only, and works from 1.14 to 1.32 V and from -20 to 85 C. It gives at least 11 dB into a mixer input of 150 fF in parallel with 1 kohm.

The input stage is a current-reuse CMOS inverter with gyrator-like active shunt feedback. A source follower returns the inverter's output to the input through RF, and because the inverter's gain falls with frequency, the input looks like a series R-L branch that tunes out the pad and gate capacitance without a coil. A resistor-loaded gain stage with a bypassed source resistor lifts the top of the band, and a source follower drives the mixer. The input stage and the gain stage's load sit on a local rail (vloc) behind a PMOS header. A 1:10 replica of both stages is forced with the DAC current, and a five-transistor error amplifier copies the replica's rail onto vloc. The stages therefore draw ten times the DAC current whatever VDD and temperature do, and the header and its loop keep supply ripple off the rail. The technique follows M. de Souza, *Digitally Controlled Low-Noise Amplifier for Adaptive Radio Applications* (doctoral thesis, title translated from Portuguese), sections 2.3 and 3.3.

```
  vdd ───────────┬───────────────────────────────────────────┐ (buffer drain)
           [header Mh] ◄── EA ◄─ RC ─ vrep ◄── IDAC into replica (1:10)
                 vloc ──┬──────────────┐
  port ─ pad ─ rfin ─►[inverter Mn1/Mp1]─ x ─►[gain stage]─ g ─┤├─►[buffer]─► rfout ─ mixer
                 ▲                    │
                 └── Cf ─ RF ─[follower Mf]◄─┤├─ x
  iref, dac[3:0], fb[2:0] ─► lna_dac: mirrors, DACs, vgp and vbb, EA, header
```

## Results

Every figure below comes from `signoff run signoff/bonra.toml` on the schematic (xschem netlists, wire loads estimated), as the worst of the five corners, which are listed under Sign-off. No layout has been extracted yet, and no figure comes from the model yet.

| Row | Limit | Worst | Corner |
|---|---|---|---|
| S21 into the mixer, lowest from 0.5 to 2.5 GHz | at least 11 dB | 12.8 dB | ss_cold |
| S11, highest from 0.5 to 2.5 GHz | at most -7 dB | -7.7 dB | ss_hot |
| Rollett K, lowest from 10 MHz to 20 GHz | at least 1 | 50 | ff_hot |
| NF at 2.4 GHz | at most 5 dB | 4.12 dB | ss_hot |
| Ripple rejection, 10 MHz on VDD against S21 at 2.4 GHz | at least 26 dB | 29.5 dB | ss_hot |
| S21 change at 2.4 GHz over 1.14 to 1.32 V, codes untrimmed | at most 1 dB | 0.86 dB | ss_hot |
| Replica loop phase margin | at least 45 deg | 70 deg | ss_cold |
| Start-up to 10 mV of final | at most 10 us | 1.12 us | ss_hot |
| Supply power, reference excluded | at most 12 mW | 9.76 mW | tt |
| Gain of a -30 dBm tone after power-up (transient) | at least 11 dB | 13.0 dB (14.9 dB at tt) | ss_cold |
| S21 over 20 mismatch samples, mean less 3 sigma | at least 11 dB | 13.9 dB | tt |
| S11 over 20 mismatch samples, mean plus 3 sigma | at most -7 dB | -9.6 dB | tt |
| Settled start-up state against the operating point (own row) | at most 10 mV | 0.0005 mV | ff_cold |
| IIP3 at 2.4 GHz, model | at least -10 dBm | not built | |
| Model against transistors, S21 at 2.4 GHz | at most 0.5 dB | not built | |

signoff/pending lists what is not met or not built yet, with the reason for each.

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

You need the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk), ngspice, xschem and `signoff` on PATH. To build and run every bench at the typical corner, which is the main job:

    python3 -m pip install numpy scipy scikit-rf pytest matplotlib && make typical

To pass the tests as CI does (it installs what it uses, then runs `make test`):

    bash .ci/run

`make` netlists the schematics into build/xschem. `make test` runs pytest on the measurement code, `signoff run` on each configuration in signoff/, and prints signoff/pending.

## Sign-off

The project's sign-off is the `signoff` command, which the project needs installed. It runs the benches at each corner, holds every figure to the limits in signoff/bonra.limits.toml (an exact copy of the locked limits), plants the faults and checks the lock. Its last line is its verdict, and only SIGNOFF PASS is signed off. While items stand in signoff/pending, the verdict is SIGNOFF OPEN at best.

| Corner | Process | VDD | Temperature | rsil | cap_cmim |
|---|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typical | typical |
| ss_cold | ss | 1.14 V | -20 C | bcs | wcs |
| ss_hot | ss | 1.14 V | 85 C | wcs | wcs |
| ff_cold | ff | 1.32 V | -20 C | bcs | bcs |
| ff_hot | ff | 1.32 V | 85 C | wcs | bcs |

Besides the specification's rows, the configuration holds one row of the project's own: after start-up from zero, every watched node must lie within 10 mV of its operating point, so that a latched rail cannot pass as a settled one. The planted fault ea_inputs_swapped (tests/faults/) swaps the error amplifier's inputs and must fail the typical function row.

## Benches

Every bench is a plain ngspice deck in benches/ that includes the netlist of bonra_lna and the board fixture (benches/board.inc). The port has 50 ohm, a 100 pF DC block and 150 fF of pad. VDD comes through 1 ohm, and iref from a source with 1 Mohm and 1 pF across it. The run times are the "Total elapsed time" line of each bench's run.log at tt, on one ngspice thread, from `make typical`.

| Bench | Analysis | Figures | Run time at tt |
|---|---|---|---|
| sparam | .sp from 10 MHz to 20 GHz in 10 MHz steps, Touchstone read by bonra.sparam | s21_min_db, s11_max_db, k_min | 0.9 s |
| noise | .noise at 2.4 GHz, source resistor at 290 K, shares by bonra.noise | nf_db | 0.4 s |
| ripple | .ac at 10 MHz on VDD, then 2.4 GHz on the port | rejection_db | 0.4 s |
| supply | .ac at 2.4 GHz with VDD at 1.14, 1.20, 1.26 and 1.32 V | s21_change_db | 0.6 s |
| loop | .ac with the loop opened at vsense on build/xschem/bonra_lna_loop.spice | phase_margin_deg | 0.4 s |
| startup | .tran 20 us from zero with uic, VDD ramped in 1 us | settle_us, supply_mw, state_error_mv | 2.3 s |
| function | .tran from zero, -30 dBm tone at 2.4 GHz from 5 us | gain_db | 58 s |

S21 into the mixer is 2 Z21 / (Z11 + 50) of the two-port that holds the mixer load, and K comes from the same two-port. The loop bench runs on a netlist that `scripts/open_loop.awk` derives from the shipped bonra_lna, so it always measures the top level that ships.

## Files

| Folder | Contents |
|---|---|
| xschem/ | one schematic and symbol per cell: lna_core, lna_gain, lna_buffer, lna_dac and the top level bonra_lna |
| benches/ | ngspice decks and the board fixture |
| bonra/ | Python measurement code (S-parameter figures, noise shares) |
| tests/ | pytest cases, with inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the configuration, the locked limits copy and the pending list |
| scripts/ | the loop-opening netlist filter |
| doc/ | design review table and design failure notes |
