bonra datasheet
===============

bonra is an inductorless low-noise amplifier for 0.5 to 2.5 GHz on IHP SG13G2. It drives the
input of a mixer (150 fF in parallel with 1 kohm) with at least 11 dB of gain from a 50 ohm
port, from 1.14 to 1.32 V and from -20 to 85 C. It uses sg13_lv MOS, rsil and cap_cmim only,
so it needs no inductor and no thick metal.

The input stage is a current-reuse CMOS inverter (Mn1, Mp1) with gyrator-like active shunt
feedback. A source follower (Mf) returns the inverter's output x to the input through Rf and Cf,
and because the inverter's gain falls with frequency, the input looks like a series R-L branch
that tunes out the pad and gate capacitance. A resistor-loaded gain stage (Mg) follows, with a
source resistor that its capacitor bypasses only near 5 GHz, and a source follower drives the
mixer. The input stage and the gain stage's load sit on a local rail, vloc, behind a PMOS
header. A 1:10 replica of both stages is forced with the DAC current, and an error amplifier
copies the replica's rail onto vloc, so the stages draw ten times the DAC current whatever VDD
and temperature do. The header keeps supply ripple off vloc. The technique follows M. de Souza,
*Digitally Controlled Low-Noise Amplifier for Adaptive Radio Applications* (doctoral thesis,
title translated from Portuguese), sections 2.3 and 3.3.

Block diagram
-------------

::

    vdd ───────────┬───────────────────────────────────────────┐ (buffer drain)
             [header Mh] ◄── EA ◄─ RC ─ vrep ◄── IDAC into replica (1:10)
                   vloc ──┬──────────────┐
    port ─ pad ─ rfin ─►[inverter Mn1/Mp1]─ x ─►[gain stage]─ g ─┤├─►[buffer]─► rfout ─ mixer
                   ▲                    │
                   └── Cf ─ Rf ─[follower Mf]◄─┤├─ x
    iref, dac[3:0], fb[2:0] ─► lna_dac: mirrors, DACs, vgp and vbb, EA, header

The top cell is bonra_lna (xschem/bonra_lna.sch). It holds lna_core (inverter, follower and
replica), lna_gain, lna_buffer and lna_dac (mirrors, DACs, bias and the error amplifier with the
header).

Ports and pin levels
--------------------

The levels are those of the operating point at tt (1.20 V, 27 C) with the codes at nominal.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Use
   * - rfin
     - in
     - 0.58 V DC, self-biased
     - RF input. Connect it through a DC block. The pad (150 fF) is on this net.
   * - rfout
     - out
     - 0.36 V DC
     - RF output into the mixer. The mixer input must not draw DC current.
   * - vdd
     - supply
     - 1.14 to 1.32 V
     - Supply. The bench feeds it through 1 ohm.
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
ff_hot (ff, 1.32 V, 85 C, high rsil, low cap) and ss_hot_bcs (ss, 1.14 V, 85 C, low rsil,
high cap), where NF is highest.

Performance
-----------

Every row of the specification is met at every corner, with lna_core extracted from its layout
and the other cells from their schematics. The figures below are the worst over the six corners
from ``signoff run signoff/bonra.toml``. Gain into the mixer is at least 12.8 dB from 0.5 to
2.5 GHz (ss_cold), S11 at most -7.45 dB (ff_cold), NF at 2.4 GHz at most 4.89 dB (ss_hot_bcs)
and ripple rejection at 10 MHz at least 27.4 dB (ss_hot). The model's IIP3 is at least
-8.85 dBm (ff_hot), and -7.46 dBm at tt. The stretch goal of -5 dBm for IIP3 is missed. The
supply power is 10.8 mW at tt.

The table gives every row of the specification and the project's own rows at each corner.
Mismatch rows run 20 fixed-seed samples at tt. The power row is specified at tt only.

.. include:: performance.rst

Main curves
-----------

S21 into the mixer and S11 at the five corners:

.. image:: s21_s11.png

NF against frequency at the five corners:

.. image:: nf.png

The output spectrum of the two-tone run at tt (tones of -30 dBm at 2.40 and 2.42 GHz):

.. image:: twotone_spectrum.png

Gain and phase of the replica loop, opened at the error amplifier's sense input:

.. image:: loop.png

The plots are made by ``make plots`` (scripts/plots.py) from one ``signoff sim`` run of the
sparam, noise, noise_sweep, loop and twotone benches at the five corners, with lna_core extracted
and the other cells from the schematic. Each plot names its bench and corners.

Layout
------

lna_core is drawn (layout/lna_core.tcl, 151.6 by 131.3 um). Mn1 and Mp1 share common-centroid
rows with their replica units, and each MIM's bottom plate faces its lower-impedance node. The
other cells are simulated from their schematics with estimated wire loads.

.. image:: lna_core_layout.png

Verilog-A model
---------------

model/bonra.va is a behavioural two-port for system simulation, compiled by OpenVAF. Its
input is a series R-L-C branch with shunt capacitance and conductance around the input's DC
level, and it carries a white input noise voltage and current. The input drives the x node
through a second-order section. Three nonlinear currents are taken from DC sweeps of the
transistors in the RF state: the inverter's current into x, the gain stage's drain current and
the rest of the current drawn from vloc, each a polynomial in the input and x. Each current
returns to x through its own transimpedance, fitted on sixteen real poles from 100 kHz to
10 GHz. This carries the 20 MHz beat through vloc and the 4.8 GHz products back to the gain
stage, where its cubic in x mixes them with the tones. The output is the gain stage's cubic,
filtered by a second second-order section, behind an output resistance and capacitance.

The model bench (``python3 -m bonra.model``, bench model of signoff/bonra.toml) fits every
parameter at each corner with lna_core extracted, and then simulates the model on the sparam,
twotone and noise benches. At tt the model's IIP3 is within 0.36 dB of the settled two-tone
record of the transistors (doc/twotone_record.rst). In ``signoff run signoff/bonra.toml`` its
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
