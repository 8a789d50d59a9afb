* Pass-transistor mux beside the two static muxes: pass level, restoring threshold, state power and delay

* TIMING AND LOAD
* The falling edge waits until N has been read 10 ns after the rising edge.
.param edge_rise=0.5n edge_fall=11n ramp=100p settle=10n load=10f

* The .control section sees these values only through .csparam.
.csparam supply={vdd}
.csparam half={vdd/2}
.csparam after_rise={edge_rise+ramp/2+settle}
.csparam after_fall={edge_fall+ramp/2+settle}

vdd vdd 0 {vdd}
vhigh high 0 {vdd}

* Every switching input hangs on this one ideal ramp (100 ps rail to rail).
va a 0 pwl(0 0 {edge_rise} 0 {edge_rise+ramp} {vdd} {edge_fall} {vdd} {edge_fall+ramp} 0)

* DELAY AT 10 FF
* ours: A0 A1 S X, the kit's: X A0 A1 S
* A select arc switches with A0 = 0 and A1 = 1, so X follows every input.
xmux2p_a0 a 0 0 mux2p_a0 vdd 0 culvert_mux2p_1
xmux2p_a1 0 a high mux2p_a1 vdd 0 culvert_mux2p_1
xmux2p_s 0 high a mux2p_s vdd 0 culvert_mux2p_1
xmux2_a0 a 0 0 mux2_a0 vdd 0 culvert_mux2_1
xmux2_a1 0 a high mux2_a1 vdd 0 culvert_mux2_1
xmux2_s 0 high a mux2_s vdd 0 culvert_mux2_1
xkit_mux2_a0 kit_mux2_a0 a 0 0 vdd 0 sg13g2_mux2_1
xkit_mux2_a1 kit_mux2_a1 0 a high vdd 0 sg13g2_mux2_1
xkit_mux2_s kit_mux2_s 0 high a vdd 0 sg13g2_mux2_1
cmux2p_a0 mux2p_a0 0 {load}
cmux2p_a1 mux2p_a1 0 {load}
cmux2p_s mux2p_s 0 {load}
cmux2_a0 mux2_a0 0 {load}
cmux2_a1 mux2_a1 0 {load}
cmux2_s mux2_s 0 {load}
ckit_mux2_a0 kit_mux2_a0 0 {load}
ckit_mux2_a1 kit_mux2_a1 0 {load}
ckit_mux2_s kit_mux2_s 0 {load}

* LEVEL OF N AFTER THE EDGE
* A0 drives N with S = 0, and A1 = 0 leaves the off pass device leaking from N.
* The source on NB keeps the restorer off, so that N shows the level that the pass device alone reaches.
xmux2p_pass a 0 0 mux2p_pass vdd 0 culvert_mux2p_1
vmux2p_pass_hold xmux2p_pass.nb 0 {vdd}
xmux2p_free a 0 0 mux2p_free vdd 0 culvert_mux2p_1
* N of a static cell is the inverse of A0, so it rises on the falling edge. These cells have no
* restorer, so one copy gives both the held and the free level.
xmux2_pass a 0 0 mux2_pass vdd 0 culvert_mux2_1
xkit_mux2_pass kit_mux2_pass a 0 0 vdd 0 sg13g2_mux2_1

* LEVEL OF N AT DC
xmux2p_dc high 0 0 mux2p_dc vdd 0 culvert_mux2p_1
vmux2p_dc_hold xmux2p_dc.nb 0 {vdd}
xmux2_dc 0 0 0 mux2_dc vdd 0 culvert_mux2_1
xkit_mux2_dc kit_mux2_dc 0 0 0 vdd 0 sg13g2_mux2_1

* RESTORING THRESHOLD
* N of each copy follows the swept node. The restorer of culvert_mux2p_1 stays in place.
vsweep sweep 0 0
xmux2p_vm 0 0 0 mux2p_vm vdd 0 culvert_mux2p_1
xmux2_vm 0 0 0 mux2_vm vdd 0 culvert_mux2_1
xkit_mux2_vm kit_mux2_vm 0 0 0 vdd 0 sg13g2_mux2_1
emux2p_vm xmux2p_vm.n 0 sweep 0 1
emux2_vm xmux2_vm.x_n 0 sweep 0 1
ekit_mux2_vm xkit_mux2_vm.net6 0 sweep 0 1

* STATE POWER
* Each copy has a supply and three input drivers of its own. The state is A1 = 1, A0 = 0, S = 0,
* and its mirror A0 = 1, A1 = 0, S = 1.

