* bonra start-up from zero and supply power
.include build/xschem/bonra_lna.spice
.include benches/board.inc

* codes tied to the rails, dac 8 and fb 4
xdut rfin rfout vdd 0 iref 0 0 0 vdd 0 0 vdd bonra_lna

* VDD ramps in 1 us, the DC value serves the operating point only
vsup vsup 0 dc {vdd} pwl(0 0 1u {vdd})

vsource source 0 dc 0
rsource source port1 50
cblock1 port1 rfin 100p
cpad rfin 0 150f

* KLU factors the extracted netlists several times faster than ngspice's default solver; at tt
* the sparam, function, twotone and startup benches gave the same figures with either. The noise
* benches keep the default, because KLU breaks .noise.
.options klu

.control
set num_threads=1
set watched = ( rfin xdut.x xdut.g rfout xdut.vloc xdut.vrep xdut.vgp xdut.vbb )

* record the operating point of every watched node, lists count from 1
op
let reference = vector(8)
let index = 0
foreach node $watched
  let reference[index] = v($node)
  let index = index + 1
end
set reference = ( )
let index = 0
while index < 8
  let point = reference[index]
  set reference = ( $reference $&point )
  let index = index + 1
end

* power up from zero
tran 2n 20u 0 10n uic

* settle: last time outside 10 mV of the final value, after VDD reaches 90 %
let latest = 0
let state_error = 0
let index = 1
foreach node $watched
  let final = v($node)[length(v($node)) - 1]
  let away = abs(v($node) - final)
  meas tran outside_$node when away=0.01 fall=last
  let latest = max(latest, outside_$node)
  let error = abs(final - $reference[$&index])
  let state_error = max(state_error, error)
  let index = index + 1
  echo "settled_v = $&final at $node"
end
let settle = (latest - 0.9u)*1e6
let state_error_mv = state_error*1e3
echo "settle_us = $&settle"
echo "state_error_mv = $&state_error_mv"

* power at the VDD pin once settled
let pin_power = -v(vdd)*i(vsup)
meas tran power_w avg pin_power from=18u to=20u
let power_mw = power_w*1e3
echo "supply_mw = $&power_mw"

* log the run time, one thread
rusage totalcputime
.endc
.end
