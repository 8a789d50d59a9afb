* culvert_tap: supply current between its rails
xcell vdd 0 culvert_tap
vdd vdd 0 {vdd}

.control
set num_threads=1
op
let supply_pa = abs(i(vdd)) * 1e12
print supply_pa
.endc
.end
