* lna_dac replica current over the DAC codes
.include build/xschem/lna_dac.spice
.include benches/board.inc

* fb code 4, vloc sensing itself and the replica sensing vrep, as in the top level
xdac vdd 0 iref dac0 dac1 dac2 dac3 0 0 vdd vrep vloc vloc vgp fbn vbb bbn vbg vrep lna_dac

vsup vsup 0 dc {vdd}

* No buffer drives rfout here, so the board's mixer load is grounded to give it a DC path.
vrfout rfout 0 dc 0

* replica held where the loop holds it, its source current being the replica current
vhold vrep 0 dc {vdd-0.3}

* stages' current drawn from vloc
iload vloc 0 dc 6.5m

* Start vloc at the replica's level, because from zero every operating point needs gmin stepping.
.nodeset v(vloc)={vdd-0.3}

* code pins, each tied to vdd by a gain of 1 or to vss by a gain of 0
edac0 dac0 0 vdd 0 0
edac1 dac1 0 vdd 0 0
edac2 dac2 0 vdd 0 0
edac3 dac3 0 vdd 0 0

* Direct Newton converges on the extracted netlists in about 120 iterations; at ngspice's
* default limit of 100 it falls back to gmin stepping, which takes ten times as long for the same
* operating point.
.options itl1=400

.control
set num_threads=1

* mark every entry unwritten with code -1
let codes = -unitvec(16)
let currents = unitvec(16) * 0

* step the codes from 0 to 15, one operating point each
foreach bit3 0 1
  foreach bit2 0 1
    foreach bit1 0 1
      foreach bit0 0 1
        alter edac0 gain = $bit0
        alter edac1 gain = $bit1
        alter edac2 gain = $bit2
        alter edac3 gain = $bit3
        op
        let code = 8*$bit3 + 4*$bit2 + 2*$bit1 + $bit0
        let const.codes[code] = code
        let const.currents[code] = i(vhold)
      end
    end
  end
end

* write code and replica current in amperes, one line each
setplot const
setscale codes
wrdata dac.txt currents
.endc
.end