* culvert_mux2p_1
vmux2p_state_vdd mux2p_state_vdd 0 {vdd}
vmux2p_state_a0 mux2p_state_a0 0 0
vmux2p_state_a1 mux2p_state_a1 0 {vdd}
vmux2p_state_s mux2p_state_s 0 0
xmux2p_state mux2p_state_a0 mux2p_state_a1 mux2p_state_s mux2p_state_x mux2p_state_vdd 0 culvert_mux2p_1
vmux2p_mirror_vdd mux2p_mirror_vdd 0 {vdd}
vmux2p_mirror_a0 mux2p_mirror_a0 0 {vdd}
vmux2p_mirror_a1 mux2p_mirror_a1 0 0
vmux2p_mirror_s mux2p_mirror_s 0 {vdd}
xmux2p_mirror mux2p_mirror_a0 mux2p_mirror_a1 mux2p_mirror_s mux2p_mirror_x mux2p_mirror_vdd 0 culvert_mux2p_1

* culvert_mux2_1
vmux2_state_vdd mux2_state_vdd 0 {vdd}
vmux2_state_a0 mux2_state_a0 0 0
vmux2_state_a1 mux2_state_a1 0 {vdd}
vmux2_state_s mux2_state_s 0 0
xmux2_state mux2_state_a0 mux2_state_a1 mux2_state_s mux2_state_x mux2_state_vdd 0 culvert_mux2_1
vmux2_mirror_vdd mux2_mirror_vdd 0 {vdd}
vmux2_mirror_a0 mux2_mirror_a0 0 {vdd}
vmux2_mirror_a1 mux2_mirror_a1 0 0
vmux2_mirror_s mux2_mirror_s 0 {vdd}
xmux2_mirror mux2_mirror_a0 mux2_mirror_a1 mux2_mirror_s mux2_mirror_x mux2_mirror_vdd 0 culvert_mux2_1

* sg13g2_mux2_1
vkit_mux2_state_vdd kit_mux2_state_vdd 0 {vdd}
vkit_mux2_state_a0 kit_mux2_state_a0 0 0
vkit_mux2_state_a1 kit_mux2_state_a1 0 {vdd}
vkit_mux2_state_s kit_mux2_state_s 0 0
xkit_mux2_state kit_mux2_state_x kit_mux2_state_a0 kit_mux2_state_a1 kit_mux2_state_s kit_mux2_state_vdd 0 sg13g2_mux2_1
vkit_mux2_mirror_vdd kit_mux2_mirror_vdd 0 {vdd}
vkit_mux2_mirror_a0 kit_mux2_mirror_a0 0 {vdd}
vkit_mux2_mirror_a1 kit_mux2_mirror_a1 0 0
vkit_mux2_mirror_s kit_mux2_mirror_s 0 {vdd}
xkit_mux2_mirror kit_mux2_mirror_x kit_mux2_mirror_a0 kit_mux2_mirror_a1 kit_mux2_mirror_s kit_mux2_mirror_vdd 0 sg13g2_mux2_1

* SWITCHING ENERGY
* A0 toggles once up and once down with S = 0 and A1 = 0, and each copy has a supply of its own.
vmux2p_energy_vdd mux2p_energy_vdd 0 {vdd}
xmux2p_energy a 0 0 mux2p_energy mux2p_energy_vdd 0 culvert_mux2p_1
vmux2_energy_vdd mux2_energy_vdd 0 {vdd}
xmux2_energy a 0 0 mux2_energy mux2_energy_vdd 0 culvert_mux2_1
vkit_mux2_energy_vdd kit_mux2_energy_vdd 0 {vdd}
xkit_mux2_energy kit_mux2_energy a 0 0 kit_mux2_energy_vdd 0 sg13g2_mux2_1
cmux2p_energy mux2p_energy 0 {load}
cmux2_energy mux2_energy 0 {load}
ckit_mux2_energy kit_mux2_energy 0 {load}

.control
set num_threads=1

* LEVEL OF N AT DC AND STATE POWER
op
let mux2p_internal_high_dc_v = v(xmux2p_dc.n)
let mux2_internal_high_dc_v = v(xmux2_dc.x_n)
let kit_mux2_internal_high_dc_v = v(xkit_mux2_dc.net6)
print mux2p_internal_high_dc_v mux2_internal_high_dc_v kit_mux2_internal_high_dc_v

* Power drawn is -V*I summed over the copy's supply and its three input drivers. ngspice counts a
* source's current from + to - through the source, so it is negative while the source delivers.
foreach cell mux2p mux2 kit_mux2
  foreach copy state mirror
    let {$cell}_{$copy}_nw = 0
    foreach pin vdd a0 a1 s
      let {$cell}_{$copy}_nw = {$cell}_{$copy}_nw - v({$cell}_{$copy}_{$pin}) * i(v{$cell}_{$copy}_{$pin}) * 1e9
    end
  end
  let {$cell}_state_power_nw = {$cell}_state_nw
  let {$cell}_state_power_mirror_nw = {$cell}_mirror_nw
  let {$cell}_branch_power_nw = -v({$cell}_state_a1) * i(v{$cell}_state_a1) * 1e9
  print {$cell}_state_power_nw {$cell}_state_power_mirror_nw {$cell}_branch_power_nw
