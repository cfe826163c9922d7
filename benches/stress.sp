* stress: baize_bsw over 0 V to the charge source's limit (open electrode, vdd - 0.3 V), ff_hot
* The input is fed through 20 kOhm with 5 pF at the node (a fast real source: sharp edges are the
* worst case). smp, en through 1 kOhm with 2 ns edges. The sequence follows the channel's
* conversions (every track starts with the input discharged, so vh ~ vin at each track start):
*   0.01-1 us  track at 0 V (discharge); 1 us the input rises to vdd-0.3 (open electrode, charge)
*   6 us       hold; 6.5 us the input falls to 0 (the off switch holds vdd-0.3 against 0 V)
*   8-9 us     track at 0 V (discharge); 9 us hold; 9.5 us input to vdd-0.3 (holds 0 V against it)
*   10.5 us    input back to 0 V; 11 us track; 11.5 us input to vdd-0.3; 12 us en falls mid-track
* Prints, for every device of baize_bsw, the largest |Vgs|, |Vgd| or |Vds| over the run
* (v_<device>_v), and vmax_v, the largest of them (1.98 V wanted), plus vg_max_v and ctop_max_v.
* Load: the comparator baize_cmp (inn on baize_vth), clk held low (reset) through 1 kOhm.
* Bias: baize_bias (ib_ota into ibn).
.option num_threads=1 method=gear
.param vtop={vdd-0.3}
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en_s 0 pwl(0 {vdd} 12u {vdd} 12.002u 0)
Ren en_s en 1k
* Bias: baize_bias; its ib_chg output loaded by 300 kOhm to vss in place of the charge source's bias diode.
Xbias vdd vss en ib_chg ibn baize_bias
Rchg ib_chg vss 300k
Vsmp smp_s 0 pwl(0 0 10n 0 12n {vdd} 6u {vdd} 6.002u 0 8u 0 8.002u {vdd} 9u {vdd} 9.002u 0 11u 0 11.002u {vdd})
Rsmp smp_s smp 1k
Vlev lev 0 pwl(0 0 1u 0 1.002u {vtop} 6.5u {vtop} 6.502u 0 9.5u 0 9.502u {vtop} 10.5u {vtop} 10.502u 0 11.5u 0 11.502u {vtop})
Rsrc lev vin 20k
Csrc vin vss 5p
Xcore vdd vss en ibn smp vin vout baize_core
* Next stage: the comparator (baize_cmp) with inn on the threshold divider (baize_vth), as in the channel.
Xvth vdd vss en vth baize_vth
Xcmp vdd vss en clk vout vth cmpout baize_cmp
Vclk clk_s 0 0
Rclk clk_s clk 1k
.control
set num_threads=1
tran 0.2n 13u 0 0.5n
let vmax = 0
* MN1: d=sb g=smp s=x1
let m = 0
let t = vecmax(abs(v(smp)-v(xcore.xx1.x1)))
if t > m
  let m = t
end
let t = vecmax(abs(v(smp)-v(xcore.xx1.sb)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.sb)-v(xcore.xx1.x1)))
if t > m
  let m = t
end
echo "v_mn1_v = $&m"
if m > vmax
  let vmax = m
end
* MN2: d=x1 g=en s=vss
let m = 0
let t = vecmax(abs(v(en)-0))
if t > m
  let m = t
end
let t = vecmax(abs(v(en)-v(xcore.xx1.x1)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.x1)-0))
if t > m
  let m = t
end
echo "v_mn2_v = $&m"
if m > vmax
  let vmax = m
end
* MP1: d=sb g=smp s=vdd
let m = 0
let t = vecmax(abs(v(smp)-v(vdd)))
if t > m
  let m = t
end
let t = vecmax(abs(v(smp)-v(xcore.xx1.sb)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.sb)-v(vdd)))
if t > m
  let m = t
end
echo "v_mp1_v = $&m"
if m > vmax
  let vmax = m
end
* MP2: d=sb g=en s=vdd
let m = 0
let t = vecmax(abs(v(en)-v(vdd)))
if t > m
  let m = t
end
let t = vecmax(abs(v(en)-v(xcore.xx1.sb)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.sb)-v(vdd)))
if t > m
  let m = t
end
echo "v_mp2_v = $&m"
if m > vmax
  let vmax = m
