* lna_buffer gain into the mixer, driven through the gain stage's load and biased by lna_dac
.include build/xschem/lna_buffer.spice
.include build/xschem/lna_dac.spice
.include benches/board.inc

* codes tied to the rails, dac 8 and fb 4, the DAC sensing its own vloc as no core is here
* With no replica on vrep the loop takes vloc to vdd, which leaves vbb and bbn where they are.
xbuf g rfout vbb bbn vdd 0 lna_buffer
xdac vdd 0 iref 0 0 0 vdd 0 0 vdd vrep vloc vloc vgp fbn vbb bbn vbg vrep lna_dac

vsup vsup 0 dc {vdd}

* source behind the gain stage's 100 ohm load resistor
vsource source 0 dc 0 ac 1
rload source g 100

* Direct Newton converges on the extracted netlists in about 120 iterations; at ngspice's
* default limit of 100 it falls back to gmin stepping, which takes ten times as long for the same
* operating point.
.options itl1=400

.control
set num_threads=1

* output bias
op
let rfout_dc = v(rfout)
echo "rfout_dc_v = $&rfout_dc"

ac lin 201 0.5g 2.5g

* lowest gain from g to rfout and where it falls
let gain_db = 20*log10(mag(v(rfout)/v(g)))
let lowest = 0
let k = 1
while k < length(gain_db)
  if gain_db[k] < gain_db[lowest]
    let lowest = k
  end
  let k = k + 1
end
let buffer_gain = gain_db[lowest]
let buffer_gain_freq = real(frequency[lowest])/1e9
echo "buffer_gain_db = $&buffer_gain"
echo "buffer_gain_freq_ghz = $&buffer_gain_freq"

* log the run time, one thread
rusage totalcputime
.endc
.end
