* ota_ac: loop gain of the hold buffer
.option num_threads=1
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en_s 0 {vdd}
Ren en_s en 1k
Vsmp smp_s 0 {vdd}
Rsmp smp_s smp 1k

* bias, with the charge source's diode as a resistor
Xbias vdd vss en ib_chg ibn baize_bias
Rchg ib_chg vss 300k

* level and stimulus, with the switch tracking
Vlev lev 0 dc 0.35 ac 1
Rlev lev vin 1k
Xcore vdd vss en ibn smp vin vout baize_core

* comparator input in reset
Xvth vdd vss en vth baize_vth
Xcmp vdd vss en clk vout vth cmpout baize_cmp
Rclk clk vss 1k
Cwire vout vss 20f $ wire-load estimate

.control
set num_threads=1
let worst_pm = -1000
let worst_gbw = -1000
let measured = 0
foreach tag 100 350 600
  let lev = $tag/1000
  alter Vlev dc = $&lev
  ac dec 40 10 1e9
  * the loop stays closed, so its gain is H/(1 - H) from the closed-loop response H
  let h = v(vout)/v(xcore.vh)
  let loop = h/(1 - h)
  let adb = db(loop)
  let aph = 180/pi*cph(loop)
  let a0 = -1000
  let fu = -1
  let phu = -1000
  meas ac a0 find adb at=10
  meas ac fu when adb=0
  meas ac phu find aph at=fu
  let pm = -1000
  let gbw = -1000
  if fu > 0
    let pm = 180 + phu
    if pm > 180
      let pm = pm - 360
    end
    let gbw = fu/1e6
    if measured = 0
      let worst_pm = pm
      let worst_gbw = gbw
    end
    if pm < worst_pm
      let worst_pm = pm
    end
    if gbw < worst_gbw
      let worst_gbw = gbw
    end
    let measured = measured + 1
  end
  echo "a0_db_mv$tag = $&a0"
  echo "pm_deg_mv$tag = $&pm"
  echo "gbw_mhz_mv$tag = $&gbw"
  destroy all
end

* a level without a crossover keeps the failing start values
if measured < 3
  let worst_pm = -1000
  let worst_gbw = -1000
end
echo "levels_measured = $&measured"
echo "pm_deg = $&worst_pm"
echo "gbw_mhz = $&worst_gbw"
.endc
.end
