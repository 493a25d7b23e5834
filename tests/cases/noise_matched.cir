* 50 ohm load behind a noiseless 50 ohm source
vsource source 0 dc 0 ac 1
rsource source out 50 noisy=0
rload out 0 50
.temp 27
.control
set num_threads=1
noise v(out) vsource lin 1 1g 1g 1
setplot noise1
print all
.endc
.end
