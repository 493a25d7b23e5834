* lna_gain peaking from x to g, driven as by the input stage and loaded by lna_buffer
.include build/xschem/lna_gain.spice
.include build/xschem/lna_buffer.spice
.include build/xschem/lna_dac.spice
.include benches/board.inc

* codes tied to the rails, dac 8 and fb 4, the DAC sensing its own vloc as no core is here
* Rg returns to vdd rather than to the DAC's vloc, so that the row judges the stage's own peaking.
* With no replica on vrep the DAC's header sits in triode with only Cloc on vloc, which is neither
* the bias nor the impedance of the top level, and its ripple at 0.5 GHz would add lna_dac's
* decoupling to this row. g sits about 0.3 V above the top level's, and vbg still sets the current.
xgain x g vdd vbg 0 lna_gain
xbuf g rfout vbb bbn vdd 0 lna_buffer
xdac vdd 0 iref 0 0 0 vdd 0 0 vdd vrep vloc vloc vgp fbn vbb bbn vbg vrep lna_dac

vsup vsup 0 dc {vdd}

* input stage's output, 100 ohm at the inverter's DC level
vsource source 0 dc 0.55 ac 1
rstage source x 100

* Direct Newton converges on the extracted netlists in about 120 iterations; at ngspice's
* default limit of 100 it falls back to gmin stepping, which takes ten times as long for the same
* operating point.
.options itl1=400

.control
set num_threads=1

* operating point of the stage
op
let g_dc = v(g)
let s_dc = v(xgain.s)
echo "g_dc_v = $&g_dc"
echo "s_dc_v = $&s_dc"

ac lin 201 0.5g 2.5g

* gain from x to g at the band edges and its rise
let gain_db = 20*log10(mag(v(g)/v(x)))
meas ac gain_low find gain_db at=0.5g
meas ac gain_high find gain_db at=2.4g
let gain_rise = gain_high - gain_low
echo "gain_2g4_db = $&gain_high"
echo "gain_rise_db = $&gain_rise"

* lowest gain in the band
let gain_min = vecmin(gain_db)
echo "gain_min_db = $&gain_min"

* log the run time, one thread
rusage totalcputime
.endc
.end
