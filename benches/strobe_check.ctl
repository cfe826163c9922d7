* largest step, and latches still undecided, in the window after each strobe edge
* needs vmid, and the strobe_steps.inc node tpoint_win that carries the window
* start failing, so a deck without the window node fails by itself
let strobe_dt_ns = 1e3
let unresolved = 1e3
let window = v(tpoint_win)[0]
let n = length(time)
let dt = time[1,n-1] - time[0,n-2]
let high = v(xch.c_strobe) gt vmid
let nedge = floor(mean(high[1,n-1] ne high[0,n-2])*(n-1) + 0.5)
let nrise = floor(mean(high[1,n-1] gt high[0,n-2])*(n-1) + 0.5)
let strobe_dt_ns = 0*window
let unresolved = 0*window
let j = 1
while j le nedge
  meas tran t_strobe when v(xch.c_strobe) = vmid cross=$&j
  let inside = (time[1,n-1] gt t_strobe) and (time[0,n-2] lt t_strobe + window)
  let worst = vecmax(dt*inside)*1e9
  if worst gt strobe_dt_ns
    let strobe_dt_ns = worst
  end
  let j = j + 1
end

* the StrongARM's op and on part by half the supply once it has decided; the slowest
* decision is printed, to size the window by
let parted = abs(v(xch.xcmp.op) - v(xch.xcmp.on)) ge vmid
let t_dec_ns = 0*window
let j = 1
while j le nrise
  meas tran t_strobe when v(xch.c_strobe) = vmid rise=$&j
  let t_parted = vecmin(time + 1 - ((time gt t_strobe) and parted))
  if (t_parted - t_strobe)*1e9 gt t_dec_ns
    let t_dec_ns = (t_parted - t_strobe)*1e9
  end
  let t_close = t_strobe + window
  if t_close lt time[n-1]
    meas tran v_op find v(xch.xcmp.op) at=t_close
    meas tran v_on find v(xch.xcmp.on) at=t_close
    if abs(v_op - v_on) lt vmid
      let unresolved = unresolved + 1
    end
  else
    let unresolved = unresolved + 1
  end
  let j = j + 1
end
