Design failures
===============

Each entry is a failure met while the circuit was brought up. It gives what was seen, the
cause and the fix. Figures come from the schematic, in runs of
``signoff sim signoff/bonra.toml BENCH --corner CORNER`` of the bench and corner named, unless
an entry says that they come from a what-if run. A what-if run is the same bench deck run by
ngspice on a copy of the schematic netlist with the edit that the entry names. Such copies are
not kept in the project.

Error amplifier in triode
-------------------------

The replica loop had only 23 dB of DC gain, and vloc sat 31 mV above vrep. The
amplifier's input pair had 0.1 V of Vds. Its drains sit one mirror Vsg below VDD and its
tail one Vgs below vloc, and vloc is only 0.2 to 0.3 V below VDD. The pair was made
dense (4/0.5 um at 50 uA) and the PMOS mirror sparse (40/0.5 um), so that the pair
keeps 0.25 V or more. The offset fell to under 2 mV.

Header gate not following VDD
-----------------------------

vloc carried -18 dB of a 10 MHz VDD tone. The header's gate followed VDD only to
-19.5 dB, and that error times the header's 66 mS was larger than the ripple through its
output resistance. 10 pF from the gate to VDD and a 0.4 um header brought vloc to
-23 dB and the rejection at tt to 35 dB. More error amplifier current made it worse,
because it raised the gate's conductance to ground.

IDAC in triode at 1.14 V
------------------------

S21 changed by 2.2 dB over 1.14 to 1.32 V at ss_hot. The IDAC delivered 375 uA at
1.14 V and 431 uA at 1.32 V, because its long PMOS had only 0.24 V across it at
5 uA/um. The IDAC and its diode were made four times wider at the same ratio, and the spread
fell to 0.73 dB at ss_hot.

vbb source in triode at ss_cold
-------------------------------

Ripple rejection fell to 23.7 dB at ss_cold. vbb sat at 1.04 V on a 1.14 V supply,
which left its PMOS current source in triode, so vbb followed VDD. The buffer follower
was made twice as wide (240 um) to lower its Vgs and vbb, and vbb got 29 pF.

vgp generator sized the wrong way
---------------------------------

A wider follower in the vgp generator was tried to lower vgp. It raised vgp to 0.43 V
at ss_hot instead, because vgp is the strong diode's Vgs less the follower's, and a
wider follower has the smaller Vgs. The follower was made narrower (8/2 um).

Negative input resistance at 60 MHz
-----------------------------------

Rollett K was -6.95 at 60 MHz at ss_cold, with the real part of the input impedance at
-4.5 ohm. Cg with Rgf (1.9 kohm, 40 MHz) and Cp with Rgp (16 MHz) gave the shunt
feedback a phase lead near its high-pass corners. Rgf and Rgp were raised to 9.6 kohm,
which moves the corners to 9 and 3 MHz. K is now above 50 at every corner from 10 MHz
to 20 GHz.

Bench slips
-----------

Three bench errors were found while bringing the benches up. The loop bench's phase came
out 360 degrees off, so the phase is now taken relative to its value at 1 kHz. The
function bench at first stepped over the 2.4 GHz tone with 20 ns steps, so a repeating
PWL source now sets a breakpoint every 2 ps once the tone is on. ngspice counts list
variables from 1, which the start-up bench at first got wrong.

Mirror units of another width
-----------------------------

The replica current moved from 0.38 mA at ss_cold to 0.55 mA at ff_hot, although iref is
fixed (operating point at each corner). The IDAC and follower-bias units are 1 um fingers,
but the iref diode had 5 um fingers, and the narrow-width effect differs by corner. One IDAC
unit gave 29 uA at ss_cold, 35 uA at tt and 40 uA at ff_hot against 40 uA by ratio. Every
device mirrored from iref now has 1 um fingers (Mref, Mnpb, Mgs and Met), so the ratio holds
at every corner.

IIP3 set by second-order interaction through vloc
-------------------------------------------------

The two-tone bench gave -10.6 dBm at ss_cold on the first circuit, and lna_gain made nearly
all of the third-order product. A polynomial fit of Mg's drain current against its gate and
drain voltage, evaluated on the transient at tt, splits the product at 2.38 GHz into its
terms. The vgs squared term gave 2.1e-5 A and the vgs cubed term 7.4e-6 A in the opposite
phase, against 8.9e-6 A measured. Besides 35 mV of each tone, Mg's gate carried 2.9 mV at the
20 MHz beat and 1.0 mV at 4.8 GHz, and the square term mixes these with the tones. The beat at
x is Mg's own. Its square term draws 1.9e-4 A at 20 MHz from vloc through Rg, and vloc moves
x through Mp1 (40 ohm from g to x at 20 MHz in an AC run). The shared rail therefore ties the
gain stage's intercept to its gain, and every variant tried sat near IIP3 + S21 = 3.5 dB at its
worst corner. Three attempts were made, each over all five corners on the twotone, sparam and
noise benches (what-if runs):

