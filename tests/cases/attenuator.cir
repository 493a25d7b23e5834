* Tee attenuator S-parameters
* Regenerate the Touchstone cases with: sh tests/cases/make_cases.sh

* Ports
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50

* Matched 50 ohm tee pad, voltage ratio 1/3
R1 in mid 25
R2 mid 0 37.5
R3 mid out 25

.sp dec 20 10meg 20g

.control
set num_threads=1
run
let Rbase = 50
wrs2p attenuator.s2p
.endc

.end
