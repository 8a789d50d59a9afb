* culvert_mux2_1: S to X rising in its two side states, ff, 1.32 V, -40 C
* Run by make side-states from build/benches, beside the kit's .spiceinit.
.lib cornerMOSlv.lib mos_ff
.include ../extracted/culvert_mux2_1.spice
.temp -40
.param vdd=1.32

vdd vdd 0 {vdd}

* A1 = 1, A0 = 0: X follows S rising
va0_rise a0_rise 0 0
va1_rise a1_rise 0 {vdd}
vs_rise s_rise 0 pwl(0 0 1n 0 1.05n {vdd})
xrise a0_rise a1_rise s_rise x_rise vdd 0 culvert_mux2_1
cload_rise x_rise 0 5f

* A1 = 0, A0 = 1: X follows S falling, through the select inverter
va0_fall a0_fall 0 {vdd}
va1_fall a1_fall 0 0
vs_fall s_fall 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xfall a0_fall a1_fall s_fall x_fall vdd 0 culvert_mux2_1
cload_fall x_fall 0 5f

.control
set num_threads=1
tran 1p 3n
meas tran delay_s_rising_ps trig v(s_rise) val=0.66 rise=1 targ v(x_rise) val=0.66 rise=1
meas tran delay_s_falling_ps trig v(s_fall) val=0.66 fall=1 targ v(x_fall) val=0.66 rise=1
let delay_s_rising_ps = delay_s_rising_ps * 1e12
let delay_s_falling_ps = delay_s_falling_ps * 1e12
print delay_s_rising_ps delay_s_falling_ps
.endc
.end