end

* AGAINST THE KIT
let mux2p_state_power_ratio = mux2p_state_power_nw / kit_mux2_state_power_nw
print mux2p_state_power_ratio

* RESTORING THRESHOLD AND MARGIN
dc vsweep 0 $&supply 5m
meas dc mux2p_restore_vm_v when v(xmux2p_vm.nb)=$&half
meas dc mux2_restore_vm_v when v(mux2_vm)=$&half
meas dc kit_mux2_restore_vm_v when v(kit_mux2_vm)=$&half
foreach cell mux2p mux2 kit_mux2
  let {$cell}_high_margin_v = op1.{$cell}_internal_high_dc_v - {$cell}_restore_vm_v
  print {$cell}_high_margin_v
end

* A 10 ps step keeps every delay within 1 ps of what a 1 ps step gives, in a sixth of the time.
tran 10p 21.5n 0 10p

* LEVEL OF N AFTER THE EDGE
meas tran mux2p_internal_high_v find v(xmux2p_pass.n) at=$&after_rise
meas tran mux2_internal_high_v find v(xmux2_pass.x_n) at=$&after_fall
meas tran kit_mux2_internal_high_v find v(xkit_mux2_pass.net6) at=$&after_fall
let mux2p_below_vdd = v(vdd) - v(xmux2p_free.n)
let mux2_below_vdd = v(vdd) - v(xmux2_pass.x_n)
let kit_mux2_below_vdd = v(vdd) - v(xkit_mux2_pass.net6)
meas tran mux2p_restored_deficit_v find mux2p_below_vdd at=$&after_rise
meas tran mux2_restored_deficit_v find mux2_below_vdd at=$&after_fall
meas tran kit_mux2_restored_deficit_v find kit_mux2_below_vdd at=$&after_fall

* DELAYS AT 10 FF
foreach cell mux2p mux2 kit_mux2
  let {$cell}_delay_ps = vector(6)
  let index = 0
  foreach input a0 a1 s
    meas tran {$cell}_{$input}_rise_s trig v(a) val=$&half rise=1 targ v({$cell}_{$input}) val=$&half rise=1
    meas tran {$cell}_{$input}_fall_s trig v(a) val=$&half fall=1 targ v({$cell}_{$input}) val=$&half fall=1
    let {$cell}_{$input}_rise_ps = {$cell}_{$input}_rise_s * 1e12
    let {$cell}_{$input}_fall_ps = {$cell}_{$input}_fall_s * 1e12
    print {$cell}_{$input}_rise_ps {$cell}_{$input}_fall_ps
    let {$cell}_delay_ps[index] = {$cell}_{$input}_rise_ps
    let {$cell}_delay_ps[index + 1] = {$cell}_{$input}_fall_ps
    let index = index + 2
  end
  let {$cell}_delay_worst_ps = vecmax({$cell}_delay_ps)
  print {$cell}_delay_worst_ps
end

* ENERGY OF ONE CYCLE AND ENERGY TIMES DELAY
* The charge over the cycle less the leakage before the first edge, at the supply's voltage.
let cycle_start = 0.3e-9
let cycle_end = 21.4e-9
foreach cell mux2p mux2 kit_mux2
  meas tran {$cell}_cycle_charge integ i(v{$cell}_energy_vdd) from=$&cycle_start to=$&cycle_end
  meas tran {$cell}_leak_current find i(v{$cell}_energy_vdd) at=$&cycle_start
  let {$cell}_energy_fj = -($&supply) * ({$cell}_cycle_charge - {$cell}_leak_current * (cycle_end - cycle_start)) * 1e15
  let {$cell}_edp_fj_ns = {$cell}_energy_fj * {$cell}_delay_worst_ps * 1e-3
  print {$cell}_energy_fj {$cell}_edp_fj_ns
end

* AGAINST CULVERT_MUX2_1
let mux2p_delay_ratio = mux2p_delay_worst_ps / mux2_delay_worst_ps
let mux2p_energy_ratio = mux2p_energy_fj / mux2_energy_fj
let mux2p_edp_ratio = mux2p_edp_fj_ns / mux2_edp_fj_ns
print mux2p_delay_ratio mux2p_energy_ratio mux2p_edp_ratio
.endc
.end
