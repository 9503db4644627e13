a1 block testbench
.include ../../circuit/a1.spice

.param vdd=3.3
.param vcmi={vdd-1.05} rcmi=3k vrefl=1.0 step=0.2
.options method=gear reltol=1e-4

vdd vdda 0 {vdd}
vrefl refl 0 {vrefl}

* bias current through a pmos mirror
.subckt bias_source out vdda
iref gate 0 10u
xdiode gate gate vdda vdda sg13_hv_pmos w=10u l=2u
xout out gate vdda vdda sg13_hv_pmos w=10u l=2u
.ends

* integrator around a1, switch gates active low
* The auto-zero path through C1, the vg1 switch and the VCMI source resistance reaches the
* non-inverting input, so the loop is broken at the output, which every path passes through.
* The resistors across C1 and C2 exist only to give the floating nodes an operating point.
.subckt a1_loop a b vdda held drive autozero vg1tie transfer park rhelp=10meg
xbias ib vdda bias_source
vreplica replica 0 {vcmi}
rreplica replica vcmi {rcmi}
xamp vcmi a1g b ib vdda 0 a1
xdriveswitch a drive vc vdda sg13_hv_pmos w=4u l=0.4u
cslope vc 0 50f
xc2 vc vg1 cap_cmim w=109.5u l=109.5u
xc1 a1g vg1 cap_cmim w=51.6u l=51.6u
xautozeroswitch a autozero a1g vdda sg13_hv_pmos w=6u l=0.4u
xtieswitch vg1 vg1tie vcmi vdda sg13_hv_pmos w=6u l=0.4u
xtransferswitch vg1 transfer cftop vdda sg13_hv_pmos w=6u l=0.4u
xparkswitch cftop park vcmi vdda sg13_hv_pmos w=6u l=0.4u
xcf cftop cfbottom cap_cmim w=36.5u l=36.5u
rheld held cfbottom 200
rhelp2 vc vg1 {rhelp}
rhelp1 vg1 a1g {rhelp}
.ends

* loop gain configurations
xdrive a_drive b_drive vdda refl 0 vdda vdda vdda 0 a1_loop
xtransfer a_transfer b_transfer vdda refl 0 vdda vdda 0 vdda a1_loop
xautozero a_autozero b_autozero vdda refl vdda 0 0 vdda 0 a1_loop

* voltage and current injection at the same point give the exact loop gain
vi_drive a_drive b_drive dc 0 ac 0
vi_transfer a_transfer b_transfer dc 0 ac 0
vi_autozero a_autozero b_autozero dc 0 ac 0
ii_drive 0 b_drive dc 0 ac 0
ii_transfer 0 b_transfer dc 0 ac 0
ii_autozero 0 b_autozero dc 0 ac 0

* switched sequence with no helper resistors
.subckt a1_sequence vdda held drive autozero preset park transfer vcstart
xbias ib vdda bias_source
vreplica replica 0 {vcmi}
rreplica replica vcmi {rcmi}
xamp vcmi a1g out ib vdda 0 a1
xdriveswitch out drive vc vdda sg13_hv_pmos w=4u l=0.4u
cslope vc 0 50f
xc2 vc vg1 cap_cmim w=109.5u l=109.5u
xc1 a1g vg1 cap_cmim w=51.6u l=51.6u
xautozeroswitch out autozero a1g vdda sg13_hv_pmos w=6u l=0.4u
xtieswitch vg1 autozero vcmi vdda sg13_hv_pmos w=6u l=0.4u
xpresetswitch vc preset vcstart vdda sg13_hv_pmos w=6u l=0.4u
xtransferswitch vg1 transfer cftop vdda sg13_hv_pmos w=6u l=0.4u
xparkswitch cftop park vcmi vdda sg13_hv_pmos w=6u l=0.4u
xcf cftop cfbottom cap_cmim w=36.5u l=36.5u
rheld held cfbottom 200
.ends

* preset and auto-zero, drive from 42 ns, cf onto vg1 at 251 ns, error step at 301 ns, auto-zero from 551 ns
vvcstart vcstart 0 {vdd-1.35}
vpreset presetgate 0 pwl(0 0 20n 0 21n {vdd})
vautozero autozerogate 0 pwl(0 0 40n 0 41n {vdd} 550n {vdd} 551n 0)
vdrive drivegate 0 pwl(0 {vdd} 41n {vdd} 42n 0 549n 0 550n {vdd})
vpark parkgate 0 pwl(0 0 250n 0 251n {vdd})
vtransfer transfergate 0 pwl(0 {vdd} 251n {vdd} 252n 0)
vheld heldstep 0 pwl(0 {vrefl} 300n {vrefl} 301n {vrefl+step})
xsequence vdda heldstep drivegate autozerogate presetgate parkgate transfergate vcstart a1_sequence

