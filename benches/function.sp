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

* Two breakpoints 4 ps apart when the tone starts cut the first step to 0.4 ps, and a 1 V sine
* at 35 GHz on a capacitor of its own then holds the steps near 4 ps by its truncation error. A
* pulse of breakpoints every 4 ps gave the same gain within 0.001 dB at tt, but after every
* breakpoint ngspice restarts at first order with a tenth of the step, which took 33,000 time
* points for 30 ns of tone against 8,000 here.
vkick kick 0 pwl(0 0 5u 0 5.000004u 1)
rkick kick 0 1k
vlte lte 0 sin(0 1 35g 5u)
clte lte 0 1p
cblock1 port1 rfin 100p
cpad rfin 0 150f

* KLU factors the extracted netlists several times faster than ngspice's default solver; at tt
* the sparam, function, twotone and startup benches gave the same figures with either. The noise
* benches keep the default, because KLU breaks .noise.
.options klu

.control
set num_threads=1
tran 1n 5.02u 0 20n uic

* correlate with the tone over the last 24 periods, 10 ns after it starts; 10 ns more of
* settling moved the gain at ff_hot by 0.001 dB
let phase = 2*pi*2.4g*(time - 5u)
let in_phase = v(rfout)*sin(phase)
let quadrature = v(rfout)*cos(phase)
meas tran sum_in_phase integ in_phase from=5.01u to=5.02u
meas tran sum_quadrature integ quadrature from=5.01u to=5.02u
let amplitude = 2/10n*sqrt(sum_in_phase^2 + sum_quadrature^2)
let gain = 20*log10(2*amplitude/20m)
let output_mv = amplitude*1e3
echo "output_mv = $&output_mv"
echo "gain_db = $&gain"

* log the run time, one thread
rusage totalcputime
.endc
.end
