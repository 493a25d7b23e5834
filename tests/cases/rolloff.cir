* Amplifier with a capacitive output, S-parameters
* Regenerate the Touchstone cases with: sh tests/cases/make_cases.sh

* Ports
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50

* Terminations and output capacitance
Rin in 0 50
Rout out 0 50
Cout out 0 1p

* Forward and reverse transconductance
Gforward out 0 in 0 0.16
Greverse in 0 out 0 0.4m

.sp lin 2000 10meg 20g

.control
set num_threads=1
run
let Rbase = 50
wrs2p rolloff.s2p
.endc

.end
