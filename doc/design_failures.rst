Design failures
===============

Each entry is a failure met while the first circuit was brought up. It gives what was
seen, the cause and the fix. Figures come from the schematic, in runs of
``signoff sim signoff/bonra.toml BENCH --corner CORNER`` of the bench and corner named.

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
