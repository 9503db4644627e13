charge that one fast period leaves on the loop of the analog macro, with vc held, driven at 1.2 V through its level shifters
.include line.spice
.include ../circuit/phase_timing.spice
.param vdd=3.3 vddd=1.2
.param vrefh_level=2.3 vrefl_level=1.0
* starting guess for vc; the search below sets the level that ends the ramp near vrefl
.param vc_level={vdd-0.9}
* steps that measure the loop's weight of a charge on a1n, zero in the charge runs
.param sum_step=0 a1n_step=0

* fast timing: one clock, one period, and the first opening of the reset switch
.param clock=50n period=2u start=200n
.param edge={output_slew/0.8}

* supplies and references
vsupply vdda 0 {vdd}
ibias vdda ibias 10u
vrh refh 0 {vrefh_level}
vrl refl 0 {vrefl_level}
rrh refh vrefh 1k
rrl refl vrefl 1k

* a1 held: vc and a1out on one source, vg1 and a1n at a1's virtual ground, vcmi. a1's own output
* pin is left open
vvc vc 0 {vc_level}
vsum vg1 vcmi pwl(0 0 50n 0 51n {sum_step})
va1n a1n vg1 pwl(0 0 50n 0 51n {a1n_step})

* phases of the fast range at 1.2 V, each line and its complement as the sequencer's output cells
* drive them
vrst rst_l 0 pulse({vddd} 0 {start} {edge} {edge} {33.5*clock-edge} {period})
vrst_b rst_lb 0 pulse(0 {vddd} {start+skew_rst} {edge} {edge} {33.5*clock-edge} {period})
vsteer steer_l 0 pulse({vddd} 0 {start} {edge} {edge} {30*clock-edge} {period})
vsteer_b steer_lb 0 pulse(0 {vddd} {start+skew_steer} {edge} {edge} {30*clock-edge} {period})
vsamp_bot samp_bot_l 0 pulse({vddd} 0 {start+30.5*clock} {edge} {edge} {3*clock-edge} {period})
vsamp_bot_b samp_bot_lb 0 pulse(0 {vddd} {start+30.5*clock+skew_samp_bot} {edge} {edge} {3*clock-edge} {period})
vsamp_top samp_top_l 0 pulse({vddd} 0 {start+31*clock} {edge} {edge} {2.5*clock-edge} {period})
vsamp_top_b samp_top_lb 0 pulse(0 {vddd} {start+31*clock+skew_samp_top} {edge} {edge} {2.5*clock-edge} {period})
vxfer xfer_l 0 pulse(0 {vddd} {start+31.5*clock} {edge} {edge} {1.5*clock-edge} {period})
vxfer_b xfer_lb 0 pulse({vddd} 0 {start+31.5*clock+skew_xfer} {edge} {edge} {1.5*clock-edge} {period})
vaz az_l 0 0
vaz_b az_lb 0 {vddd}
vdrive drive_l 0 {vddd}
vdrive_b drive_lb 0 0
vpreset preset_l 0 0
vpreset_b preset_lb 0 {vddd}
vslow slow_l 0 0
vslow_b slow_lb 0 {vddd}
vdir dir_l 0 0
vdir_b dir_lb 0 {vddd}

* analog macro, a2 closed on c3 as one level up, and the column line
xanalog vdda 0 ibias vrefh vrefl ramp vg2 vg2 a1amp vc vc vg1 a1n vcmi
+ rst_l steer_l samp_top_l samp_bot_l xfer_l az_l drive_l preset_l slow_l
+ rst_lb steer_lb samp_top_lb samp_bot_lb xfer_lb az_lb drive_lb preset_lb slow_lb dir_l dir_lb ramp_analog
xline ramp far 0 column_line

* charge through vsum (into vg1 and a1n) and through va1n (into a1n alone), integrated in the
* circuit so that it follows the simulator's own charge balance; 1 mV is 1 fC
fcharge 0 charge vsum 1
ccharge charge 0 1p
rcharge charge 0 1t
fcharge_a1n 0 charge_a1n va1n 1
ccharge_a1n charge_a1n 0 1p
rcharge_a1n charge_a1n 0 1t

.control
save v(ramp) v(vrefl) v(vc) v(charge) v(charge_a1n)

