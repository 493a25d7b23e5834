* bonra board: supply, reference, codes, mixer load

* supply on the vdd pin, where the specification sets its range, so that a bench's {vdd} is the
* pin's voltage and no board drop lowers it
vpin vsup vdd dc 0

* reference current with its source impedance
iref 0 iref dc 50u
rref iref 0 1meg
cref iref 0 1p


* mixer input
cmixer rfout 0 150f
rmixer rfout mixer_dc 1k
cmixer_dc mixer_dc 0 20p
