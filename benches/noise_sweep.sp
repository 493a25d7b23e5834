* bonra noise figure from 0.1 to 6 GHz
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
noise v(rfout) vsource lin 60 0.1g 6g 1
setplot noise1
let nf = 10*log10(1 + inoise_spectrum^2/(4*boltz*290*50))

* write the curve to the run folder
set wr_singlescale
set wr_vecnames
wrdata nf.txt nf

* pick the 2.4 GHz point, which lies on the 0.1 GHz grid
let hit = abs(frequency - 2.4g) lt 1e6
let nf_2g4 = mean(nf*hit)/mean(hit)
echo "nf_2g4_db = $&nf_2g4"

* log the run time, one thread
rusage totalcputime
.endc
.end