* times below follow start, clock and period above

* vc search on the first ramp, extrapolated from 5 and 15 clocks to the steering edge at 30;
* the extrapolation stays valid where a wrong guess would take the end out of a2's range
let iteration = 0
while iteration < 8
  reset
  tran 1n 1u
  meas tran vc_now find v(vc) at=100n
  meas tran early find v(ramp) at=450n
  meas tran middle find v(ramp) at=950n
  meas tran reference find v(vrefl) at=950n
  let miss = middle - 1.5*(early - middle) - reference
  set vc_b = "$&vc_now"
  set miss_b = "$&miss"
  if abs(miss) < 0.2m
    break
  end
  if iteration = 0
    let vc_next = vc_now + 0.01
  else
    let vc_next = $vc_b - ($miss_b)*($vc_b - $vc_a)/(($miss_b) - ($miss_a))
  end
  set vc_a = "$vc_b"
  set miss_a = "$miss_b"
  alterparam vc_level = $&vc_next
  let iteration = iteration + 1
end

* loop weight of a1n against vg1, (c1 + c2 + cp)/c1, from 10 mV steps while the phases still rest:
* vg1 and a1n together, then a1n alone
alterparam sum_step = 10m
reset
tran 0.1n 150n
meas tran sum_before find v(charge) at=40n
meas tran sum_after find v(charge) at=140n
meas tran a1n_before find v(charge_a1n) at=40n
meas tran a1n_after find v(charge_a1n) at=140n
set sum_both = "$&sum_after"
set sum_both_0 = "$&sum_before"
set a1n_both = "$&a1n_after"
set a1n_both_0 = "$&a1n_before"
alterparam sum_step = 0
alterparam a1n_step = 10m
reset
tran 0.1n 150n
meas tran sum_before find v(charge) at=40n
meas tran sum_after find v(charge) at=140n
meas tran a1n_before find v(charge_a1n) at=40n
meas tran a1n_after find v(charge_a1n) at=140n
alterparam a1n_step = 0
* a 10 mV step across 1 pF moves v(charge) by 10 mV
let c1_pf = abs((a1n_after - a1n_before) - (sum_after - sum_before))*100
let rest_pf = abs(($sum_both - $sum_both_0) - ($a1n_both - $a1n_both_0))*100
let weight = (c1_pf + rest_pf)/c1_pf
set weight = "$&weight"
echo "c1_pf = $&c1_pf"
echo "rest_pf = $&rest_pf"
echo "a1n_weight = $&weight"

* two references 5 mV apart at that vc; the window is the last full period, from the middle of
* the second ramp to the middle of the third, and holds the second transfer. the charge on a1n
* counts with the loop's weight
set first
foreach vrefl 1.0 0.995
  alterparam vrefl_level = $vrefl
  reset
  tran 1n 5.25u
  meas tran charge_start find v(charge) at=3.2u
  meas tran charge_end find v(charge) at=5.2u
  meas tran a1n_start find v(charge_a1n) at=3.2u
  meas tran a1n_end find v(charge_a1n) at=5.2u
  meas tran held find v(ramp) at=3.845u
  meas tran sampled find v(vrefl) at=3.745u
  let a1n_window = (a1n_end - a1n_start)*1000
  let charge_window = (charge_end - charge_start)*1000 + ($weight - 1)*a1n_window
  let signal = (held - sampled)*1000
  if $?first
    set charge_a = "$&charge_window"
    set signal_a = "$&signal"
    set held_a = "$&held"
    set a1n_a = "$&a1n_window"
    unset first
  else
    set charge_b = "$&charge_window"
    set signal_b = "$&signal"
  end
end

* charge at zero signal, from the two runs' charge against held ramp minus sampled reference
let cf_pf = (($charge_b) - ($charge_a))/(($signal_b) - ($signal_a))
let charge_fc = ($charge_a) - cf_pf*($signal_a)
if abs($miss_b) < 0.2m
  echo "charge_fc = $&charge_fc"
else
  echo "vc search left the ramp's end $miss_b V from vrefl"
end
echo "a1n_charge_fc = $a1n_a"
echo "cf_pf = $&cf_pf"
echo "v_end = $held_a"
echo "vc = $vc_b"
.endc
.end
