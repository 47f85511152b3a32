gec_ring_stage_1 ring oscillators, one enabled and one disabled

vsupply vdd 0 {vdd}
vhalf half 0 {vdd/2}

* enable drivers
venable_on enable_on_in 0 {vdd}
venable_off enable_off_in 0 pwl(0 {vdd} 4n {vdd} 4.05n 0)
xenable_on en_on enable_on_in vdd 0 sg13g2_buf_1
xenable_off en_off enable_off_in vdd 0 sg13g2_buf_1

* enabled ring
xon1 on5 en_on on1 tap_on1 vdd 0 gec_ring_stage_1
xon2 on1 en_on on2 tap_on2 vdd 0 gec_ring_stage_1
xon3 on2 en_on on3 tap_on3 vdd 0 gec_ring_stage_1
xon4 on3 en_on on4 tap_on4 vdd 0 gec_ring_stage_1
xon5 on4 en_on on5 tap_on5 vdd 0 gec_ring_stage_1

* disabled ring
xoff1 off5 en_off off1 tap_off1 vdd 0 gec_ring_stage_1
xoff2 off1 en_off off2 tap_off2 vdd 0 gec_ring_stage_1
xoff3 off2 en_off off3 tap_off3 vdd 0 gec_ring_stage_1
xoff4 off3 en_off off4 tap_off4 vdd 0 gec_ring_stage_1
xoff5 off4 en_off off5 tap_off5 vdd 0 gec_ring_stage_1

* tap samplers, clock held low and reset released
xflop_on1 q_on1 qn_on1 0 tap_on1 vdd vdd 0 sg13g2_dfrbp_1
xflop_on2 q_on2 qn_on2 0 tap_on2 vdd vdd 0 sg13g2_dfrbp_1
xflop_on3 q_on3 qn_on3 0 tap_on3 vdd vdd 0 sg13g2_dfrbp_1
xflop_on4 q_on4 qn_on4 0 tap_on4 vdd vdd 0 sg13g2_dfrbp_1
xflop_on5 q_on5 qn_on5 0 tap_on5 vdd vdd 0 sg13g2_dfrbp_1
xflop_off1 q_off1 qn_off1 0 tap_off1 vdd vdd 0 sg13g2_dfrbp_1
xflop_off2 q_off2 qn_off2 0 tap_off2 vdd vdd 0 sg13g2_dfrbp_1
xflop_off3 q_off3 qn_off3 0 tap_off3 vdd vdd 0 sg13g2_dfrbp_1
xflop_off4 q_off4 qn_off4 0 tap_off4 vdd vdd 0 sg13g2_dfrbp_1
xflop_off5 q_off5 qn_off5 0 tap_off5 vdd vdd 0 sg13g2_dfrbp_1

* both rings start from one low node, so the disabled ring runs until its EN falls at 4 ns
.ic v(on1)=0 v(off1)=0

* the analysis runs here and not from a .tran line, which ngspice -b would run a second time
* after this block
.control
tran 5p 26n 0 5p

* five periods of the enabled ring after start-up
meas tran first_rise when v(tap_on1)=v(half) rise=1 td=2n
meas tran last_rise when v(tap_on1)=v(half) rise=6 td=2n
let freq_mhz = 5 / (last_rise - first_rise) / 1e6
print freq_mhz

* edges of the disabled ring from 6 to 26 ns, once it has run
meas tran disabled_ran when v(tap_off1)=v(half) rise=3 from=0 to=4n
let window = (time ge 6n) and (time le 26n)
let last = length(time) - 1
* the count rests on disabled_ran, so a disabled ring that never ran voids the run
let toggles_disabled = 0 * disabled_ran
foreach tap tap_off1 tap_off2 tap_off3 tap_off4 tap_off5
  let high = v($tap) gt v(half)
  let change = abs(high[1,last] - high[0,last-1]) * window[1,last]
  let toggles_disabled = toggles_disabled + mean(change) * length(change)
end
print toggles_disabled
.endc

.end
