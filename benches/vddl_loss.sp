BANTOS thin-oxide stress when vddl is lost while the sensor runs
.include ../cells/bantos.spice

* VDDH ramps from 0 in 10 us and stays
vvddh vddh 0 dc {vdd} pwl(0 0 10u {vdd})

* vddl present, lost at 40 us in 1 us, never back
vvddl vddl 0 dc {vddl} pwl(0 {vddl} 40u {vddl} 41u 0)

* pd low through 1 kOhm
vpd pd_drive 0 0
rpd pd_drive pd 1k

* trim code 64, the high bit following vddl
rt6 vddl trim6 1k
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
save all
* Bound the truncation error tightly, as the stress bench does, because the converter's edges
* after the loss last a few ns.
option trtol=1
tran 5n 100u 0 5n
write vddl_loss_tran.raw

* vptat while running, and its highest level after vddl has gone
meas tran vptat_run avg v(xdut.vptat) from=35u to=40u
meas tran vptat_lost max v(xdut.vptat) from=40u to=100u
print vptat_run vptat_lost
.endc
.end
