* bonra S-parameters into the mixer load
.include build/xschem/bonra_lna.spice
.include benches/board.inc

* codes tied to the rails, dac 8 and fb 4
xdut rfin rfout vdd 0 iref 0 0 0 vdd 0 0 vdd bonra_lna

vsup vsup 0 dc {vdd}

* 50 ohm port, board DC block, pad
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
cblock1 port1 rfin 100p
cpad rfin 0 150f

* output port behind an ideal block, so that the mixer load sets the bias
cblock2 rfout port2 1u
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50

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
sp lin 2000 10meg 20g
let Rbase = 50
wrs2p sparam.s2p

* log the run time, one thread
rusage totalcputime
.endc
.end
