bonra datasheet
===============

bonra is an inductorless low-noise amplifier for 0.5 to 2.5 GHz on IHP SG13G2. It drives the
input of a mixer (150 fF in parallel with 1 kohm) with at least 11 dB of gain from a 50 ohm
port, from 1.14 to 1.32 V and from -20 to 85 C. It uses sg13_lv MOS, rsil and cap_cmim only,
so it needs no inductor.

The input stage is a current-reuse CMOS inverter (Mn1, Mp1) with gyrator-like active shunt
feedback. A source follower (Mf) returns the inverter's output x to the input through Rf and Cf,
and because the inverter's gain falls with frequency, the input looks like a series R-L branch
that tunes out the pad and gate capacitance. A resistor-loaded peaking gain stage (Mg) follows.
Its gate is AC-coupled from x and biased from a diode copy, and its source resistor is bypassed
by a capacitor with its zero near 1.6 GHz, so that it degenerates the low band more than the top
and its gain rises across the band. A source follower drives the mixer. The input stage and the gain stage's load sit on a local rail, vloc, behind a PMOS
header. A 1:10 replica of both stages is forced with the DAC current, and an error amplifier
copies the replica's rail onto vloc, so the stages draw ten times the DAC current whatever VDD
and temperature do. The gain stage and its replica take their share from a second output of
the same IDAC, so both stages' currents are set by mirrors and follow the code. The header keeps supply ripple off vloc. The technique follows M. de Souza,
*Digitally Controlled Low-Noise Amplifier for Adaptive Radio Applications* (doctoral thesis,
title translated from Portuguese), sections 2.3 and 3.3.

Block diagram
-------------

::

    vdd ───────────┬───────────────────────────────────────────┐ (buffer drain)
             [header Mh] ◄── EA ◄─ RC ─ vrep ◄── IDAC into replica (1:10)
                   vloc ──┬──────────────┐
    port ─ pad ─ rfin ─►[inverter Mn1/Mp1]─ x ─┤├─►[gain stage]─ g ─┤├─►[buffer]─► rfout ─ mixer
                   ▲                    │            ▲ vbg
                   └── Cf ─ Rf ─[follower Mf]◄─┤├─ x
    iref, dac[3:0], fb[2:0] ─► lna_dac: mirrors, DACs, vgp, vbg and vbb, EA, header

The top cell is bonra_lna (xschem/bonra_lna.sch). It holds lna_core (inverter, follower and
replica), lna_gain, lna_buffer and lna_dac (mirrors, DACs, bias and the error amplifier with the
header).

Ports and pin levels
--------------------

The levels are those of the operating point at tt (1.20 V, 27 C) with the codes at nominal, as the startup bench of ``signoff run signoff/bonra.toml`` settles them.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Use
   * - rfin
     - in
     - 0.62 V DC, self-biased
     - RF input. Connect it through a DC block. The pad (150 fF) is on this net.
   * - rfout
     - out
     - 0.36 V DC
     - RF output into the mixer. The mixer input must not draw DC current.
   * - vdd
     - supply
     - 1.14 to 1.32 V
     - Supply. The range holds at this pin.
   * - vss
     - supply
     - 0 V
     - Ground and substrate.
   * - iref
     - in
     - 50 uA sunk, near 0.42 V
     - Reference current, sunk into an NMOS diode inside the IP.
   * - dac0 to dac3
     - in
     - vdd or vss
     - Replica current code, dac3 the most significant bit.
   * - fb0 to fb2
     - in
     - vdd or vss
     - Follower bias code, fb2 the most significant bit.

Codes
-----

The codes are static pins, set once and never trimmed per corner. Every figure in this datasheet
is taken at the nominal codes: dac 8 (dac3 high, the others low) and fb 4 (fb2 high, the others
low).

