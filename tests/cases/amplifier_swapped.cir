* Unilateral amplifier S-parameters, ports swapped
* Regenerate the Touchstone cases with: sh tests/cases/make_cases.sh

* Ports, first at the output
V1 out 0 dc 0 ac 1 portnum 1 z0 50
V2 in 0 dc 0 ac 1 portnum 2 z0 50

* Terminations
Rin in 0 50
Rout out 0 50

* Forward and reverse transconductance
Gforward out 0 in 0 0.16
Greverse in 0 out 0 0.4m

.sp dec 20 10meg 20g

.control
set num_threads=1
run
let Rbase = 50
wrs2p amplifier_swapped.s2p
.endc

.end
