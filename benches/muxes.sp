* Two- and four-input multiplexers beside the kit's: delay from every input at 10 fF and drive from the delay slope to 100 fF

* CELL AREAS
* um2, from the SIZE line of each cell's LEF
.param area_mux21=19.3536          $ culvert_mux2_1, 3.84 x 5.04
.param area_mux24=41.1264          $ culvert_mux2_4, 8.16 x 5.04
.param area_kit_mux21=18.144       $ sg13g2_mux2_1, 4.8 x 3.78
.param area_kit_mux22=19.9584      $ sg13g2_mux2_2, 5.28 x 3.78
.param area_mux41=58.0608          $ culvert_mux4_1, 11.52 x 5.04
.param area_kit_mux41=38.1024      $ sg13g2_mux4_1, 10.08 x 3.78

* LOADS
.param load_small=10f load_large=100f

* The .control section sees these values only through .csparam.
.csparam area_mux21={area_mux21}
.csparam area_mux24={area_mux24}
.csparam area_kit_mux21={area_kit_mux21}
.csparam area_kit_mux22={area_kit_mux22}
.csparam area_mux41={area_mux41}
.csparam area_kit_mux41={area_kit_mux41}
.csparam load_span={load_large-load_small}
.csparam half={vdd/2}

vdd vdd 0 {vdd}
vhigh high 0 {vdd}

* Every switching input hangs on this one ideal ramp (100 ps rail to rail). The other inputs select
* the switching one, and a select input switches with A0 = 0 and the other data input at 1, so X
* follows it. A data arc of a four-input mux holds the other data inputs at 0. S0 switches with S1 = 0,
* A1 = 1 and the rest at 0, and S1 with S0 = 0, A2 = 1 and the rest at 0.
va a 0 pwl(0 0 0.5n 0 0.6n {vdd} 2.5n {vdd} 2.6n 0)

* TWO-INPUT MUXES AT 10 FF
* ours: A0 A1 S X, the kit's: X A0 A1 S
xmux21_a0 a 0 0 mux21_a0 vdd 0 culvert_mux2_1
xmux21_a1 0 a high mux21_a1 vdd 0 culvert_mux2_1
xmux21_s 0 high a mux21_s vdd 0 culvert_mux2_1
xmux24_a0 a 0 0 mux24_a0 vdd 0 culvert_mux2_4
xmux24_a1 0 a high mux24_a1 vdd 0 culvert_mux2_4
xmux24_s 0 high a mux24_s vdd 0 culvert_mux2_4
xkit_mux21_a0 kit_mux21_a0 a 0 0 vdd 0 sg13g2_mux2_1
xkit_mux21_a1 kit_mux21_a1 0 a high vdd 0 sg13g2_mux2_1
xkit_mux21_s kit_mux21_s 0 high a vdd 0 sg13g2_mux2_1
xkit_mux22_a0 kit_mux22_a0 a 0 0 vdd 0 sg13g2_mux2_2
xkit_mux22_a1 kit_mux22_a1 0 a high vdd 0 sg13g2_mux2_2
xkit_mux22_s kit_mux22_s 0 high a vdd 0 sg13g2_mux2_2

* FOUR-INPUT MUXES AT 10 FF
* ours: A0 A1 A2 A3 S0 S1 X, the kit's: X A0 A1 A2 A3 S0 S1
xmux41_a0 a 0 0 0 0 0 mux41_a0 vdd 0 culvert_mux4_1
xmux41_a1 0 a 0 0 high 0 mux41_a1 vdd 0 culvert_mux4_1
xmux41_a2 0 0 a 0 0 high mux41_a2 vdd 0 culvert_mux4_1
xmux41_a3 0 0 0 a high high mux41_a3 vdd 0 culvert_mux4_1
xmux41_s0 0 high 0 0 a 0 mux41_s0 vdd 0 culvert_mux4_1
xmux41_s1 0 0 high 0 0 a mux41_s1 vdd 0 culvert_mux4_1
xkit_mux41_a0 kit_mux41_a0 a 0 0 0 0 0 vdd 0 sg13g2_mux4_1
xkit_mux41_a1 kit_mux41_a1 0 a 0 0 high 0 vdd 0 sg13g2_mux4_1
xkit_mux41_a2 kit_mux41_a2 0 0 a 0 0 high vdd 0 sg13g2_mux4_1
xkit_mux41_a3 kit_mux41_a3 0 0 0 a high high vdd 0 sg13g2_mux4_1
xkit_mux41_s0 kit_mux41_s0 0 high 0 0 a 0 vdd 0 sg13g2_mux4_1
xkit_mux41_s1 kit_mux41_s1 0 0 high 0 0 a vdd 0 sg13g2_mux4_1

* DRIVE, FROM A0 AT 100 FF
xmux21_large a 0 0 mux21_large vdd 0 culvert_mux2_1
xmux24_large a 0 0 mux24_large vdd 0 culvert_mux2_4
xkit_mux21_large kit_mux21_large a 0 0 vdd 0 sg13g2_mux2_1
xkit_mux22_large kit_mux22_large a 0 0 vdd 0 sg13g2_mux2_2
xmux41_large a 0 0 0 0 0 mux41_large vdd 0 culvert_mux4_1
xkit_mux41_large kit_mux41_large a 0 0 0 0 0 vdd 0 sg13g2_mux4_1

