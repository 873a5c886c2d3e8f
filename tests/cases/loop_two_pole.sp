* two-pole loop with a known margin
* forward gain 1000 with poles at 1 kHz and 1 MHz, feedback one half, so T = 500 at DC
vin in 0 dc 0
e1 n1 0 in inm 1000
r1 n1 n2 1k
c1 n2 0 {1/(2*3.14159265358979*1e3*1k)}
e2 n3 0 n2 0 1
r2 n3 n4 1k
c2 n4 0 {1/(2*3.14159265358979*1e6*1k)}
e3 out 0 n4 0 1
rtop out fb 10k
rbot fb 0 10k
vprobe inm fb dc 0 ac 0
iprobe 0 inm dc 0 ac 0
.control
set num_threads=1
alter @vprobe[acmag] = 1
ac dec 50 1 1e9
write loop_two_pole.raw
set appendwrite
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 1 1e9
write loop_two_pole.raw
.endc
.end
