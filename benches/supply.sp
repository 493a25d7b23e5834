* bonra S21 at 2.4 GHz across the supply range
.include build/xschem/bonra_lna.spice
.include benches/board.inc

* codes tied to the rails, dac 8 and fb 4
xdut rfin rfout vdd 0 iref 0 0 0 vdd 0 0 vdd bonra_lna

vsup vsup 0 dc {vdd}

vsource source 0 dc 0 ac 1
rsource source port1 50
cblock1 port1 rfin 100p
cpad rfin 0 150f

* Direct Newton converges on the extracted netlists in about 120 iterations; at ngspice's
* default limit of 100 it falls back to gmin stepping, which takes ten times as long for the same
* operating point.
.options itl1=400

.control
set num_threads=1

* step VDD, codes stay tied to it
set gains = ( )
foreach supply 1.14 1.20 1.26 1.32
  alter vsup dc = $supply
  ac lin 1 2.4g 2.4g
  let gain = db(2*v(rfout))
  echo "s21_db = $&gain at $supply V"
  set gains = ( $gains $&gain )
end

let spread = vector(4)
let index = 0
foreach gain $gains
  let spread[index] = $gain
  let index = index + 1
end
let change = vecmax(spread) - vecmin(spread)
echo "s21_change_db = $&change"

* log the run time, one thread
rusage totalcputime
.endc
.end
