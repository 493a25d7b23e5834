* bonra whole LNA in a transient, tone after power-up
.include build/xschem/bonra_lna.spice
.include benches/board.inc

* codes tied to the rails, dac 8 and fb 4
xdut rfin rfout vdd 0 iref 0 0 0 vdd 0 0 vdd bonra_lna

* VDD ramps in 1 us from zero
vsup vsup 0 pwl(0 0 1u {vdd})

* -30 dBm available from 50 ohm is 20 mV open-circuit, starting at 5 us
vsource source 0 dc 0 sin(0 20m 2.4g 5u)
rsource source port1 50

* breakpoints every 4 ps once the tone is on, so that the steps resolve it
* 104 steps a period give the gain of 2 ps steps within 0.002 dB in half the time.
vpace pace 0 pwl(0 0 4p 1 8p 0) r=0 td=5u
rpace pace 0 1k
cblock1 port1 rfin 100p
cpad rfin 0 150f

.control
set num_threads=1
tran 1n 5.03u 0 20n uic

* correlate with the tone over the last 24 periods
let phase = 2*pi*2.4g*(time - 5u)
let in_phase = v(rfout)*sin(phase)
let quadrature = v(rfout)*cos(phase)
meas tran sum_in_phase integ in_phase from=5.02u to=5.03u
meas tran sum_quadrature integ quadrature from=5.02u to=5.03u
let amplitude = 2/10n*sqrt(sum_in_phase^2 + sum_quadrature^2)
let gain = 20*log10(2*amplitude/20m)
let output_mv = amplitude*1e3
echo "output_mv = $&output_mv"
echo "gain_db = $&gain"

* log the run time, one thread
rusage totalcputime
.endc
.end
