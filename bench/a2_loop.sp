a2 loop gain, broken at its inverting input gate with the real load
.include cells.spice
.include line.spice
.param vdd=3.3 vddd=1.2
.param p_rst=1 p_steer=0 p_samp=1 p_xfer=0 p_az=0 p_slow=0 p_dir=0
.param vrefh=2.45 vrefl=1.149 ramp_drop=0

* supplies and references
vsup vdda 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u
vrh refh 0 {vrefh}
vrl refl 0 {vrefl}
rrh refh vrefh 1k
rrl refl vrefl 1k

* phases held at one configuration
.include phases_dc.spice

* generator with a2's loop opened at the gate
xcore vdda 0 ibias vrefh vrefl ramp vg2 a2g a1out a1out vc vg1 a1n
+ rst_l steer_l samp_top_l samp_bot_l xfer_l az_l drive_l preset_l slow_l
+ rst_lb steer_lb samp_top_lb samp_bot_lb xfer_lb az_lb drive_lb preset_lb slow_lb dir_l dir_lb core

* tian's method: a voltage run and a current run at the same break, exact although the gate
* carries its own capacitance
vinject a2g vg2 dc 0 ac 0
iinject 0 vg2 dc 0 ac 0
xline ramp far 0 column_line

* dc path across c3 for the integrating configurations only: 10 Mohm puts its pole near 16 kHz
* with the fast c3, three decades below the crossover, and keeps every time constant short enough
* for the operating point to settle; a current into vg2 sets the output near the ramp's end
rdc ramp vg2 10meg
iend 0 vg2 {ramp_drop*1e-7}

* a1's loop closes only through capacitors, so it gets the same dc paths as in the a1 loop bench
rdc_vc vc a1n 10meg
rdc_vg1 vg1 a1n 10meg

* 10 Tohm from every node to ground, so that the nodes that a direction leaves between two off
* devices (a2's idle input pair's tail, the mirror's output) have a dc path; without it some
* configurations found no operating point on the extracted macro at ss_cold
.option rshunt=1e13

.control
let worst = 999
let names = 0
* reset, fast ramp start and end, slow ramp start and end, hold with cf on ramp; falling, then rising
foreach config 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  if $config = 1
    alterparam p_rst=1
    alterparam p_steer=0
    alterparam p_slow=0
    alterparam p_xfer=0
    alterparam p_samp=1
    alterparam ramp_drop=0
    alterparam p_dir=0
  end
  if $config = 2
    alterparam p_rst=0
    alterparam p_steer=1
    alterparam p_slow=0
    alterparam p_xfer=0
    alterparam p_samp=1
    alterparam ramp_drop=0
    alterparam p_dir=0
  end
  if $config = 3
    alterparam p_rst=0
    alterparam p_steer=1
    alterparam p_slow=0
    alterparam p_xfer=0
    alterparam p_samp=1
    alterparam ramp_drop=1.3
    alterparam p_dir=0
  end
  if $config = 4
    alterparam p_rst=0
    alterparam p_steer=1
    alterparam p_slow=1
    alterparam p_xfer=0
    alterparam p_samp=1
    alterparam ramp_drop=0
    alterparam p_dir=0
  end
  if $config = 5
    alterparam p_rst=0
    alterparam p_steer=1
    alterparam p_slow=1
    alterparam p_xfer=0
    alterparam p_samp=1
    alterparam ramp_drop=1.3
    alterparam p_dir=0
  end
  if $config = 6
    alterparam p_rst=0
    alterparam p_steer=1
    alterparam p_slow=0
    alterparam p_xfer=1
    alterparam p_samp=0
    alterparam ramp_drop=1.3
    alterparam p_dir=0
  end
  if $config = 7
    alterparam p_rst=1
    alterparam p_steer=0
    alterparam p_slow=1
    alterparam p_xfer=0
    alterparam p_samp=1
    alterparam ramp_drop=0
    alterparam p_dir=0
  end
  if $config = 8
    alterparam p_rst=1
    alterparam p_steer=0
    alterparam p_slow=0
    alterparam p_xfer=0
    alterparam p_samp=1
    alterparam ramp_drop=0
    alterparam p_dir=1
  end
  if $config = 9
    alterparam p_rst=0
    alterparam p_steer=1
    alterparam p_slow=0
    alterparam p_xfer=0
    alterparam p_samp=1
    alterparam ramp_drop=0
    alterparam p_dir=1
  end
  if $config = 10
    alterparam p_rst=0
    alterparam p_steer=1
    alterparam p_slow=0
    alterparam p_xfer=0
    alterparam p_samp=1
    alterparam ramp_drop=-1.3
    alterparam p_dir=1
  end
  if $config = 11
    alterparam p_rst=0
    alterparam p_steer=1
    alterparam p_slow=1
    alterparam p_xfer=0
    alterparam p_samp=1
    alterparam ramp_drop=0
    alterparam p_dir=1
  end
  if $config = 12
    alterparam p_rst=0
    alterparam p_steer=1
    alterparam p_slow=1
    alterparam p_xfer=0
    alterparam p_samp=1
    alterparam ramp_drop=-1.3
    alterparam p_dir=1
  end
  if $config = 13
    alterparam p_rst=0
    alterparam p_steer=1
    alterparam p_slow=0
    alterparam p_xfer=1
    alterparam p_samp=0
    alterparam ramp_drop=-1.3
    alterparam p_dir=1
  end
  if $config = 14
    alterparam p_rst=1
    alterparam p_steer=0
    alterparam p_slow=1
    alterparam p_xfer=0
    alterparam p_samp=1
    alterparam ramp_drop=0
    alterparam p_dir=1
  end
  reset
  alter vinject ac = 1
  alter iinject ac = 0
  ac dec 40 1k 2g
  let tv = -v(vg2)/v(a2g)
  set first = $curplot
  alter vinject ac = 0
  alter iinject ac = 1
  ac dec 40 1k 2g
  let ia = -i(vinject)
  let ti = (1 - ia)/ia
  let tv = {$first}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  * a loop gain that never crosses unity within the sweep regulates nothing, and counts as no margin
  let margin = 0
  let top_db = vecmax(loop_db)
  let bottom_db = vecmin(loop_db)
  if top_db > 0
    if bottom_db < 0
      meas ac ugf_hz when loop_db=0 cross=last
      meas ac phase_deg find loop_deg at=ugf_hz
      * phase at the crossover taken between -270 and +90 degrees
      let margin = 180 + phase_deg - 360*floor((phase_deg + 270)/360)
    end
  end
  echo "configuration $config"
  if margin = 0
    echo "no unity-gain crossing from 1 kHz to 2 GHz"
  end
  print margin
  if margin < worst
    let worst = margin
  end
end
let pm_deg = worst
print pm_deg
.endc
.end
