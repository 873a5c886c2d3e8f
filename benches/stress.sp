BANTOS thin-oxide stress through every mode
.include ../cells/bantos.spice

* VDDH: ramp and run, off, ramp in power-down, off, ramp before vddl
vvddh vddh 0 dc {vdd} pwl(0 0 10u {vdd} 120u {vdd} 130u 0 140u 0 150u {vdd} 220u {vdd} 230u 0 240u 0 250u {vdd})

* vddl: present, lost at 200 us, back at 270 us
vvddl vddl 0 dc {vddl} pwl(0 {vddl} 200u {vddl} 201u 0 270u 0 272u {vddl})

* pd: down 40 to 70 us, down from 110 us through the second ramp, woken at 170 us
vpd pd_drive 0 dc 0 pwl(0 0 40u 0 40.001u {vddl} 70u {vddl} 70.001u 0 110u 0 110.001u {vddl} 170u {vddl} 170.001u 0)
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
tran 20n 300u 0 50n
write stress_tran.raw

* operating points at full VDDH, running and powered down
* Hold VDDH and pd at their DC levels from time zero too, because a transient fallback of op starts
* from each waveform's first value and would otherwise find VDDH at 0 V.
let last = length(time) - 1
let supply_level = v(vddh)[last]
let low_level = v(vddl)[last]
set pd_level = $&low_level
alter @vvddh[pwl] = [ 0 $&supply_level 1 $&supply_level ]
alter @vpd[pwl] = [ 0 0 1 0 ]
op
write stress_op_run.raw
alter vpd dc = $pd_level
alter @vpd[pwl] = [ 0 $pd_level 1 $pd_level ]
op
write stress_op_down.raw
.endc
.end
