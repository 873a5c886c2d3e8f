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
save all @m.xdut.xdivider.xvnup0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdivider.xvndown0.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdivider.xvpup0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdivider.xvpdown0.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdivider.xcasup0.msky130_fd_pr__nfet_01v8[id]

* Bound the truncation error tightly, because the converter's edges and the wake of the core
* amplifier's tail last a few ns to tens of ns, and a loose bound steps over them.
option trtol=1
tran 20n 300u 0 10n
write stress_tran.raw

* operating points at full VDDH, running and powered down
* Hold VDDH and pd at their DC levels from time zero too, because a transient fallback of op starts
* from each waveform's first value and would otherwise find VDDH at 0 V.
let last = length(time) - 1
let supply_level = v(vddh)[last]
let low_level = v(vddl)[last]
set pd_level = $&low_level
set supply = $&supply_level
alter @vvddh[pwl] = [ 0 $&supply_level 1 $&supply_level ]
alter @vpd[pwl] = [ 0 0 1 0 ]
op
write stress_op_run.raw
alter vpd dc = $pd_level
alter @vpd[pwl] = [ 0 $pd_level 1 $pd_level ]
op
write stress_op_down.raw

* first power-up in power-down, VDDH from 0 V at 140 us with pd high, woken at 170 us
* The nodes of the first run keep charge through VDDH's short absences, so this run starts from
* a sensor that has never been powered. Its points before 110 us, all at 0 V, are not kept.
alter @vvddh[pwl] = [ 0 0 140u 0 150u $supply ]
alter @vvddl[pwl] = [ 0 $pd_level 1 $pd_level ]
alter @vpd[pwl] = [ 0 $pd_level 170u $pd_level 170.001u 0 ]
tran 20n 200u 110u 10n
write stress_cold.raw

* taps against their ratios, the largest of the three, and the peak follower current in each run
* Each follower half is a row of equal unit devices, so one unit's current is scaled by the row's
* count in the divider generator (NMOS halves 6, 3 and 3, PMOS halves 3 and 3).
foreach run tran1 tran2
  setplot $run
  let dev_vnbias = abs(v(xdut.vnbias) - 0.5*v(vddh))
  let dev_vpbias = abs(v(xdut.vpbias) - 0.5*v(vddh))
  let dev_vpcas = abs(v(xdut.vpcas) - 0.33*v(vddh))
  let dev_half = (dev_vnbias + dev_vpbias + abs(dev_vnbias - dev_vpbias))/2
  let dev_taps = (dev_half + dev_vpcas + abs(dev_half - dev_vpcas))/2
  let peak_taps = vecmax(dev_taps)
  let follower_vnup = abs(@m.xdut.xdivider.xvnup0.msky130_fd_pr__nfet_01v8[id])*6
  let follower_vndown = abs(@m.xdut.xdivider.xvndown0.msky130_fd_pr__pfet_01v8[id])*3
  let follower_vpup = abs(@m.xdut.xdivider.xvpup0.msky130_fd_pr__nfet_01v8[id])*3
  let follower_vpdown = abs(@m.xdut.xdivider.xvpdown0.msky130_fd_pr__pfet_01v8[id])*3
  let follower_casup = abs(@m.xdut.xdivider.xcasup0.msky130_fd_pr__nfet_01v8[id])*3
  let peak_vn = (vecmax(follower_vnup) + vecmax(follower_vndown) + abs(vecmax(follower_vnup) - vecmax(follower_vndown)))/2
  let peak_vp = (vecmax(follower_vpup) + vecmax(follower_vpdown) + abs(vecmax(follower_vpup) - vecmax(follower_vpdown)))/2
  let peak_half = (peak_vn + peak_vp + abs(peak_vn - peak_vp))/2
  let peak_follower = (peak_half + vecmax(follower_casup) + abs(peak_half - vecmax(follower_casup)))/2
end

* tap figures in each phase of the first run, the cold power-up counted with the ramp in power-down
setplot tran1
meas tran peak_run max dev_taps from=0 to=40u
meas tran peak_wake max dev_taps from=40u to=110u
meas tran peak_ramp_pd max dev_taps from=110u to=200u
meas tran peak_vddl_absent max dev_taps from=200u to=300u
meas tran peak_vnbias max dev_vnbias
meas tran peak_vpbias max dev_vpbias
meas tran peak_vpcas max dev_vpcas
let cold = tran2.peak_taps
let tap_dev_run_mv = peak_run*1e3
let tap_dev_wake_mv = peak_wake*1e3
let tap_dev_ramp_pd_mv = (peak_ramp_pd + cold + abs(peak_ramp_pd - cold))/2*1e3
let tap_dev_vddl_absent_mv = peak_vddl_absent*1e3
let tap_dev_cold_mv = cold*1e3
let tap_dev_mv = (peak_taps + cold + abs(peak_taps - cold))/2*1e3
let tap_dev_vnbias_mv = peak_vnbias*1e3
let tap_dev_vpbias_mv = peak_vpbias*1e3
let tap_dev_vpcas_mv = peak_vpcas*1e3
print tap_dev_run_mv tap_dev_wake_mv tap_dev_ramp_pd_mv tap_dev_vddl_absent_mv tap_dev_cold_mv tap_dev_mv
print tap_dev_vnbias_mv tap_dev_vpbias_mv tap_dev_vpcas_mv
let cold = tran2.peak_follower
let follower_peak_ua = (peak_follower + cold + abs(peak_follower - cold))/2*1e6
print follower_peak_ua
.endc
.end
