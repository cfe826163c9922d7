* the window after each rising strobe edge runs until the latch's op and on have parted by half
* the supply, at most v(tpoint_win); its largest step, the latches still undecided when it
* closes and the slowest decision
* needs vmid, and the strobe_steps.inc node tpoint_win; start failing, so a deck without the
* window node fails by itself
let strobe_dt_ns = 1e3
let unresolved = 1e3
let window = v(tpoint_win)[0]
let n = length(time)
let dt = time[1,n-1] - time[0,n-2]
let high = v(xch.c_strobe) gt vmid
let nrise = floor(mean(high[1,n-1] gt high[0,n-2])*(n-1) + 0.5)
let parted = abs(v(xch.xcmp.op) - v(xch.xcmp.on)) ge vmid
let strobe_dt_ns = 0*window
let unresolved = 0*window
let t_dec_ns = 0*window
let j = 1
while j le nrise
  meas tran t_strobe when v(xch.c_strobe) = vmid rise=$&j
  * the first point after the edge at which the latch has parted; past the run's end if none
  let t_parted = vecmin(time + 1 - ((time gt t_strobe) and parted))
  let t_close = t_strobe + window
  if t_parted lt t_close
    let t_close = t_parted
  else
    let unresolved = unresolved + 1
  end
  if (t_parted - t_strobe)*1e9 gt t_dec_ns
    let t_dec_ns = (t_parted - t_strobe)*1e9
  end
  let inside = (time[1,n-1] gt t_strobe) and (time[0,n-2] lt t_close)
  let worst = vecmax(dt*inside)*1e9
  if worst gt strobe_dt_ns
    let strobe_dt_ns = worst
  end
  let j = j + 1
end
