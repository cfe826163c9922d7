# channel activity: cmp can change once a conversion of 14 cycles, the host inputs hold through a wake
set_power_activity -input -activity 0
set_power_activity -input_ports [get_ports cmp] -activity [expr {1.0 / 14}]