* dc gain servo
xbiasgain ibgain vdda bias_source
vidd vdda vddgain 0
vcmgain cmgain 0 {vcmi}
rcmgain cmgain inpgain {rcmi}
xgain inpgain inngain outgain ibgain vddgain 0 a1
rset set inngain 1g
rfeedback outgain inngain 1g
vset set 0 dc {vcmi} ac 1

.control
op
setplot const
let vcm = op1.v(cmgain)
let supply = op1.v(vdda)
let idd_ua = op1.i(vidd)*1e6
echo "idd_ua = $&idd_ua"
setplot op1

* loop gain
foreach cfg drive transfer autozero
  alter vi_$cfg ac = 1
end
ac dec 20 1k 2g
foreach cfg drive transfer autozero
  alter vi_$cfg ac = 0
  alter ii_$cfg ac = 1
end
ac dec 20 1k 2g
let pm_deg = 1000
let ugf_hz = 0
foreach cfg drive transfer autozero
  let tv = -ac1.v(b_$cfg)/ac1.v(a_$cfg)
  let ia = -i(vi_$cfg)
  let ti = (1 - ia)/ia
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = cph(t)*180/pi
  let tph = tph - 360*floor((tph[0] + 180)/360)
  let above = tdb ge 0
  let cross = vecmin(vector(length(tdb)) + 1e6*above)
  let before = cross - 1
  let x = tdb[before]/(tdb[before] - tdb[cross])
  let lf = ln(real(frequency[before]))
  let ugf = exp(lf + x*(ln(real(frequency[cross])) - lf))
  let pm = 180 + tph[before] + x*(tph[cross] - tph[before])
  echo "pm_deg_$cfg = $&pm"
  echo "ugf_hz_$cfg = $&ugf"
  if pm < pm_deg
    let pm_deg = pm
    let ugf_hz = ugf
  end
end
echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&ugf_hz"

* dc gain against output level
setplot const
let dc_gain_db = 1000
let out_low_v = 10
let out_high_v = 0
foreach level 1.0 1.1 1.2 1.3 1.4 1.5 1.7 1.9 2.1 2.3 2.5 2.6 2.7 2.8 2.9 3.0 3.1 3.2 3.3 3.4 3.5
  if $level <= const.supply - 0.1
    let setlevel = 2*const.vcm - $level
    alter vset dc = $&setlevel
    ac lin 1 10 10
    let gain = db(v(outgain)/(v(inpgain) - v(inngain)))
    echo "gain at $level V: $&gain dB"
    if $level >= 1.499 and $level <= const.supply - 0.499 and gain < const.dc_gain_db
      let const.dc_gain_db = gain
    end
    if gain >= 80 and $level < const.out_low_v
      let const.out_low_v = $level
    end
    if gain >= 80 and $level > const.out_high_v
      let const.out_high_v = $level
    end
  end
end
setplot const
echo "dc_gain_db = $&dc_gain_db"
echo "out_low_v = $&out_low_v"
echo "out_high_v = $&out_high_v"

* settling within 0.05 mV, each window ends just before the next event
save v(xsequence.vc) v(xsequence.a1g) v(xsequence.vg1) v(xsequence.out)
tran 0.1n 800n
let sample = v(xsequence.a1g) - v(xsequence.vg1)
let points = vector(length(time))
let at249 = vecmin(points + 1e9*(time lt 249n))
let at548 = vecmin(points + 1e9*(time lt 548n))
let at799 = length(time) - 1
let vc = v(xsequence.vc)
let error_return = abs(vc - vc[at249])*(time gt 42n)*(time lt 249n)
let error_drive = abs(vc - vc[at548])*(time gt 301n)*(time lt 548n)
let error_autozero = abs(sample - sample[at799])*(time gt 551n)
let settle_return_ns = (vecmax(time*(error_return gt 50u)) - 42n)*1e9
let settle_drive_ns = (vecmax(time*(error_drive gt 50u)) - 301n)*1e9
let settle_az_ns = (vecmax(time*(error_autozero gt 50u)) - 551n)*1e9
echo "settle_return_ns = $&settle_return_ns"
echo "settle_drive_ns = $&settle_drive_ns"
echo "settle_az_ns = $&settle_az_ns"
let vc_step_mv = (vc[at548] - vc[at249])*1e3
let az_step_mv = (v(xsequence.out)[at799] - v(xsequence.out)[at548])*1e3
echo "vc_step_mv = $&vc_step_mv"
echo "az_step_mv = $&az_step_mv"
.endc

.end
