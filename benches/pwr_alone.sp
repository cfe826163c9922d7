* pwr_alone: the logic's rail under its mean current and one clock edge's charge
.option num_threads=1
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en_s 0 pwl(0 0 1u 0 1.002u {vdd})
Ren en_s en 1k
Xp vdd vss en vdd_d iso_n baize_pwr

* the logic: 10 uA on average and 100 fC in 1 ns at a clock edge, after iso_n has risen
Ilogic vdd_d vss pwl(0 0 1u 0 1.1u 10u 8u 10u 8.0005u 210u 8.001u 10u)
Ciso iso_n vss 60f
.control
set num_threads=1
tran 0.1n 9u 0 5n
meas tran iso find v(iso_n) at=7.9u
meas tran vmin min v(vdd_d) from=7.9u to=9u
let dip_mv = 1000*(v(vdd)[0] - vmin)
* a rail that has not come up or a reset that has not released reads as a full dip
if iso < 0.9*v(vdd)[0]
  let dip_mv = 1000*v(vdd)[0]
end
echo "dip_mv = $&dip_mv"
.endc
.end
