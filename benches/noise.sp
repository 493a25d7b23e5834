* bonra noise figure at 2.4 GHz
.include build/xschem/bonra_lna.spice
.include benches/board.inc

* codes tied to the rails, dac 8 and fb 4
xdut rfin rfout vdd 0 iref 0 0 0 vdd 0 0 vdd bonra_lna

vsup vsup 0 dc {vdd}

* The source resistor is noiseless and NF is taken against 4 k 290 K 50 ohm from the input-referred
* noise. ngspice-45 gives a resistor with temp=16.85 the noise of 317 K, not 290 K.
vsource source 0 dc 0 ac 1
rsource source port1 50 noisy=0
cblock1 port1 rfin 100p
cpad rfin 0 150f

* Direct Newton converges on the extracted netlists in about 120 iterations; at ngspice's
* default limit of 100 it falls back to gmin stepping, which takes ten times as long for the same
* operating point.
.options itl1=400

.control
set num_threads=1
noise v(rfout) vsource lin 1 2.4g 2.4g 1
setplot noise1

* input-referred noise and every device's share, read by bonra.noise
print all

* log the run time, one thread
rusage totalcputime
.endc
.end
