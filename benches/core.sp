* lna_core input match, loaded by lna_gain and biased by lna_dac
.include build/xschem/lna_core.spice
.include build/xschem/lna_gain.spice
.include build/xschem/lna_dac.spice

* codes tied to the rails, dac 8 and fb 4, vloc sensed at the core as at the top level
xcore rfin x vloc vrep vgp fbn vbg 0 vsense vrsense lna_core
xgain x g vloc vbg 0 lna_gain
xdac vdd 0 iref 0 0 0 vdd 0 0 vdd vrep vloc vsense vgp fbn vbb bbn vbg vrsense lna_dac

* supply on the vdd pin, reference current with its source impedance
vsup vdd 0 dc {vdd}
iref 0 iref dc 50u
rref iref 0 1meg
cref iref 0 1p

* 50 ohm source, board DC block, pad
vsource source 0 dc 0 ac 1
rsource source port1 50
cblock1 port1 rfin 100p
cpad rfin 0 150f

* Direct Newton converges on the extracted netlists in about 120 iterations; at ngspice's
* default limit of 100 it falls back to gmin stepping, which takes ten times as long for the same
* operating point.
.options itl1=400

.control
set num_threads=1
ac lin 201 0.5g 2.5g

* S11 from the port voltage behind 50 ohm and a 1 V source
let s11_db = 20*log10(mag(2*v(port1) - 1))
let s11_max = vecmax(s11_db)
echo "s11_max_db = $&s11_max"

* input stage gain at 2.4 GHz
let stage_gain = mag(v(x)/v(rfin))
meas ac stage_gain_ratio find stage_gain at=2.4g
let stage_gain_db = 20*log10(stage_gain_ratio)
echo "stage_gain_db = $&stage_gain_db"

* log the run time, one thread
rusage totalcputime
.endc
.end
