BANTOS line regulation
.include ../cells/bantos.spice

* supplies; each reading powers VDDH up from 0 to its level in 10 us
vvddh vddh 0 pwl(0 0 10u {vdd})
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

* Read vout after an 80 us power-up at each VDDH from 3.0 to 3.6 V. A DC sweep is not used,
* because its operating points at -40 C reach the running state only through ngspice's
* transient fallback, which can crawl for many minutes.
set low = 10
set high = -10
set drift = 0
foreach supply 3.0 3.1 3.2 3.3 3.4 3.5 3.6
  alter @vvddh[pwl] = [ 0 0 10u $supply ]
  tran 100n 80u 0 200n
  meas tran vout_last avg v(vout) from=75u to=80u
  meas tran vout_earlier avg v(vout) from=60u to=65u
  let moved = abs(vout_last - vout_earlier)*1e3
  echo "supply $supply vout $&vout_last"
  if vout_last < $low
    set low = "$&vout_last"
  end
  if vout_last > $high
    set high = "$&vout_last"
  end
  if moved > $drift
    set drift = "$&moved"
  end
end

* change over the range, printed only if no reading moved by more than 0.3 mV (0.05 C) in its last 15 us
let vout_low = $low
let vout_high = $high
let dvout_mv = (vout_high - vout_low)*1e3
let settle_mv = $drift
print vout_low vout_high settle_mv
if settle_mv < 0.3
  print dvout_mv
else
  echo "supply: the output had not settled, so the line figure is not printed"
end
.endc
.end