1. Gain-stage density, length and in-band degeneration with the gate DC-coupled to x, over
   about 100 variants (2 to 3.4 mA, 9 to 60 uA/um, L of 0.13 to 0.3 um, 0 to 30 ohm with and
   without Cs, inverter current 1.2 to 2.4 mA). A 0.3 um Mg at 24 uA/um with 14 ohm gave
   -8.9 dBm at ss_cold but -12.6 dBm at ff_hot. The best trade is the adopted point, a wider Mg
   at 9 uA/um with 15 ohm bypassed only near 5 GHz and less inverter gain (x/rfin about 3
   instead of 3.7), which gave -7.6 to -9.1 dBm on the CI bench on the schematic before the
   noise fix below.
2. The gain stage's gate AC-coupled from x and biased by its own 1:10 diode with 30 to 40 ohm
   of source resistance, fed by an ideal current in the what-if. This gave -8.1 to -10.9 dBm,
   with S21 down to 11.4 dB at ff_cold. The beat at the gate rose to 4.6 mV, because the DC path
   through Mg no longer held x at the beat frequency.
3. The beat path itself: 120 pF more on vloc gave 0.5 dB. Mp1's gate tied to vloc below
   100 MHz through 500 ohm and 50 pF gave 0.3 dB, because vloc then sees less load and its
   impedance at 20 MHz rose from 12.8 to 32.9 ohm. A complementary PMOS beside Mg raised the
   output intercept by 1 dB but added 6 dB of gain to give back. An ideal extra 0.3 V for Mg's
   drain gave 1.3 dB.

The adopted point meets the IIP3 row of the project's own (at least -10 dBm) at every corner
and crossing. The goal of -8 dBm at every corner in the settled record is missed, and the item
stands in signoff/pending with its best figure.

Noise at the slow, hot, low-rsil crossing
-----------------------------------------

After the inverter current was lowered to 1.6 mA for linearity, NF reached 5.19 dB at ss and
85 C with bcs rsil (``make crossings`` on the schematic), where Mp1 and Mn1 gave 44 % of the
output noise. The IDAC was widened to 750/1 um, which brought NF there to 4.87 dB on the
schematic, but the extracted core added 0.15 dB and the crossing missed again at 5.02 dB. The
IDAC is now 800/1 um, so the inverter carries 2.0 mA at tt and NF is 4.89 dB at that crossing
with the core extracted. The crossing is kept as the corner ss_hot_bcs of signoff/bonra.toml.
The extra current cost 0.6 dB of IIP3 at ff_hot and 1 dB of ripple rejection at ss_hot.

Follower sink and IDAC out of saturation
----------------------------------------

Once the mirror units matched, the follower ran 1 mA and its sink had no margin over
saturation (fs at 0.19 V, 5 mV short at ff_cold). The follower was made twice as wide (80 um),
which lowers its Vgs and raises fs, and the sink 96/0.26 um with a 4 um diode, which lowers its
saturation voltage. The sink now keeps 0.1 V or more. The IDAC had 6 mV of margin at
ss_hot and was made wider at the same length, now 800/1 um on a 128/1 um diode.

DC level in the intermodulation bins
------------------------------------

A first correlation script read the x node's intercept 0.3 dB high and a gain-stage what-if
3 dB low. Its window started at the first record point after 10 ns, so it held a fraction of
a period less than one beat, and the node's DC level (about 0.6 V) leaked into the product
bins at about 5e-5 V. bonra.twotone refuses a window that is not a whole number of periods of
both the beat and f1, and integrates a spline fitted to the record over exactly the window.

Feedback capacitor larger than one MIM may be
---------------------------------------------

Cf was raised to one 84 by 84 um cap_cmim to keep the input resistive at 0.5 GHz when cold,
but the kit's rule MIM.g allows at most 5625 um2 per MIM device, so the layout could not draw
it as one device. Cf is now two 84 by 42 um devices in parallel in the schematic and the
layout, which LVS matches device for device.

Model intercept from an inverter cubic and a static output
----------------------------------------------------------

