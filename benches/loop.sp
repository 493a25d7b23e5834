* bonra replica loop gain, opened at the error amplifier's sense input
.include build/xschem/bonra_lna_loop.spice
.include benches/board.inc

xdut rfin rfout vdd 0 iref 0 0 0 vdd 0 0 vdd vsense vsense_open bonra_lna_loop

vsup vsup 0 dc {vdd}

* port and pad stay on, because they load vloc through the input stage
vsource source 0 dc 0
rsource source port1 50
cblock1 port1 rfin 100p
cpad rfin 0 150f

* break: DC closed through the inductor, AC driven through the capacitor
lbreak vsense vsense_open 1e6
cinject vsense_open inject 1
vinject inject 0 dc 0 ac 1

* Direct Newton converges on the extracted netlists in about 120 iterations; at ngspice's
* default limit of 100 it falls back to gmin stepping, which takes ten times as long for the same
* operating point.
.options itl1=400

.control
set num_threads=1
ac dec 40 1k 10g
let loop = -v(vsense)/v(vsense_open)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

* take the phase relative to the lowest frequency, where the loop is not inverting
let turns = floor((loop_deg[0] + 180)/360)
let loop_deg = loop_deg - 360*turns
wrdata loop.txt loop_db loop_deg
meas ac dc_gain_db find loop_db at=1k
meas ac crossover_hz when loop_db=0 fall=1
meas ac crossover_deg find loop_deg when loop_db=0 fall=1
meas ac gain_10meg_db find loop_db at=10meg
let margin = 180 + crossover_deg
echo "phase_margin_deg = $&margin"

* log the run time, one thread
rusage totalcputime
.endc
.end
