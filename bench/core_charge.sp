charge that one fast period leaves on vg1 of the drawn core, with vc held
.include line.spice
.param vdd=3.3
.param vrefh_level=2.3 vrefl_level=1.0

* bias levels below vdda from the bias block's operating point at tt. the bias's own vcmi is
* 0.09 V lower at ss_cold and 0.10 V higher at ff_hot, which moves charge_fc by under 0.1 fC
.param vcmi_drop=0.903 vcas_drop=1.069
.param vcmi_level={vdd-vcmi_drop} vcas_level={vdd-vcas_drop}
* starting guess for vc; the search below sets the level that ends the ramp near vrefl
.param vc_level={vdd-0.916}

* fast timing: one clock, one period, and the first opening of the reset switch
.param clock=50n period=2u start=200n edge=1n

* supplies, bias and references
vsupply vdda 0 {vdd}
ibias vdda a2_ib 10u
vcas vcas 0 {vcas_level}
vcmi vcmi 0 {vcmi_level}
vrh refh 0 {vrefh_level}
vrl refl 0 {vrefl_level}
rrh refh vrefh 1k
rrl refl vrefl 1k

* a1 held: vc and a1out on one source, vg1 at a1's virtual ground
vvc vc 0 {vc_level}
vsum vg1 0 {vcmi_level}
va1n a1n vg1 0

* phases of the fast range, each line and its complement
vrst rst 0 pulse({vdd} 0 {start} {edge} {edge} {33.5*clock-edge} {period})
vrst_b rst_b 0 pulse(0 {vdd} {start} {edge} {edge} {33.5*clock-edge} {period})
vsteer steer 0 pulse({vdd} 0 {start} {edge} {edge} {30*clock-edge} {period})
vsteer_b steer_b 0 pulse(0 {vdd} {start} {edge} {edge} {30*clock-edge} {period})
vsamp_bot samp_bot 0 pulse({vdd} 0 {start+30.5*clock} {edge} {edge} {3*clock-edge} {period})
vsamp_bot_b samp_bot_b 0 pulse(0 {vdd} {start+30.5*clock} {edge} {edge} {3*clock-edge} {period})
vsamp_top samp_top 0 pulse({vdd} 0 {start+31*clock} {edge} {edge} {2.5*clock-edge} {period})
vsamp_top_b samp_top_b 0 pulse(0 {vdd} {start+31*clock} {edge} {edge} {2.5*clock-edge} {period})
vxfer xfer 0 pulse(0 {vdd} {start+31.5*clock} {edge} {edge} {1.5*clock-edge} {period})
vxfer_b xfer_b 0 pulse({vdd} 0 {start+31.5*clock} {edge} {edge} {1.5*clock-edge} {period})
vaz az 0 0
vaz_b az_b 0 {vdd}
vdrive drive 0 {vdd}
vdrive_b drive_b 0 0
vpreset preset 0 0
vpreset_b preset_b 0 {vdd}
vslow slow 0 0
vslow_b slow_b 0 {vdd}

* drawn core, a2 closed on c3 as one level up, and the column line
xcore vdda 0 a2_ib vcas vcmi vrefh vrefl ramp vg2 vg2 vc vc vg1 a1n
+ rst rst_b steer steer_b samp_top samp_top_b samp_bot samp_bot_b xfer xfer_b
+ az az_b drive drive_b preset preset_b slow slow_b ramp_core
xline ramp far 0 column_line

* charge into vsum, integrated in the circuit so that it follows the simulator's own charge
* balance; 1 mV on v(charge) is 1 fC
fcharge 0 charge vsum 1
ccharge charge 0 1p
rcharge charge 0 1t

.control
save v(ramp) v(vrefl) v(vc) v(charge)

* times below follow start, clock and period above

* vc search on the first ramp, extrapolated from 5 and 15 clocks to the steering edge at 30;
* the extrapolation stays valid where a wrong guess would take the end out of a2's range
let iteration = 0
while iteration < 8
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
  reset
  let iteration = iteration + 1
end

* two references 5 mV apart at that vc; the window is the last full period, from the middle of
* the second ramp to the middle of the third, and holds the second transfer
set first
foreach vrefl 1.0 0.995
  alterparam vrefl_level = $vrefl
  reset
  tran 1n 5.25u
  meas tran charge_start find v(charge) at=3.2u
  meas tran charge_end find v(charge) at=5.2u
  meas tran held find v(ramp) at=3.845u
  meas tran sampled find v(vrefl) at=3.745u
  let charge_window = (charge_end - charge_start)*1000
  let signal = (held - sampled)*1000
  if $?first
    set charge_a = "$&charge_window"
    set signal_a = "$&signal"
    set held_a = "$&held"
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
echo "cf_pf = $&cf_pf"
echo "v_end = $held_a"
echo "vc = $vc_b"
.endc
.end