The first model fit the inverter's cubic against the input with x held, put it ahead of the
gain to x, and returned only the gain stage's square current to x. It read IIP3 2 dB high at tt
(-5.8 against -7.8 dBm). The spectra at x in the two-tone runs showed why. The transistors
carried 1.69 mV of 20 MHz beat and 0.85 mV at 4.82 GHz at x, the model 1.18 and 0.32 mV, and
the gain stage's square term mixes exactly these with the tones. The inverter's own nonlinear
current into x, including its terms in x and in the product of input and x, returns to x
through about 55 ohm at 20 MHz. The model now takes every current of a two-dimensional sweep of
input and x (inverter into x, gain stage, the rest of vloc) and returns each through its own
transimpedance to x, fitted on fixed poles from 100 kHz to 10 GHz. The model then read
-7.64 dBm at tt.

Two slips in the RF state moved the operating point or the load. The resistor that brings the
gain stage's degeneration to its 2.4 GHz value first went to ground and not to the source's
operating voltage, so the sweep ran Mg at another current. It read -12.0 dBm at ff_hot, where
Mg has least room. The Z matrix first included the board's mixer load, which the model then
saw twice, and S21 differed by 0.34 dB. Both are fixed. A DC sweep also overstates the swing at
Mg's drain, because the capacitance there lowers its load at 2.4 GHz but not at DC. A resistor to the drain's
operating voltage now brings its DC load to its size at 2.4 GHz (63 against 84 ohm at tt), as
the added resistor does for the degeneration. With these the model is within 1 dB of the
two-tone record at every corner (doc/twotone_record.rst).

Model fit on the planted source resistor fault
----------------------------------------------

The first run of the fault source_resistor_wide could not fit the input impedance at ff_cold.
The relative RMS error was 5.7 %, above the 5 % that the fit code then allowed, so the bench
gave no value there, and signoff counted the fault as not caught. That bar was raised to 8 %
for the fault to be caught. A bar that stops a bench hides its figure from the table, so the
fit code no longer stops on any error. The model bench now prints its largest fit error as
fit_error, and the row model_fit holds it to 5 % at every corner. The bench stops only when a
simulation fails or a fit gives no finite number.

Flat band
---------

S21 into the mixer fell by 4.7 to 7.9 dB across the band, because the input stage's gain falls
by about 9.5 dB while the gain stage was flat. The input stage's fall is what makes its input
inductive, so it stays, and the low band's excess must come off after x or at x. Every figure
below comes from what-if runs of the sparam, noise and twotone benches at all six corners,
with lna_core from its schematic and 100 fF on rfin and 70 fF on x for its wiring, unless a
line names the extracted layout. Four attempts were made:

1. A resistor of 300 to 800 ohm from x to ground through 10 pF, with Rf shortened to 40 to
   50 um to restore S11. The 300 ohm case cut the span to 5.7 dB but put NF at ss_hot_bcs at
   5.28 to 5.64 dB, because the resistor's noise current lands at x beside the inverter's.
2. Mp1's gate high-passed near 1 GHz (Rgp of 100 to 400 ohm, Cp of 2 or 5 pF), so that only
   Mn1 amplifies the low band. NF rose to 5.39 to 6.95 dB and the span did not fall, because
   Rgp's noise reaches x through Mp1.
3. The gain stage AC-coupled and biased from its own diode, then degenerated in the low band.
   With Rs 40 ohm and Cs 2.5 pF the span was 2.8 dB at ss_hot and under 2.1 dB elsewhere, but
   IIP3 at 2.4 GHz fell to -10.7 dBm at ff_hot. The beat current through Rs at 20 MHz mixes
   with the tones in Mg's square term, so in-band degeneration costs output intercept, and
   IIP3 falls as OIP3 less S21 at every corner. A grid of 960 variants (Mg 150 to 300 um,
   Rs 20 to 50 ohm, Cs 1.5 to 4 pF, Rg 90 to 120 ohm, 2.4 or 2.8 mA) found none with a span
   under 3 dB, S21 above 12 dB and S21 at 2.4 GHz under 15.5 dB at every corner. S21 at
   2.4 GHz spreads by about 4 dB over the corners once Mg's current is held, because Rg and
   the Rs-Cs zero follow rsil.
4. Headroom at the fast corners, where the header has 0.45 V to spare. An ideal 0.2 V more on
   vloc at ff_hot put IIP3 at 2.4 GHz back to -8.8 dBm with the strong peaking of attempt 3.
   A vgp referred to VDD through a PMOS diode put vloc 0.18 V below VDD at every corner, but the
   S21 change over 1.14 to 1.32 V grew to 1.03 dB at ss_hot, over the specification's limit.

The adopted stage is the AC-coupled, diode-biased one of attempt 3 with moderate peaking
(Rs 20 ohm, Cs 3 pF), which keeps IIP3 at 2.4 GHz at every corner. The flatness row stands in
signoff/pending with its best figure.

Low-band intercept
------------------

