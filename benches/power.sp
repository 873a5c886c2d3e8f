BANTOS power-up, power-down and wake-up
.include ../cells/bantos.spice

* supplies: VDDH ramps from 0 in 10 us
vvddh vddh 0 pwl(0 0 10u {vdd})
vvddl vddl 0 {vddl}

* power-down from 40 to 70 us, 1 ns edges through 1 kOhm
vpd pd_drive 0 pwl(0 0 40u 0 40.001u {vddl} 70u {vddl} 70.001u 0)
rpd pd_drive pd 1k

* trim code 64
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
save vout vddh i(vvddh) xdut.vnbias xdut.vpbias xdut.vpcas
tran 20n 110u 0 50n

* supply current, running and powered down
meas tran idd_run avg i(vvddh) from=30u to=40u
meas tran idd_down avg i(vvddh) from=60u to=70u
let idd_ua = -idd_run*1e6
let idd_pd_ua = -idd_down*1e6
print idd_ua idd_pd_ua

* start-up after the ramp, to within 3 mV (0.5 C) of the running output
* An output outside 1.25 to 2.6 V, beyond any trim code, means that the core never started, so no figure is printed.
meas tran vout_run avg v(vout) from=38u to=40u
let settle_run = abs(v(vout) - vout_run)
let start_done = -1
meas tran start_done when settle_run=3m fall=last from=0 to=40u
let startup_us = (start_done - 10u)*1e6
if startup_us < 0
  let startup_us = 0
end
print vout_run
if (vout_run > 1.25) & (vout_run < 2.6) & (start_done > 0)
  print startup_us
else
  echo "power: the output never reached the sensor's range, so start-up has no figure"
end

* wake-up at 70 us, back to within 3 mV of the output before power-down
meas tran vout_woken avg v(vout) from=108u to=110u
let settle_wake = abs(v(vout) - vout_run)
let wake_done = -1
meas tran wake_done when settle_wake=3m fall=last from=70u to=110u
let wake_us = (wake_done - 70u)*1e6
print vout_woken
if (abs(vout_woken - vout_run) < 3m) & (vout_run > 1.25) & (vout_run < 2.6) & (wake_done > 0)
  print wake_us
else
  echo "power: the output did not return to its running value, so wake-up has no figure"
end

* taps against their ratios, running, powered down and during the ramp
let dev_half = xdut.vnbias - 0.5*vddh
let dev_half_abs = abs(dev_half)
let dev_pbias = xdut.vpbias - 0.5*vddh
let dev_cas = xdut.vpcas - 0.33*vddh
let dev_cas_abs = abs(dev_cas)
meas tran tap_vnbias_run find dev_half at=39u
meas tran tap_vnbias_pd find dev_half at=69u
meas tran tap_vpbias_run find dev_pbias at=39u
meas tran tap_vpbias_pd find dev_pbias at=69u
meas tran tap_vpcas_run find dev_cas at=39u
meas tran tap_vpcas_pd find dev_cas at=69u
meas tran tap_vnbias_ramp max dev_half_abs from=0 to=15u
meas tran tap_vpcas_ramp max dev_cas_abs from=0 to=15u
let tap_vnbias_run_mv = tap_vnbias_run*1e3
let tap_vnbias_pd_mv = tap_vnbias_pd*1e3
let tap_vpbias_run_mv = tap_vpbias_run*1e3
let tap_vpbias_pd_mv = tap_vpbias_pd*1e3
let tap_vpcas_run_mv = tap_vpcas_run*1e3
let tap_vpcas_pd_mv = tap_vpcas_pd*1e3
let tap_vnbias_ramp_mv = tap_vnbias_ramp*1e3
let tap_vpcas_ramp_mv = tap_vpcas_ramp*1e3
print tap_vnbias_run_mv tap_vnbias_pd_mv tap_vpbias_run_mv tap_vpbias_pd_mv tap_vpcas_run_mv tap_vpcas_pd_mv
print tap_vnbias_ramp_mv tap_vpcas_ramp_mv

* wake-up waveform from 65 to 110 us into wake.txt for the datasheet
* This comes last because linearize makes a new current plot. Its indices count the 20 ns step of tran.
linearize v(vout)
let wake_time = time[3250,5500]
let wake_vout = v(vout)[3250,5500]
setscale wake_time
set wr_singlescale
set wr_vecnames
wrdata wake.txt wake_vout
.endc
.end
