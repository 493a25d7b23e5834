* bonra supply ripple against signal gain
.include build/xschem/bonra_lna.spice
.include benches/board.inc

* codes tied to the rails, dac 8 and fb 4
xdut rfin rfout vdd 0 iref 0 0 0 vdd 0 0 vdd bonra_lna

vsup vsup 0 dc {vdd} ac 1

vsource source 0 dc 0 ac 0
rsource source port1 50
cblock1 port1 rfin 100p
cpad rfin 0 150f

* Direct Newton converges on the extracted netlists in about 120 iterations; at ngspice's
* default limit of 100 it falls back to gmin stepping, which takes ten times as long for the same
* operating point.
.options itl1=400

.control
set num_threads=1

* ripple from a 10 MHz tone on VDD
ac lin 1 10meg 10meg
let ripple = mag(v(rfout))
let vloc_ratio = mag(v(xdut.vloc))
let vbb_ratio = mag(v(xdut.vbb))
let vrep_ratio = mag(v(xdut.vrep))
set ripple = $&ripple
set vloc_ratio = $&vloc_ratio
set vbb_ratio = $&vbb_ratio
set vrep_ratio = $&vrep_ratio

* signal gain at 2.4 GHz
alter vsup acmag = 0
alter vsource acmag = 1
ac lin 1 2.4g 2.4g
let s21 = 2*mag(v(rfout))

let rejection = 20*log10(s21) - 20*log10($ripple)
let ripple_db = 20*log10($ripple)
let vloc_db = 20*log10($vloc_ratio)
let vbb_db = 20*log10($vbb_ratio)
let vrep_db = 20*log10($vrep_ratio)
echo "rejection_db = $&rejection"
echo "ripple_gain_db = $&ripple_db"
echo "vloc_over_vdd_db = $&vloc_db"
echo "vbb_over_vdd_db = $&vbb_db"
echo "vrep_over_vdd_db = $&vrep_db"

* log the run time, one thread
rusage totalcputime
.endc
.end