IIP3 at 0.9 GHz was -12.7 dBm at tt and -16.0 dBm at ff_hot. OIP3 is nearly the same at both
frequencies (about +6 dBm at tt and +4 dBm at ff_hot and ff_cold), so IIP3 at 0.9 GHz is OIP3
less the low band's gain. The input stage alone (gain stage replaced by its capacitance) gives
-7.6 dBm at ff_hot at 0.9 GHz, because x swings 0.15 V peak there with 0.32 V across Mp1.
The window for the low band's gain at 0.9 GHz at each corner is its OIP3 plus 10 dB at the top,
from the intercept row, and 11 dB plus three sigma of the mismatch run at the bottom. The
windows and the adopted design's gain are in the datasheet (section Low band). The attempts are
those of the flat band above, and two more:

1. Mg narrower (60 to 150 um), for less capacitance on x. The gain at 2.4 GHz rose and OIP3
   fell to +2.4 to +3.6 dBm at ff_hot, so both intercepts fell.
2. Mg wider (400 and 550 um), deeper in weak inversion. OIP3 stayed within 0.5 dB and only
   the gain fell, with S11 at -6.5 dB.

An ideal 0.1 to 0.2 V more on vloc raised the intercept at x by 3.7 to 6 dB at 0.9 GHz, but no
VDD-independent way to raise vloc at the fast corners alone was found (attempt 4 above). The
row iip3_low stands in signoff/pending with its best figure.

Replica loop margin after the gain stage was AC-coupled
-------------------------------------------------------

The loop's phase margin fell from 72 to 48.4 degrees at ss_cold (``signoff sim`` of the loop
bench, core extracted). Below the coupling corner of Cc and Rbg, Mg is a current source and no
longer follows vloc through x, so the load on vloc was ten times lighter at 100 kHz, and near
the crossover (5 to 9 MHz) the load changed with frequency. More compensation at the header's
gate (Cc of 15 and 22 pF) made it worse. Rbg was cut from 2 kohm to 1 kohm and then 500 ohm,
which moves the coupling corner to about 70 MHz, above the crossover. The margin is now 57
degrees or more, and ripple rejection rose too, because less of x's 10 MHz ripple reaches
Mg's gate.

Gain-stage bias mirror at the edge of triode
--------------------------------------------

The gain stage's bias mirror Mpg had 1 kohm of rsil in its drain, so that its drain voltage
came near its diode's and its current followed VDD less. At ss_hot with hot, high rsil, Mpg kept
only 0.17 V across it, at its saturation voltage. Rdrop is now 800 ohm, and Mpg keeps 0.23 V
at ss_hot (bench ratios). Removing Rdrop raised the S21 change over supply from 0.77 to 0.80 dB.

Model of the AC-coupled gain stage
----------------------------------

After the gain stage was AC-coupled, the model read IIP3 1.3 dB below the transistors at tt
(-9.87 against -8.57 dBm) and 1 dB below at ff_hot. Two causes were found. The fixed real
poles could not follow the return paths' peak near 8 MHz, which the replica loop's crossover
makes, and the fits left 10 to 26 % of the transimpedance (bench model at tt). The model now
adds one resonant pair, shared by the three return paths, whose frequency and Q are chosen on a
grid, and the fits leave under 1.1 %. Then the model still drove Mg's square term with all of
x at the 20 MHz beat, while the gate passes x only above the coupling corner and through the
divider of Cc and Mg's gate (0.87 at 2.4 GHz). The model now takes the gate as a first-order
high-pass of x with that gain, fitted from the AC transfer, and reads -7.71 dBm at tt against
-8.08 dBm on the transistors.

Gain lost to the drawn gain stage and buffer
--------------------------------------------

With lna_gain and lna_buffer extracted, S21 fell by 1.2 dB (12.60 against 13.78 dB at 2.4 GHz
at tt, bench nodes), NF at ss_hot_bcs reached 5.02 dB and ripple rejection at ss_hot 26.7 dB.
x lost 0.75 dB to Mg's extracted gate, simulated finger by finger, and Cc's bottom plate, g lost
0.5 dB to 60 fF of wiring (50 fF of it to s), and rfout 0.2 dB to the buffer's 66 fF. The
schematic had carried no estimate of these. The stage was rebalanced on the extracted layouts:
Rg 105 ohm, the inverter at 2.7 mA (IDAC output 860/1 um), Rbg 500 ohm, and a narrower vgp
follower (10/2 um), so that the header keeps 0.18 V at ss_hot. With these the specification's
rows are met at every corner (doc/datasheet.rst).

Wiring drawn with single cuts
-----------------------------