* OUTPUT LOADS
cmux21_a0 mux21_a0 0 {load_small}
cmux21_a1 mux21_a1 0 {load_small}
cmux21_s mux21_s 0 {load_small}
cmux24_a0 mux24_a0 0 {load_small}
cmux24_a1 mux24_a1 0 {load_small}
cmux24_s mux24_s 0 {load_small}
ckit_mux21_a0 kit_mux21_a0 0 {load_small}
ckit_mux21_a1 kit_mux21_a1 0 {load_small}
ckit_mux21_s kit_mux21_s 0 {load_small}
ckit_mux22_a0 kit_mux22_a0 0 {load_small}
ckit_mux22_a1 kit_mux22_a1 0 {load_small}
ckit_mux22_s kit_mux22_s 0 {load_small}
cmux41_a0 mux41_a0 0 {load_small}
cmux41_a1 mux41_a1 0 {load_small}
cmux41_a2 mux41_a2 0 {load_small}
cmux41_a3 mux41_a3 0 {load_small}
cmux41_s0 mux41_s0 0 {load_small}
cmux41_s1 mux41_s1 0 {load_small}
ckit_mux41_a0 kit_mux41_a0 0 {load_small}
ckit_mux41_a1 kit_mux41_a1 0 {load_small}
ckit_mux41_a2 kit_mux41_a2 0 {load_small}
ckit_mux41_a3 kit_mux41_a3 0 {load_small}
ckit_mux41_s0 kit_mux41_s0 0 {load_small}
ckit_mux41_s1 kit_mux41_s1 0 {load_small}
cmux21_large mux21_large 0 {load_large}
cmux24_large mux24_large 0 {load_large}
ckit_mux21_large kit_mux21_large 0 {load_large}
ckit_mux22_large kit_mux22_large 0 {load_large}
cmux41_large mux41_large 0 {load_large}
ckit_mux41_large kit_mux41_large 0 {load_large}

.control
set num_threads=1
tran 1p 4.5n 0 1p

* DELAYS AT 10 FF
* Every arc here follows its input, so the edge names that of the input and of X.
foreach arc mux21_a0 mux21_a1 mux21_s mux24_a0 mux24_a1 mux24_s kit_mux21_a0 kit_mux21_a1 kit_mux21_s kit_mux22_a0 kit_mux22_a1 kit_mux22_s mux41_a0 mux41_a1 mux41_a2 mux41_a3 mux41_s0 mux41_s1 kit_mux41_a0 kit_mux41_a1 kit_mux41_a2 kit_mux41_a3 kit_mux41_s0 kit_mux41_s1
  meas tran {$arc}_rise_s trig v(a) val=$&half rise=1 targ v({$arc}) val=$&half rise=1
  meas tran {$arc}_fall_s trig v(a) val=$&half fall=1 targ v({$arc}) val=$&half fall=1
  let {$arc}_rise_ps = {$arc}_rise_s * 1e12
  let {$arc}_fall_ps = {$arc}_fall_s * 1e12
  print {$arc}_rise_ps {$arc}_fall_ps
end

* DRIVE AND RESISTANCE TIMES AREA
foreach cell mux21 mux24 kit_mux21 kit_mux22 mux41 kit_mux41
  meas tran {$cell}_large_rise_s trig v(a) val=$&half rise=1 targ v({$cell}_large) val=$&half rise=1
  meas tran {$cell}_large_fall_s trig v(a) val=$&half fall=1 targ v({$cell}_large) val=$&half fall=1
  foreach edge rise fall
    let {$cell}_r_{$edge}_kohm = ({$cell}_large_{$edge}_s - {$cell}_a0_{$edge}_s) / load_span / 1e3
    let {$cell}_ra_{$edge}_kohm_um2 = {$cell}_r_{$edge}_kohm * area_{$cell}
    print {$cell}_r_{$edge}_kohm {$cell}_ra_{$edge}_kohm_um2
  end
end

* AGAINST THE KIT
foreach edge rise fall
  let mux24_ra_ratio_{$edge} = mux24_ra_{$edge}_kohm_um2 / kit_mux22_ra_{$edge}_kohm_um2
  print mux24_ra_ratio_{$edge}
end

* SLOWEST DATA ARC OF EACH FOUR-INPUT MUX
foreach cell mux41 kit_mux41
  let {$cell}_data_ps = vector(8)
  let index = 0
  foreach input a0 a1 a2 a3
    foreach edge rise fall
      let {$cell}_data_ps[index] = {$cell}_{$input}_{$edge}_ps
      let index = index + 1
    end
  end
  let {$cell}_data_worst_ps = vecmax({$cell}_data_ps)
  print {$cell}_data_worst_ps
end

* FOUR-INPUT MUX AGAINST THE KIT
let mux41_data_delay_ratio = mux41_data_worst_ps / kit_mux41_data_worst_ps
let mux41_area_ratio = area_mux41 / area_kit_mux41
print mux41_data_delay_ratio mux41_area_ratio
.endc
.end
