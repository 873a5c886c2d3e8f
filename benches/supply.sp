BANTOS line regulation
.include ../cells/bantos.spice

* supplies; the sweep takes VDDH from 3.0 to 3.6 V
vvddh vddh 0 {vdd}
vvddl vddl 0 {vddl}

* running, trim code 64
vpd pd_drive 0 0
rpd pd_drive pd 1k
vt6 trim6_drive 0 {vddl}
rt6 trim6_drive trim6 1k
vt5 trim5_drive 0 0
rt5 trim5_drive trim5 1k
vt4 trim4_drive 0 0
rt4 trim4_drive trim4 1k
vt3 trim3_drive 0 0
rt3 trim3_drive trim3 1k
vt2 trim2_drive 0 0
rt2 trim2_drive trim2 1k
vt1 trim1_drive 0 0
rt1 trim1_drive trim1 1k
vt0 trim0_drive 0 0
rt0 trim0_drive trim0 1k

* sensor and ADC load
xdut vddh vddl 0 pd trim6 trim5 trim4 trim3 trim2 trim1 trim0 vout bantos
rload vout vout_load 2k
cload vout_load 0 10p

.control
set num_threads=1
save vout
dc vvddh 3.0 3.6 0.05
meas dc vout_high max v(vout)
meas dc vout_low min v(vout)
let dvout_mv = (vout_high - vout_low)*1e3
print vout_low vout_high dvout_mv
.endc
.end