end
* MP3: d=st g=sb s=vdd
let m = 0
let t = vecmax(abs(v(xcore.xx1.sb)-v(vdd)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.sb)-v(xcore.xx1.st)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.st)-v(vdd)))
if t > m
  let m = t
end
echo "v_mp3_v = $&m"
if m > vmax
  let vmax = m
end
* MN3: d=st g=sb s=vss
let m = 0
let t = vecmax(abs(v(xcore.xx1.sb)-0))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.sb)-v(xcore.xx1.st)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.st)-0))
if t > m
  let m = t
end
echo "v_mn3_v = $&m"
if m > vmax
  let vmax = m
end
* MP4: d=sbd g=st s=vdd
let m = 0
let t = vecmax(abs(v(xcore.xx1.st)-v(vdd)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.st)-v(xcore.xx1.sbd)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.sbd)-v(vdd)))
if t > m
  let m = t
end
echo "v_mp4_v = $&m"
if m > vmax
  let vmax = m
end
* MN4: d=sbd g=st s=vss
let m = 0
let t = vecmax(abs(v(xcore.xx1.st)-0))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.st)-v(xcore.xx1.sbd)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.sbd)-0))
if t > m
  let m = t
end
echo "v_mn4_v = $&m"
if m > vmax
  let vmax = m
end
* MP5: d=d1 g=sbd s=vdd
let m = 0
let t = vecmax(abs(v(xcore.xx1.sbd)-v(vdd)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.sbd)-v(xcore.xx1.d1)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.d1)-v(vdd)))
if t > m
  let m = t
end
echo "v_mp5_v = $&m"
if m > vmax
  let vmax = m
end
* MN5: d=d1 g=sbd s=vss
let m = 0
let t = vecmax(abs(v(xcore.xx1.sbd)-0))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.sbd)-v(xcore.xx1.d1)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.d1)-0))
if t > m
  let m = t
end
echo "v_mn5_v = $&m"
if m > vmax
  let vmax = m
end
* MP6: d=d2 g=d1 s=vdd
let m = 0
let t = vecmax(abs(v(xcore.xx1.d1)-v(vdd)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.d1)-v(xcore.xx1.d2)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.d2)-v(vdd)))
if t > m
  let m = t
end
echo "v_mp6_v = $&m"
if m > vmax
  let vmax = m
end
* MN6: d=d2 g=d1 s=vss
let m = 0
let t = vecmax(abs(v(xcore.xx1.d1)-0))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.d1)-v(xcore.xx1.d2)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.d2)-0))
if t > m
  let m = t
end
echo "v_mn6_v = $&m"
if m > vmax
  let vmax = m
end
* MP7: d=d3 g=d2 s=vdd
let m = 0
let t = vecmax(abs(v(xcore.xx1.d2)-v(vdd)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.d2)-v(xcore.xx1.d3)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.d3)-v(vdd)))
if t > m
  let m = t
end
echo "v_mp7_v = $&m"
if m > vmax
  let vmax = m
end
* MN7: d=d3 g=d2 s=vss
let m = 0
let t = vecmax(abs(v(xcore.xx1.d2)-0))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.d2)-v(xcore.xx1.d3)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.d3)-0))
if t > m
  let m = t
end
echo "v_mn7_v = $&m"
if m > vmax
  let vmax = m
end
* MP8: d=d4 g=d3 s=vdd
let m = 0
let t = vecmax(abs(v(xcore.xx1.d3)-v(vdd)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.d3)-v(xcore.xx1.d4)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.d4)-v(vdd)))
if t > m
  let m = t
end
echo "v_mp8_v = $&m"
if m > vmax
  let vmax = m
end
* MN8: d=d4 g=d3 s=vss
let m = 0
let t = vecmax(abs(v(xcore.xx1.d3)-0))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.d3)-v(xcore.xx1.d4)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.d4)-0))
if t > m
  let m = t
end
echo "v_mn8_v = $&m"
if m > vmax
  let vmax = m
end
* MP9: d=d5 g=d4 s=vdd
let m = 0
let t = vecmax(abs(v(xcore.xx1.d4)-v(vdd)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.d4)-v(xcore.xx1.d5)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.d5)-v(vdd)))
if t > m
  let m = t
end
echo "v_mp9_v = $&m"
if m > vmax
  let vmax = m
end
* MN9: d=d5 g=d4 s=vss
let m = 0
let t = vecmax(abs(v(xcore.xx1.d4)-0))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.d4)-v(xcore.xx1.d5)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.d5)-0))
if t > m
  let m = t
