a2 block testbench
.include ../../circuit/a2.spice

.param vdd=3.3
.param vrefh=2.3 vrefl=1.0 islope=0.87u
.param rend={(vrefh-vrefl)/islope}
.options method=gear reltol=1e-4

vdd vdda 0 {vdd}
vrefh refh 0 {vrefh}
vrefl refl 0 {vrefl}

* bias current through a pmos mirror
.subckt bias_source out vdda
iref gate 0 10u
xdiode gate gate vdda vdda sg13_hv_pmos w=10u l=2u
xout out gate vdda vdda sg13_hv_pmos w=10u l=2u
.ends

* column line
.subckt column_line near far
r1 near n1 100
c1 n1 0 2p
r2 n1 n2 100
c2 n2 0 2p
r3 n2 n3 100
c3 n3 0 2p
r4 n3 n4 100
c4 n4 0 2p
r5 n4 far 100
c5 far 0 2p
.ends

* fast range around a2
* The resistor across C3 exists only to give the integrator an operating point. With the slope
* current flowing it holds the ramp at vrefl, and its pole sits two decades below crossing.
.subckt a2_fast a b vdda refh refl reset hold park rhelp=1meg islope=0
xbias ib vdda bias_source
rin refh inp 1k
xamp inp inp a ramp ib cn 0 vdda vdda 0 a2
xline ramp far column_line
xc3 ramp b cap_cmim w=25.8u l=25.8u
xresetswitch ramp reset b vdda sg13_hv_pmos w=8u l=0.4u
xholdswitch ramp hold cftop 0 sg13_hv_nmos w=6u l=0.45u
xparkswitch cftop park refl 0 sg13_hv_nmos w=4u l=0.45u
xcf cftop 0 cap_cmim w=36.5u l=36.5u
rhelp ramp b {rhelp}
islope vdda b {islope}
cslope b 0 20f
.ends

* slow range around a2
.subckt a2_slow a b vdda refh rhelp=1meg islope=0
xbias ib vdda bias_source
rin refh inp 1k
xamp inp inp a ramp ib cn 0 vdda vdda 0 a2
xline ramp far column_line
xc3 ramp b cap_cmim w=25.8u l=25.8u
xc3slow ramp slow cap_cmim w=124u l=124u
xrangeswitch b 0 slow vdda sg13_hv_pmos w=14u l=0.4u
xresetswitch ramp vdda b vdda sg13_hv_pmos w=8u l=0.4u
rhelp ramp b {rhelp}
islope vdda b {islope}
cslope b 0 20f
.ends

* loop gain configurations, broken at the inverting input
xreset a_reset b_reset vdda refh refl 0 0 vdda a2_fast islope={islope}
xfasttop a_fasttop b_fasttop vdda refh refl vdda 0 vdda a2_fast
xfastend a_fastend b_fastend vdda refh refl vdda 0 vdda a2_fast rhelp={rend} islope={islope}
xslowtop a_slowtop b_slowtop vdda refh a2_slow
xslowend a_slowend b_slowend vdda refh a2_slow rhelp={rend} islope={islope}
xhold a_hold b_hold vdda refh refl vdda vdda 0 a2_fast rhelp={rend} islope={islope}

* The input gate is loaded by its own capacitance, so voltage injection alone reads high near
* crossover. A second run with current injection at the same point makes the result exact.
vi_reset a_reset b_reset dc 0 ac 0
vi_fasttop a_fasttop b_fasttop dc 0 ac 0
vi_fastend a_fastend b_fastend dc 0 ac 0
vi_slowtop a_slowtop b_slowtop dc 0 ac 0
vi_slowend a_slowend b_slowend dc 0 ac 0
vi_hold a_hold b_hold dc 0 ac 0
ii_reset 0 b_reset dc 0 ac 0
ii_fasttop 0 b_fasttop dc 0 ac 0
ii_fastend 0 b_fastend dc 0 ac 0
ii_slowtop 0 b_slowtop dc 0 ac 0
ii_slowend 0 b_slowend dc 0 ac 0
ii_hold 0 b_hold dc 0 ac 0

* dc gain servo
xbiasgain ibgain vdda bias_source
vidd vdda vddgain 0
rgain refh inpgain 1k
xgain inpgain inpgain inngain outgain ibgain cngain 0 vddgain vddgain 0 a2
rset set inngain 1g
rfeedback outgain inngain 1g
vset set 0 dc {2*vrefh-1.6} ac 1

* reset return from vrefl
vreset resetstep 0 pulse({vdd} 0 10n 1n 1n 1u 2u)
rreset resetstep resetgate 50
xreturn r r vdda refh refl resetgate 0 vdda a2_fast rhelp={rend} islope={islope}

.control
op
setplot const
let vrefh = op1.v(refh)
let vtop = op1.v(vdda) - 0.2
let idd_ua = op1.i(vidd)*1e6
echo "idd_ua = $&idd_ua"
setplot op1

* loop gain
foreach cfg reset fasttop fastend slowtop slowend hold
  alter vi_$cfg ac = 1
end
ac dec 20 1k 2g
foreach cfg reset fasttop fastend slowtop slowend hold
  alter vi_$cfg ac = 0
  alter ii_$cfg ac = 1
end
ac dec 20 1k 2g
let pm_deg = 1000
let ugf_hz = 0
foreach cfg reset fasttop fastend slowtop slowend hold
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
foreach level 0.5 0.6 0.7 0.8 0.9 1.0 1.3 1.6 1.9 2.2 2.3 2.4 2.5 2.6 2.7 2.8 2.9 3.0 3.1 3.2 3.3 3.4
  if $level <= const.vtop
    let setlevel = 2*const.vrefh - $level
    alter vset dc = $&setlevel
    ac lin 1 10 10
    let gain = db(v(outgain)/(v(inpgain) - v(inngain)))
    echo "gain at $level V: $&gain dB"
    if $level >= 0.799 and $level <= 2.501 and gain < const.dc_gain_db
      let const.dc_gain_db = gain
    end
    if gain >= 75 and $level < const.out_low_v
      let const.out_low_v = $level
    end
    if gain >= 75 and $level > const.out_high_v
      let const.out_high_v = $level
    end
  end
end
setplot const
echo "dc_gain_db = $&dc_gain_db"
echo "out_low_v = $&out_low_v"
echo "out_high_v = $&out_high_v"

* return to vrefh, settled within 1 mV at the far end
save v(xreturn.ramp) v(xreturn.far)
tran 0.1n 600n
let last = length(time) - 1
let error_far = abs(v(xreturn.far) - v(xreturn.far)[last])
let error_near = abs(v(xreturn.ramp) - v(xreturn.ramp)[last])
let settle_ns = (vecmax(time*(error_far gt 1m)) - 10n)*1e9
let settle_near_ns = (vecmax(time*(error_near gt 1m)) - 10n)*1e9
echo "settle_ns = $&settle_ns"
echo "settle_near_ns = $&settle_near_ns"
.endc

.end