The first drawn cells carried the stages' milliamps and the RF signal through single via cuts
(9 ohm each in the kit's extraction rules, 20 ohm at the high corner) and 0.5 um risers, with
each port labelled at the far end of a bus. Capacitance-only extraction hid it. On Magic's
resistive extraction of those layouts at tt, S21 fell to 2.7 dB, S11 rose to -3.6 dB and NF to
10.5 dB (bench sparam and noise). The core's vss sat 0.18 V above ground at the Mn1 sources and
Mp1 left saturation. The series bench gave 20.6 ohm from the rfin port to the Mn1 gates,
15.4 ohm on x, 19.3 ohm on vloc, 53.8 ohm on vss, and about 30 ohm on every gate net that a MIM
top plate drives, mostly a chain of single cuts up to TopMetal1. Every net that carries a
stage's current or the RF signal was redrawn with via arrays at every change of level, cuts on
every finger, lanes tapped at both ends and lifted onto straps on the thick metals, and ports
labelled on those straps at the cell's edge. The series figures are now 0.3 to 1 ohm on those
nets (doc/series_resistance.rst), and each cell's configuration holds them.

Via areas lumped at one point
-----------------------------

A long via area along a strap first gave more resistance than a few short ones. Magic's
resistive extraction joins each via area to its two metals at a single node, so a strap's
current crossed all its cuts at one point. Straps are now joined by ``rungs``, which cuts the
via area into pieces a few micrometres long. On the buffer's rfout strap this took the series
figure from 2.03 to 0.97 ohm.

Replica wired thinner than its stages
-------------------------------------

With the stages redrawn, the replica's own paths still ran through single cuts: 54.7 ohm from
Rsr to the Mgr sources and 54.6 ohm from Rgr to the Mgr drains, where the stage it copies has
1.15 and 0.47 ohm. Mgr then drew 0.241 mA instead of 0.284 mA, the loop moved the difference
into the inverter (3.22 mA instead of 2.69 mA), the supply power at tt rose to 12.21 mW, and
ripple rejection at ss_hot fell to 25.4 dB (bench ratios, startup and ripple). The replica's
nets were drawn with via arrays and contact rows at both ends of Rgr and Rsr, so that their
wiring is about ten times the stage's (sr 7.1 ohm, gr 9.9 ohm, vrep 2.4 ohm). The main to
replica ratio is now 9.7 for the inverter and 9.9 for the gain stage at tt.

Noise and gain lost to the redrawn core
---------------------------------------

With the replica wired right, NF at ss_hot_bcs was 5.05 dB and S21 at ff_cold 10.89 dB (bench
noise and sparam, every drawn cell extracted with resistance), both over their limits. The
redrawn core carries 134 fF on rfin, 96 fF on x and 38 fF on gp against 119, 86 and 31 fF
before, and the wiring's resistors give about 4 % of the output noise at ss_hot_bcs, most of
it on rfin, gp and vloc. Three changes were tried on the resistive netlists:

- Rg raised to 115 ohm: S21 at ff_cold rose by 0.37 dB, but the gain stage's rise fell to
  0.40 dB at ff_hot, under its own row, and IIP3 at ff_hot fell by 0.5 dB. Not kept.
- The inverter raised to 3.0 mA (IDAC output mirror Mpi 920/1 um) and the follower lowered to
  0.75 mA (Mpf2 6/1 um), which keeps the power at tt under 12 mW: NF 4.85 dB, S21 11.24 dB.
  The lower follower current costs about 0.2 dB of S11 at ss_hot.
- Cs raised from 3 to 3.75 pF, which lowers the zero of Rs and Cs to about 2.1 GHz: with the
  currents above, NF 4.79 dB and S21 11.52 dB, and IIP3 at ff_hot on transistors -9.38 dBm.

The last two are kept. Rbb was shortened to 1.2 kohm at the same time, which moves the
buffer's coupling corner near 50 MHz and raised ripple rejection at ss_hot by 3 dB for 0.1 dB
of S21.

Wide source resistor fault with a floating Cs
---------------------------------------------

After the gain stage was redrawn, the planted fault source_resistor_wide no longer failed the
model's IIP3 row: the model bench stopped, because no capacitor lay between s and ground. The
wider Rs pushed the vss riser past the right edge of Cs, so the Cs bottom plate floated in the
patched layout. The riser now reaches back over the plate's edge whatever the width of Rs.

Transient benches on resistive netlists
---------------------------------------

On the resistive netlists the function bench took 650 s at each corner and the two-tone bench
360 s, three times their time on capacitance-only netlists, and the whole configuration 32
minutes on 8 cores. Steps of 4 ps in the function and two-tone benches and 10 ps in the
low-band two-tone bench give the same figures within 0.01 dB (0.0014 dB for the function gain
at tt, 0.001 dB for IIP3 at tt, 0.006 dB at 0.9 GHz) in half the time.

Sweep count lost to rounding
----------------------------

At ff_hot the model bench once stopped with "sweep: 600 points, expected 625", and CI went red
on a planted fault that was then not caught. The deck swept
``dc vin 0.524936874 0.584936874 0.0025 vx 0.495414095 0.615414094 0.005``: each bound was the
operating point plus or minus the span, rounded to nine digits, so the stop could land 1 nV
under start plus 24 steps, and ngspice then drops the last point of every pass. Whether it did
hung on the operating point's ninth digit, which differs from run to run. Every counted sweep
is now written by ``bonra.model.sweep_words``, with its stop half a step past the last point,
so that rounding cannot move a point in or out. tests/test_sweep.py runs ngspice on the centre
values of that run (x 0.555414095, rfin 0.554936874), on one that rounds the other way, and on
the old form, which gives 600 points.

Bias resistors behind their heads
---------------------------------

With lna_dac first extracted with resistance, the inverter drew 2.63 mA and the gain stage
3.30 mA at tt, against 3.08 and 2.82 mA with lna_dac from its schematic (bench ratios). The
replica's total was unchanged; the share moved because vbg had risen by 18 mV. Rsd, the 200 ohm
copy of the gain stage's Rs under Mgd, is a 0.5 um strip, and the generator gives such a head
one poly contact and one via1 cut, about 24 ohm. With single via stacks and a 0.5 um track to
Mgd at the far end of its row, the path from Mgd's sources through Rsd to the vss plate held
about 110 ohm of wiring besides Rsd's own 200, and the path from the Mpg drains to Rdrop another
176 ohm. Every head of Rlp, Rdrop and Rsd is now lengthened by 1.5 um with rows of contacts and
a via1 array (``bank`` with a reach), filled with via arrays up to metal4; Rdrop is split in an
even count so that both its current-carrying ends lie beside the tracks; Rsd stands just under
the tracks; Mgd is the first group of its row; and the tracks of vbg, sgd and vbgd and the vbgd
column are widened. vbg now sits 2 mV above its schematic value, the inverter draws 3.02 mA and
the gain stage 2.88 mA at tt (bench ratios, every leaf extracted with resistance).

Function bench paced by breakpoints
-----------------------------------

Per corner the function bench took about 310 s on the resistive netlists of the RF path, twice
the two-tone bench's 148 s for half its simulated tone (tt, main at 0ba7205). The 5 us power-up
took 3.5 s. The cost was the tone: a pulse of breakpoints every 4 ps paced the steps, and after
each breakpoint ngspice restarts at first order with a tenth of the step, so each 4 ps took four
to five steps, 33,000 time points for 30 ns against 15,000 for the two-tone bench's 60 ns at a
4 ps step limit. Without pacing, the step after the tone's start was accepted at nanoseconds and
the tone was missed (gain -INF). The bench now has two breakpoints 4 ps apart at the tone's
start, which cut the first step, and a 1 V, 35 GHz sine on a capacitor of its own, whose
truncation error holds the steps near 4 ps: 8,000 time points, and the same gain at tt within
0.001 dB (13.1167 against 13.1168 dB, lna_dac from its schematic; sines of 17.5, 25 and 50 GHz
gave 13.1107, 13.1146 and 13.1180 dB).

Run time with lna_dac extracted
-------------------------------

Extracted with resistance, lna_dac holds 11,839 resistors and 692 devices (the header alone is
300 fingers), against 1,521 resistors and 151 devices in lna_core. With ngspice's default
solver the benches on every extracted leaf took four to six times longer: at tt, beside other
runs, the function bench 726 s, the two-tone bench 868 s and the low-band two-tone bench 383 s.
In a profile of 3 ns of the two-tone bench, matrix factoring and solving took 37 of the 56 s.
KLU factors the same matrix in a tenth of the time, and the many-point benches (sparam,
function, the two-tone benches, startup, nodes and the compression runs) now use it: 219 s for
the function bench and 264 s for the two-tone bench, with the same figures to the printed digit
at tt. The benches dominated by one operating point (ripple, supply, loop) run as fast or faster
with the default solver and keep it, and the noise benches keep it because KLU breaks .noise.

Each operating point on those netlists also fell back to gmin stepping: ngspice's direct Newton
needs about 120 iterations there, more than its default limit of 100 allows, and the
fallback took 1,544 iterations and 12.6 s of the sparam bench's 28.8 s at tt. Every bench and
command bench now allows 400 (``.options itl1=400``), which gives the same figures (the
Touchstone file of the sparam bench at tt to the printed digit, S11, ripple and supply figures
at ss_hot to the printed digit) in half the time.

Bias outputs behind their current
---------------------------------

With lna_dac first drawn, the supply power at tt was 11.99 mW against 11.82 mW with lna_dac from
its schematic (bench startup), 7 uW under its limit. The stages drew what they should; the
buffer drew about 6 % more, because bbn reached lna_buffer 6 mV above the diode that makes it.
The current of Mpbb came down from the p-channel bias row through the channel's column and ran
200 um back along the n-channel row's bbn bus to the diode Mbd, and the port sat on that bus at
the column, upstream of about 50 ohm of it. fbn and vbb were built the same way (1.8 and 2.3 mV
high). Each now leaves on a track of its own (out_bbn, out_fbn, out_vbb) that joins its bus at
the diode's tie and carries no current, to a column that holds its MIMs and its port. bbn is
now within 0.6 mV of the schematic's, and the supply current at tt within 0.01 %.

Decoupling behind thin lines
----------------------------

With the bias outputs taken at their diodes, NF at ss_hot_bcs rose to 5.05 dB (bench noise),
and lna_dac's wiring gave 5.4 % of the output noise. The MIMs that decouple bbn, fbn, vbg and
vgp reached their columns over 0.6 um metal3 lines up to 300 um long, 30 to 80 ohm of series
resistance against 13 to 50 ohm of reactance at 2.4 GHz, so the bias devices' noise reached
the stages unfiltered. The lines now take the whole height that their grid row leaves (7.4 um
at a pitch of 8 um), the output columns are 2 um wide, and lna_dac's share of the noise is
1.1 % (NF 4.85 dB at ss_hot_bcs).

DAC units too small for their steps
-----------------------------------

With lna_dac drawn, its own row on the replica current's steps (signoff/lna_dac.toml) gave
0.52 LSB at three sigma over 20 fixed-seed samples at tt (mean 0.18, sigma 0.11), against its
limit of 0.5; an earlier extraction with other samples gave 0.42. Each unit was a 1 by 1 um
NMOS, and the step into code 8 weighs 15 of them. The units and every mirror of iref (Mref,
Mnpb, Mgs, Met) are now 2 by 2 um at the same ratio, which halves their mismatch: 0.22 LSB at
three sigma (mean 0.08, sigma 0.04), and the replica current at code 8 is 0.601 mA at tt.

Margins with lna_dac drawn
--------------------------

With all four leaves extracted with resistance (``signoff run signoff/bonra.toml``), against
the same design with lna_dac from its schematic (``signoff sim`` of ripple, loop and noise on a
copy of the configuration without lna_dac's layout key): ripple rejection at ss_hot 28.1 against
28.5 dB, NF at ss_hot_bcs 4.85 against 4.76 dB, and the loop's phase margin at ff_cold 55.6
against 56.3 degrees. Against the margins recorded before this work (main at 0ba7205, lna_dac
from its schematic): S21 at ff_cold 11.47 against 11.51 dB, S11 at ss_hot -8.28 against
-8.33 dB, NF 4.85 against 4.80 dB, ripple 28.1 against 29.0 dB, phase margin 55.6 against
56 degrees, and power at tt 11.85 against 11.82 mW. The mismatch rows at every corner are
11.18 dB and -7.86 dB (against 11.18 and -7.80 dB). The drawing itself costs 0.09 dB of NF,
0.4 dB of ripple rejection and 0.6 degrees of phase margin; of the NF, 1.1 % of the output noise
is lna_dac's wiring, most of it the 12 ohm left between the bbn and fbn ports and their MIMs.
The schematic changes that the drawing needed (vrep sensed at the replica through Rrsense, the
mirrors on equal fingers, Rsd trimmed for its wiring and the larger DAC units) cost another
0.45 dB of ripple rejection, and moved the inverter's current at tt from 3.08 to 3.10 mA and
the gain stage's from 2.82 to 2.77 mA. Every row of the specification still holds at every corner.

Noise figure read against a 317 K source
----------------------------------------

The noise benches gave their source resistor temp=16.85 to hold it at 290 K. ngspice-45 gives
such a resistor the thermal noise of 317 K whatever the circuit's temperature: a 50 ohm source
into 50 ohm at 27 C read 2.89 dB by total over source share, where the answer is 3.09 dB. The
source's share came out 9.3 % too large, every NF read 0.2 to 0.26 dB low, and the circuit had
been balanced to 4.85 dB at ss_hot_bcs against that figure. The benches also fed the vdd pin
through 1 ohm, so the pin sat 10 mV below the corner's supply, and supply power at tt read
11.85 mW where it is 12.02 mW on the schematic with 1.20 V at the pin.

The source resistor is now noiseless, bonra.noise takes NF from the input-referred noise against
4 k 290 K 50 ohm (known answers in tests/test_noise.py), and every bench applies VDD at the pin.
On those benches, with every leaf extracted with resistance, NF was 5.09 dB at ss_hot_bcs and
5.21 dB at ss, 1.14 V, 85 C with rsil and cap_cmim both bcs, which is now the corner
ss_hot_low_rc, and supply power at tt was 12.00 mW (12.02 mW on the schematic).

Noise and power pull against each other, and the inverter, which gives about half of the output
noise at ss_hot_low_rc, cannot take more current there: its Vsg lifts vloc, and the header falls
under its 0.15 V row (an IDAC output 4 % wider took the header from 0.168 to 0.162 V at its port
at ss_hot). The knobs were first scaled one at a time in copies of Magic's resistive netlists, at
the corners that bind (NF at ss_hot_low_rc, power at tt, S21 at ff_cold and at ff with 1.14 V and
-20 C, S11, flatness, ripple and supply spread at ss_hot, IIP3 at ff_hot and ss_cold), and the
chosen set was then drawn. Attempts left out:

1. The IDAC's output 8 to 15 % wider, paid for by a buffer sink 15 to 40 % narrower, with Rf
   longer and the follower's current lower: NF 4.99 dB at ss_hot_low_rc at best, with IIP3 at
   2.4 GHz of -10.01 dBm at ff_hot. Any such set that also moved current from the gain stage
   to the inverter left the header at 0.146 V at ss_hot.
2. Rf 10 % longer: 0.07 dB of NF for 0.43 dB of S11 at ss_hot and 0.17 dB of flatness.
3. Mg, its replica and its diode 20 to 30 % narrower, for less capacitance on x: 0.05 dB of NF
   for 0.8 to 1.2 dB of IIP3 at ff_hot.
4. The adopted set below with Cs at 5.4 pF, drawn and run: NF 4.94 dB, but IIP3 at 2.4 GHz of
   -9.97 dBm at ss_cold and IIP3 at 0.9 GHz of -12.01 dBm at ff_hot, 0.14 dB under the listed
   miss's -11.86 dBm.

The adopted set: Rb 4.4 instead of 2.9 kohm and Rbg 875 instead of 500 ohm, whose noise currents
reach rfin and x; Cs 5.0 instead of 3.75 pF, more of the gain stage's gain at 2.4 GHz; the
follower's mirror 9:16 instead of 3:4, 0.2 mW less; and Mpg 52 fingers instead of 54 with Rg and
Rgr 10 % lower, which give back the intercept that the rest costs at ff_hot and at 0.9 GHz. In
``signoff run signoff/bonra.toml`` with every leaf extracted with resistance, NF is at most
4.97 dB (ss_hot_low_rc) and supply power 11.78 mW at tt (11.81 mW on the schematic). The margins
that moved: S21 at ff_cold 11.91 dB (was 11.50 on the same benches), S11 at ss_hot -7.81 dB
(-8.33) and -7.31 dB as mean plus three sigma, IIP3 on the transistors -9.86 dBm at ss_cold
(-8.9) and on the model -9.13 dBm at ff_hot, ripple rejection 28.7 dB (28.5), S21 change over
supply 0.78 dB (0.75) and the loop's phase margin 53.9 degrees (55.6). Flatness is 4.50 dB and
IIP3 at 0.9 GHz -11.91 dBm, against 4.51 dB and -11.86 dBm before on the same benches.

``make crossings`` then found IIP3 at 2.4 GHz on the transistors at -10.37 dBm at ss_cold_wcs
(ss, 1.14 V, -20 C, rsil and cap_cmim wcs), where it was -9.48 dBm before, because every knob of
the set above adds gain at 2.4 GHz in the cold. Three changes were tried there against the
adopted set, each on the resistive netlists: Cs back at 3.75 pF gave -9.98 dBm with NF of
5.06 dB at ss_hot_low_rc, Mpg back at 54 fingers -10.26 dBm with IIP3 at 0.9 GHz 0.13 dB worse
at ff_hot, and the follower's mirror back at 3:4 -10.26 dBm with NF of 5.02 dB; 10 % more
buffer current gave -10.33 dBm for 0.27 mW. NF at the slow, hot corners and IIP3 at the cold
ones pull against each other through the gain at 2.4 GHz, and vgp, which rises by 70 mV from
-20 to 85 C, takes headroom from the header when hot and from Mp1 when cold. The crossing stands
in signoff/pending.
