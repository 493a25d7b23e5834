* bonra AC gain of each stage from 0.5 to 2.5 GHz
.include build/xschem/bonra_lna.spice
.include benches/board.inc

* codes tied to the rails, dac 8 and fb 4
xdut rfin rfout vdd 0 iref 0 0 0 vdd 0 0 vdd bonra_lna

vsup vsup 0 dc {vdd}

* 50 ohm source, board DC block, pad
vsource source 0 dc 0 ac 1
rsource source port1 50
cblock1 port1 rfin 100p
cpad rfin 0 150f

* Direct Newton converges on the extracted netlists in about 120 iterations; at ngspice's
* default limit of 100 it falls back to gmin stepping, which takes ten times as long for the same
* operating point.
.options itl1=400

* KLU factors the extracted netlists several times faster than ngspice's default solver; at tt
* the sparam, function, twotone and startup benches gave the same figures with either. The noise
* benches keep the default, because KLU breaks .noise.
.options klu

.control
set num_threads=1
ac lin 201 0.5g 2.5g

* gain into rfin, of the input stage, the gain stage and the buffer
let input_db = db(2*v(rfin))
let stage_x_db = db(v(xdut.x)/v(rfin))
let stage_g_db = db(v(xdut.g)/v(xdut.x))
let stage_out_db = db(v(rfout)/v(xdut.g))
let s21_db = db(2*v(rfout))

* print each at the band edges, 0.9 and 2.4 GHz
meas ac input_0g5_db find input_db at=0.5g
meas ac input_0g9_db find input_db at=0.9g
meas ac input_2g4_db find input_db at=2.4g
meas ac input_2g5_db find input_db at=2.5g
meas ac stage_x_0g5_db find stage_x_db at=0.5g
meas ac stage_x_0g9_db find stage_x_db at=0.9g
meas ac stage_x_2g4_db find stage_x_db at=2.4g
meas ac stage_x_2g5_db find stage_x_db at=2.5g
meas ac stage_g_0g5_db find stage_g_db at=0.5g
meas ac stage_g_0g9_db find stage_g_db at=0.9g
meas ac stage_g_2g4_db find stage_g_db at=2.4g
meas ac stage_g_2g5_db find stage_g_db at=2.5g
meas ac stage_out_0g5_db find stage_out_db at=0.5g
meas ac stage_out_0g9_db find stage_out_db at=0.9g
meas ac stage_out_2g4_db find stage_out_db at=2.4g
meas ac stage_out_2g5_db find stage_out_db at=2.5g
meas ac s21_0g5_db find s21_db at=0.5g
meas ac s21_0g9_db find s21_db at=0.9g
meas ac s21_2g4_db find s21_db at=2.4g
meas ac s21_2g5_db find s21_db at=2.5g

* keep the curves for the datasheet, one frequency column
set wr_singlescale
wrdata nodes.txt input_db stage_x_db stage_g_db stage_out_db s21_db

* log the run time, one thread
rusage totalcputime
.endc
.end