end
echo "v_mn9_v = $&m"
if m > vmax
  let vmax = m
end
* MP10: d=sbdd g=d5 s=vdd
let m = 0
let t = vecmax(abs(v(xcore.xx1.d5)-v(vdd)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.d5)-v(xcore.xx1.sbdd)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.sbdd)-v(vdd)))
if t > m
  let m = t
end
echo "v_mp10_v = $&m"
if m > vmax
  let vmax = m
end
* MN10: d=sbdd g=d5 s=vss
let m = 0
let t = vecmax(abs(v(xcore.xx1.d5)-0))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.d5)-v(xcore.xx1.sbdd)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.sbdd)-0))
if t > m
  let m = t
end
echo "v_mn10_v = $&m"
if m > vmax
  let vmax = m
end
* Msw: d=vin g=vg s=vh
let m = 0
let t = vecmax(abs(v(xcore.xx1.vg)-v(xcore.vh)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.vg)-v(vin)))
if t > m
  let m = t
end
let t = vecmax(abs(v(vin)-v(xcore.vh)))
if t > m
  let m = t
end
echo "v_msw_v = $&m"
if m > vmax
  let vmax = m
end
* Mb: d=cbot g=vg s=vin
let m = 0
let t = vecmax(abs(v(xcore.xx1.vg)-v(vin)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.vg)-v(xcore.xx1.cbot)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.cbot)-v(vin)))
if t > m
  let m = t
end
echo "v_mb_v = $&m"
if m > vmax
  let vmax = m
end
* M4: d=cbot g=sbdd s=vss
let m = 0
let t = vecmax(abs(v(xcore.xx1.sbdd)-0))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.sbdd)-v(xcore.xx1.cbot)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.cbot)-0))
if t > m
  let m = t
end
echo "v_m4_v = $&m"
if m > vmax
  let vmax = m
end
* Mtop: d=vg g=z s=ctop
let m = 0
let t = vecmax(abs(v(xcore.xx1.z)-v(xcore.xx1.ctop)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.z)-v(xcore.xx1.vg)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.vg)-v(xcore.xx1.ctop)))
if t > m
  let m = t
end
echo "v_mtop_v = $&m"
if m > vmax
  let vmax = m
end
* Mchg: d=ctop g=vg s=vdd
let m = 0
let t = vecmax(abs(v(xcore.xx1.vg)-v(vdd)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.vg)-v(xcore.xx1.ctop)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.ctop)-v(vdd)))
if t > m
  let m = t
end
echo "v_mchg_v = $&m"
if m > vmax
  let vmax = m
end
* M6: d=z g=st s=vdd
let m = 0
let t = vecmax(abs(v(xcore.xx1.st)-v(vdd)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.st)-v(xcore.xx1.z)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.z)-v(vdd)))
if t > m
  let m = t
end
echo "v_m6_v = $&m"
if m > vmax
  let vmax = m
end
* M8: d=z g=st s=vin
let m = 0
let t = vecmax(abs(v(xcore.xx1.st)-v(vin)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.st)-v(xcore.xx1.z)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.z)-v(vin)))
if t > m
  let m = t
end
echo "v_m8_v = $&m"
if m > vmax
  let vmax = m
end
* Mprot: d=vg g=vdd s=pp
let m = 0
let t = vecmax(abs(v(vdd)-v(xcore.xx1.pp)))
if t > m
  let m = t
end
let t = vecmax(abs(v(vdd)-v(xcore.xx1.vg)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.vg)-v(xcore.xx1.pp)))
if t > m
  let m = t
end
echo "v_mprot_v = $&m"
if m > vmax
  let vmax = m
end
* Mpd: d=pp g=sbd s=vss
let m = 0
let t = vecmax(abs(v(xcore.xx1.sbd)-0))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.sbd)-v(xcore.xx1.pp)))
if t > m
  let m = t
end
let t = vecmax(abs(v(xcore.xx1.pp)-0))
if t > m
  let m = t
end
echo "v_mpd_v = $&m"
if m > vmax
  let vmax = m
end
let vgm = vecmax(v(xcore.xx1.vg))
let vcm = vecmax(v(xcore.xx1.ctop))
echo "vg_max_v = $&vgm"
echo "ctop_max_v = $&vcm"
echo "vmax_v = $&vmax"
.endc
.end
