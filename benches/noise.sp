* bonra noise figure at 2.4 GHz
.include build/xschem/bonra_lna.spice
.include benches/board.inc

* codes tied to the rails, dac 8 and fb 4
xdut rfin rfout vdd 0 iref 0 0 0 vdd 0 0 vdd bonra_lna

vsup vsup 0 dc {vdd}

* source resistor at 290 K so that NF keeps its standard definition
vsource source 0 dc 0 ac 1
rsource source port1 50 temp=16.85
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
let total = onoise_spectrum^2
let source_share = onoise_rsource^2
let nf = 10*log10(total/source_share)
echo "nf_db = $&nf"
print all

* log the run time, one thread
rusage totalcputime
.endc
.end
