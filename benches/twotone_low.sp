* bonra two-tone intermodulation at 0.9 GHz from the operating point
.include build/xschem/bonra_lna.spice
.include benches/board.inc

* codes tied to the rails, dac 8 and fb 4
xdut rfin rfout vdd 0 iref 0 0 0 vdd 0 0 vdd bonra_lna

vsup vsup 0 dc {vdd}

* two tones of -30 dBm available each, 20 mV open-circuit, from 50 ohm
vtone1 source tone2 dc 0 sin(0 20m 0.90g)
vtone2 tone2 0 dc 0 sin(0 20m 0.92g)
rsource source port1 50
cblock1 port1 rfin 100p
cpad rfin 0 150f

* shunt every node by 1 Tohm, because at ff, 85 C and 1.14 V the operating point leaves inner
* nodes of the extracted resistor strips singular and the first transient step fails
.options rshunt=1e12

* Direct Newton converges on the extracted netlists in about 120 iterations; at ngspice's
* default limit of 100 it falls back to gmin stepping, which takes ten times as long for the same
* operating point.
.options itl1=400

* KLU factors the extracted netlists several times faster than ngspice's default solver; at tt
* the sparam, function, twotone and startup benches gave the same figures with either. The noise
* benches keep the default, because KLU breaks .noise.
.options klu

.control
set num_threads=1
* 20 ps steps give the IIP3 of 10 ps steps within 0.005 dB at ff_hot (-11.861 against
* -11.866 dBm), and 10 ps steps that of 5 ps within 0.01 dB
tran 1p 60n 0 20p

* keep one beat period after 10 ns of settling
set wr_singlescale
set wr_vecnames
wrdata twotone.txt v(rfout) v(rfin) v(xdut.x) v(xdut.g) v(xdut.vloc)

* log the run time, one thread
rusage totalcputime
.endc
.end
