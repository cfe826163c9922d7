* ota_ac: loop gain of the hold buffer (baize_ota in unity gain), loop broken at the output
* The loop is opened for AC by a 1 GH inductor from out to inn (closed at DC, so the operating
* point is the buffer's own) and driven at inn through 1 F: bench instruments, not part of the IP.
* Loop gain T = -v(out)/v(inn). Levels 0.1, 0.35, 0.6 V on inp, fed through 1 kOhm.
* Load: the comparator baize_cmp (in reset, clk low through 1 kOhm; inn on baize_vth), plus the
* 5 fF output wire-load estimate of baize_core. Bias: baize_bias (ib_ota into ibn).
.option num_threads=1
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en_s 0 {vdd}
Ren en_s en 1k
* Bias: baize_bias; its ib_chg output loaded by 300 kOhm to vss in place of the charge source's bias diode.
Xbias vdd vss en ib_chg ibn baize_bias
Rchg ib_chg vss 300k
Vlev lev 0 0.35
Rlev lev inp 1k
Xota vdd vss en ibn inp inn out baize_ota
Lbrk out inn 1G
Cinj inn inj 1
Vinj inj 0 dc 0 ac 1
Xvth vdd vss en vth baize_vth
Xcmp vdd vss en clk out vth cmpout baize_cmp
Rclk clk vss 1k
Cwire out vss 5f
.control
set num_threads=1
let worst_pm = 1000
let worst_a0l = 1000
let worst_gbw = 1000
foreach tag 100 350 600
  let lev = $tag/1000
  alter Vlev dc = $&lev
  ac dec 40 10 1e9
  let tdb = db(-v(out)/v(inn))
  let tph = 180/pi*cph(-v(out)/v(inn))
  meas ac a0 find tdb at=10
  meas ac fu when tdb=0
  meas ac phu find tph at=fu
  let pm = 180 + phu
  if pm > 180
    let pm = pm - 360
  end
  let gbw = fu/1e6
  echo "a0_db_mv$tag = $&a0"
  echo "pm_deg_mv$tag = $&pm"
  echo "gbw_mhz_mv$tag = $&gbw"
  if pm < worst_pm
    let worst_pm = pm
  end
  if a0 < worst_a0l
    let worst_a0l = a0
  end
  if gbw < worst_gbw
    let worst_gbw = gbw
  end
  destroy all
end
echo "pm_deg = $&worst_pm"
echo "a0_db = $&worst_a0l"
echo "gbw_mhz = $&worst_gbw"
.endc
.end