.. list-table::
   :header-rows: 1

   * - Code
     - Nominal
     - One step
     - What it sets
   * - dac[3:0]
     - 8
     - 1/16 of the nominal current
     - The replica current, and so the current of the inverter and the gain stage (ten times
       the replica's). A higher code raises gain, IIP3 and power.
   * - fb[2:0]
     - 4
     - 1/8 of the nominal current
     - The follower's bias, and so the strength of the active feedback. It sets the real
       part of the input impedance and so S11.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.14 to 1.32 V
   * - Temperature
     - -20 to 85 C
   * - Reference current
     - 50 uA, sunk from iref
   * - Source
     - 50 ohm through a DC block, 150 fF of pad on rfin
   * - Load
     - 150 fF in parallel with 1 kohm to a node held at DC by the mixer

The corners of the sign-off are tt, ss_cold (ss, 1.14 V, -20 C, low rsil, high cap), ss_hot
(ss, 1.14 V, 85 C, high rsil, high cap), ff_cold (ff, 1.32 V, -20 C, low rsil, low cap),
ff_hot (ff, 1.32 V, 85 C, high rsil, low cap), ss_hot_bcs (ss, 1.14 V, 85 C, low rsil,
high cap) and ss_hot_low_rc (ss, 1.14 V, 85 C, low rsil, low cap), where NF is highest. Each
corner's supply is the voltage at the vdd pin.

Performance
-----------

Every row of the specification is met at every corner, with lna_core, lna_gain, lna_buffer and
lna_dac all extracted from their layouts with the resistance and capacitance of their wiring;
only the top level's wires between the cells are estimated capacitances. The figures below are
the worst over the seven corners from ``signoff run signoff/bonra.toml``. Gain into the mixer is
at least 11.91 dB from 0.5 to 2.5 GHz (ff_cold), S11 at most -7.81 dB (ss_hot), NF at 2.4 GHz
at most 4.97 dB (ss_hot_low_rc), ripple rejection at 10 MHz at least 28.7 dB (ss_hot) and the
S21 change over supply at most 0.78 dB (ss_hot). NF is taken from the input-referred noise
against a 50 ohm source at 290 K, whatever the corner's temperature. IIP3 at 2.4 GHz is at least
-9.86 dBm on the transistors (ss_cold) and -9.13 dBm on the model (ff_hot). The supply power is
11.78 mW at tt with 1.20 V on the vdd pin (11.81 mW on the schematic). The header keeps at least
0.164 V at its worst finger (ss_hot), and the stages draw 9.41 to 9.97 times their replicas'
current. Two rows of the project's own are missed: S21 spans up to 4.50 dB across the band
(ss_hot, limit 3 dB), and IIP3 at 0.9 GHz is -11.9 dBm at ff_hot (limit -10 dBm). Both stand in
signoff/pending. The stretch goal of -5 dBm for IIP3 is missed. At the crossing ss_cold_wcs
(ss, 1.14 V, -20 C, high rsil and cap), which CI does not run, IIP3 at 2.4 GHz on the
transistors is -10.37 dBm, under the project's -10 dBm (doc/crossings.rst); it stands in
signoff/pending too.

The table gives every row of the specification and the project's own rows at each corner. The
specification's mismatch rows run 20 fixed-seed samples at tt, and the project's own at every
corner. The power row is specified at tt only.

.. include:: performance.rst

Low band
--------

The input stage's gain falls across the band, because that makes its input inductive, and the
peaking gain stage takes back only part of it. The low band therefore carries more gain, and its
intercept is set by its output intercept less that gain. The window for the gain at 0.9 GHz at
each corner runs from 11 dB plus three sigma of the mismatch run (rows gain_mismatch_corners)
to the output intercept at 0.9 GHz plus 10 dB, which gives IIP3 of -10 dBm if the output
intercept is held. The figures come from the twotone_low, twotone and sparam benches of
``signoff run signoff/bonra.toml``, on the resistive netlists of every leaf.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at 0.9 GHz (dB)
     - OIP3 at 0.9 GHz (dBm)
     - Window (dB)
     - IIP3 at 0.9 GHz (dBm)
     - IIP3 at 2.4 GHz (dBm)
   * - tt
     - 15.9
     - 5.5
     - 11.4 to 15.5
     - -10.4
     - -9.4
   * - ss_cold
     - 14.2
     - 4.5
     - 11.4 to 14.5
     - -9.7
     - -9.9
   * - ss_hot
     - 18.3
     - 7.2
     - 11.4 to 17.2
     - -11.1
     - -8.9
   * - ff_cold
     - 13.3
     - 3.5
     - 11.3 to 13.5
     - -9.8
     - -9.7
   * - ff_hot
     - 17.2
     - 5.3
     - 11.4 to 15.3
     - -11.9
     - -9.6
   * - ss_hot_bcs
     - 16.2
     - 6.6
     - 11.4 to 16.6
     - -9.6
     - -8.3
   * - ss_hot_low_rc
     - 15.7
     - 6.5
     - 11.4 to 16.5
     - -9.2
     - -7.9

The input 1 dB compression point, from one tone stepped from -30 to -4 dBm at each frequency,
was taken before the rebalance for NF (Rb, Rbg, Cs, Rg, Mpg and the follower's mirror) and has
not been rerun since:

.. include:: compression.rst

Main curves
-----------

S21 into the mixer and S11 at the five corners and at ss_hot_low_rc:

.. image:: s21_s11.png

The gain of the input stage (x over rfin) and of the peaking gain stage (g over x):

.. image:: stage_gain.png

NF against frequency at the five corners and at ss_hot_low_rc, where it is highest:

.. image:: nf.png

The output spectrum of the two-tone run at tt (tones of -30 dBm at 2.40 and 2.42 GHz):

.. image:: twotone_spectrum.png

Gain and phase of the replica loop, opened at the error amplifier's sense input:

.. image:: loop.png

The plots are made by ``make plots`` (scripts/plots.py) from one ``signoff sim`` run of the
sparam, nodes, noise, noise_sweep, loop and twotone benches at the five corners and
ss_hot_low_rc, with every leaf extracted with the resistance of its wiring. Each plot names its bench and corners.

Layout
------

lna_core, lna_gain, lna_buffer and lna_dac are drawn, each by its own Magic script in layout/ on
one shared file of drawing procedures (layout/draw.tcl). The whole IP is not drawn yet, so the
top level's wires between the cells are estimated capacitances. Each drawn cell passes its own configuration of kind analog on its
resistive netlist, with zero DRC errors, an LVS match, one row on the cell alone and rows on the
series resistance of the nets that carry a stage's current or the RF signal. The area, the wiring
capacitance and the row below come from ``signoff run signoff/CELL.toml`` of each cell, and the
series table from ``make series_table`` (the series bench of each configuration at tt).

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Wiring (fF)
     - Row on the cell alone
   * - lna_core
     - 22055
     - 668
     - S11 at most -7 dB, -10.1 dB at ff_hot
   * - lna_gain
     - 9636
     - 211
     - gain rise from 0.5 to 2.4 GHz at least 0.5 dB, 1.43 dB at ss_cold
   * - lna_buffer
     - 2647
     - 143
     - gain at least -3.5 dB, -2.82 dB at ff_hot
   * - lna_dac
     - 166901
     - 5759
     - largest step of the replica current over dac codes 0 to 15 within 0.5 LSB at three
       sigma, 0.21 LSB at tt

Every change of metal level on those nets is an array of via cuts, every source and drain strip
reaches its lane through its own cuts, and the lanes are lifted onto straps on metal4, metal5 and
TopMetal1 that run to the cell's edge, where the ports are labelled. The series bench of each
configuration gives the resistance from each port to the terminals on its net, with the net's
current shared equally among them, the resistance to the farthest terminal, and the net's wiring
capacitance. The farthest terminal of rfin, x and the gate nets is the end of a bias resistor,
which carries no current. The replica's nets (vrep, sr, gr) are drawn at about ten times the
resistance of the stage's nets that they copy, so that the stages draw ten times the replica's
current (9.7 for the inverter and 9.9 for the gain stage at tt, from
``signoff sim signoff/bonra.toml ratios --corner tt``).

.. include:: series_resistance.rst

In lna_core, Mn1 and Mp1 share common-centroid rows with their replica units under Cp, with
the Mn1 gates contacted at both ends, and each MIM's bottom plate faces its lower-impedance
node. Rsense takes vloc from the Mp1 sources to the error amplifier through the vsense port, and
10.1 pF of MIM from vloc to vss returns the stages' RF current next to the rows. In lna_gain,
Cc's bottom plate is on x, the source lane rises to the Cs top plate along its length, and the
heads of Rg and Rs are lengthened with rows of contacts. In lna_buffer, Cb's bottom plate is on
g, the Mb gate strap rises to TopMetal1 along its length, and rfout leaves on a metal4 strap.

.. image:: lna_core_layout.png

.. image:: lna_gain_layout.png

.. image:: lna_buffer_layout.png

lna_dac (380.0 by 439.3 um, most of it MIM) holds the bias and the replica loop. The header Mh
runs along the north edge, the edge that will face the stages, with vloc leaving its drain lane
on a metal4 and metal5 strap and vdd reaching its sources from a TopMetal1 plate: 0.14 ohm on
each side, 1.8 mV at 6.5 mA. The mirrors that set the stages' current (Mpd, Mpi, Mpg) share one
interleaved pattern of equal 8 um fingers, drawn as two rows mirrored about their centres with
dummies at both ends, and take vdd from a strap that carries none of the header's current. The
error amplifier's pair and mirror are interleaved. The two current DACs are rows of 2 by 2 um
units, every bit's units spread about the row's centre unit with the fixed part and the
reference among them and a dummy at each end. The 19 MIMs stand in a grid, each within rule
MIM.g, joined to their columns on wide metal3 lines so that they decouple their bias nets at
RF. vbb, fbn and bbn leave their diodes on tracks that carry no current, and the error
amplifier takes vrep through vrsense, which carries none either. Every picture is at 2.3 pixels
per um.

.. image:: lna_dac_layout.png

Verilog-A model
---------------

model/bonra.va is a behavioural two-port for system simulation, compiled by OpenVAF. Its
input is a series R-L-C branch with shunt capacitance and conductance around the input's DC
level, and it carries a white input noise voltage and current. The input drives the x node
through a second-order section. Three nonlinear currents are taken from DC sweeps of the
transistors in the RF state: the inverter's current into x, the gain stage's drain current and
the rest of the current drawn from vloc, each a polynomial in the input and x. The gain stage
sees x through two fitted first-order high-passes, which stand for its coupling capacitor with
the bias resistor and for the divider with its gate. Each current returns to x through its own
transimpedance, fitted on sixteen real poles from 100 kHz to 10 GHz and one resonant pair shared
by the three paths, which follows the replica loop's peak near 8 MHz. This carries the 20 MHz
beat through vloc and the 4.8 GHz products back to the gain stage, where its cubic at the gate
mixes them with the tones. The output is the gain stage's cubic,
filtered by a second second-order section, behind an output resistance and capacitance.

The model bench (``python3 -m bonra.model``, bench model of signoff/bonra.toml) fits every
parameter at each corner with every leaf extracted, prints its largest fit error (at most
2.4 % in the run above, row model_fit), and then simulates the model on the sparam,
twotone and noise benches. In ``signoff run signoff/bonra.toml`` its IIP3 at 2.4 GHz is -9.13 dBm at ff_hot and -8.49 dBm at tt, against -9.61 dBm and -9.35 dBm from the short two-tone bench on the transistors there (row iip3_transistors); the settled two-tone record (doc/twotone_record.rst) was made with lna_dac from its schematic, before the gain stage and bias were rebalanced for NF, and is not rerun yet. Its
S21 at 2.4 GHz is within 0.20 dB of the transistors' at every corner. The fit holds from 0.3 to 6 GHz. Below 0.3 GHz the model keeps its in-band gain,
where the transistors roll off, and it has no reverse transmission.

The parameters at each corner, from ``make model_library`` (scripts/model_library.py), which
also writes model/bonra_corners.lib with one model card per corner:

.. include:: model_parameters.rst

To use the model in your own ngspice deck, compile it with ``make model`` and load the OSDI
file before the circuit is read. The model's ports are rfin, rfout and ground:

.. code-block:: spice

   * bonra model in a system deck
   .include model/bonra_corners.lib
   .control
   pre_osdi build/model/bonra.osdi
   .endc
   vsource source 0 dc 0 ac 1
   rsource source port 50
   cblock port rfin 100p
   cpad rfin 0 150f
   ndut rfin rfout 0 bonra_tt
   cmixer rfout 0 150f

An OSDI instance name must begin with N. The model holds rfin and rfout at their DC levels
through its own branches, so connect both through DC blocks or to nodes at those levels. Its
noise sources are active in .noise and .ac noise analyses and silent in transient.
