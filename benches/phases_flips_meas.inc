* Mode flips of phases, read from the transient that the including deck ran. Instance x1, with the
* nodes rstq, holdq, step2q, preq (modes after the update latches), w (high while the update latches are
* transparent) and ca (high while the capture latches are). ngspice keeps a failed measure's old value, so every measure starts from a
* sentinel far outside any result, and one that still holds it stops the deck with an error before
* any figure is printed.
.control
set num_threads=1
let none = -1e30

* every waveform read below
foreach node vdd clk pd rst_next hold_next step2_next pre_next x1.rstq x1.holdq x1.step2q x1.preq rst1 rst2 pre x1.w x1.ca
  let got = none
  meas tran got max v($node)
  if got <= none
    echo "Error: phases_flips: no waveform of $node"
    quit 1
  end
end
let vh = v(vdd)[0]/2
let tend = vecmax(time)

* first two clocks: rising mid-rail crossing, the falling one after it, the rising one after that
let te0 = none
meas tran te0 when v(clk)=vh rise=1
let tfk = none
meas tran tfk when v(clk)=vh fall=1 from=te0
let tek = none
meas tran tek when v(clk)=vh rise=1 from=tfk
if (te0 <= none) | (tfk <= none) | (tek <= none)
  echo "Error: phases_flips: no clock edges on clk"
  quit 1
end
let tclk = tek - te0

* Each clock k from the second on, while a clock after its interval is in the run: tfk is the
* falling crossing before its rising one tek. A clock is judged when pd stays low from a clock
* before its capture to a clock after its interval. Over the interval from tek + 40 ns (the update
* has come) to the next rising crossing + 2 ns (the next update has not come), each mode
* must stay on the side of vdd/2 that the controller's level at tfk gives.
let flips = 0
let checked = 0
let n_rst = 0
let n_hold = 0
let n_step2 = 0
let n_pre = 0
let gap = 1
let levels = vector(4)
let want = vector(7)
while tek + 2.1*tclk < tend
  let tfn = none
  meas tran tfn when v(clk)=vh fall=1 from=tek
  let ten = none
  meas tran ten when v(clk)=vh rise=1 from=tfn
  if (tfn <= none) | (ten <= none)
    echo "Error: phases_flips: no clock edges after $&tek s"
    quit 1
  end
  let judged = 0
  let ta = tfk - tclk
  let tb = ten + tclk
  if ta >= 0
    let pdmax = none
    meas tran pdmax max v(pd) from=ta to=tb
    if pdmax <= none
      echo "Error: phases_flips: no pd level around $&tek s"
      quit 1
    end
    let judged = pdmax lt vh
  end
  if judged
    * levels captured at the falling edge
    let j = 0
    foreach node rst_next hold_next step2_next pre_next
      let got = none
      meas tran got find v($node) at=tfk
      if got <= none
        echo "Error: phases_flips: no level of $node at $&tfk s"
        quit 1
      end
      let levels[j] = got gt vh
      let j = j + 1
    end
    * expected: rstq holdq step2q preq, then rst1 = rst or transfer, rst2 = rst, pre
    let want[0] = levels[0]
    let want[1] = levels[1]
    let want[2] = levels[2]
    let want[3] = levels[3]
    let want[4] = levels[0] + levels[1]*(1 - levels[2]) gt 0.5
    let want[5] = levels[0]
    let want[6] = levels[3]
    let n_rst = n_rst + levels[0]
    let n_hold = n_hold + levels[1]
    let n_step2 = n_step2 + levels[2]
    let n_pre = n_pre + levels[3]
    let ta = tek + 40n
    let tb = ten + 2n
    let tek_us = tek*1e6
    let j = 0
    foreach node x1.rstq x1.holdq x1.step2q x1.preq rst1 rst2 pre
      let lo = none
      meas tran lo min v($node) from=ta to=tb
      let hi = none
      meas tran hi max v($node) from=ta to=tb
      if (lo <= none) | (hi <= none)
        echo "Error: phases_flips: no level of $node in the clock of $&tek s"
        quit 1
      end
      let wj = want[j]
      if wj*(lo lt vh) + (1 - wj)*(hi gt vh) gt 0.5
        let flips = flips + 1
        echo "flip: $node in the clock from $&tek_us us, expected $&wj, min $&lo V, max $&hi V"
      end
      let j = j + 1
    end
    * the update latches close before the capture latches open; one measure for the difference,
    * since a measure's result keeps 7 digits, 100 ps of an absolute time late in the run
    let sep = none
    meas tran sep trig v(x1.w) val=vh fall=1 from=tek to=ten targ v(x1.ca) val=vh rise=1 from=tek to=ten
    if sep <= none
      echo "Error: phases_flips: no update or capture clock edge in the clock from $&tek s"
      quit 1
    end
    if sep < gap
      let gap = sep
    end
    * and the capture latches close before the update latches open again
    let sep = none
    let tw = ten + tclk/2
    meas tran sep trig v(x1.ca) val=vh fall=1 from=tek to=ten targ v(x1.w) val=vh rise=1 from=tfn to=tw
    if sep <= none
      echo "Error: phases_flips: no capture or update clock edge in the clock from $&tfn s"
      quit 1
    end
    if sep < gap
      let gap = sep
    end
    let checked = checked + 1
  end
  let tfk = tfn
  let tek = ten
end
if checked < 1
  echo "Error: phases_flips: no clock judged"
  quit 1
end

* Longest stretch with w and ca both above vdd/2, over the whole run, on the samples with the
* linear interpolation of the gap's crossings (a measure window would round its times to 7 digits,
* 100 ps late in the run). On each step between samples each signal is above vdd/2 from lo to hi
* (empty where hi < lo); the steps where the two parts meet are joined while both signals stay
* above at the sample between them. Only a whole evaluation sets ov_ok, so a failed let stops.
let ov_ok = 0
let n = length(time)
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let s0 = v(x1.w)[0,n-2]
let s1 = v(x1.w)[1,n-1]
let a0 = s0 gt vh
let a1 = s1 gt vh
let tc = t0 + (vh - s0)/(s1 - s0 + (s1 eq s0))*(t1 - t0)
let lo_w = a0*t0 + (1 - a0)*(a1*tc + (1 - a1)*t1)
let hi_w = a1*t1 + (1 - a1)*(a0*tc + (1 - a0)*t0)
let end_w = a1
let s0 = v(x1.ca)[0,n-2]
let s1 = v(x1.ca)[1,n-1]
let a0 = s0 gt vh
let a1 = s1 gt vh
let tc = t0 + (vh - s0)/(s1 - s0 + (s1 eq s0))*(t1 - t0)
let lo_p = a0*t0 + (1 - a0)*(a1*tc + (1 - a1)*t1)
let hi_p = a1*t1 + (1 - a1)*(a0*tc + (1 - a0)*t0)
let lo = lo_w + (lo_p - lo_w)*(lo_p gt lo_w)
let hi = hi_w + (hi_p - hi_w)*(hi_p lt hi_w)
let part = (hi - lo)*(hi gt lo)
let joined = end_w*a1
let left = part gt 0
let step = vector(n - 1)
let ov_ok = (length(part) eq n - 1) & (length(joined) eq n - 1)
if ov_ok < 0.5
  echo "Error: phases_flips: no overlap of x1.w and x1.ca computed"
  quit 1
end
* the steps that overlap, last first: a stretch goes on to the step before while that step ends
* with both above
let overlap = 0
let stretch = 0
let after = -2
while vecmax(left) > 0.5
  let i = vecmax(step*left)
  if (i eq after - 1) & (joined[i] > 0.5)
    let stretch = stretch + part[i]
  else
    let stretch = part[i]
  end
  if stretch > overlap
    let overlap = stretch
  end
  let left[i] = 0
  let after = i
end

let gap_ns = gap*1e9
let overlap_ns = overlap*1e9
echo "mode_flips = $&flips"
echo "clocks_checked = $&checked"
echo "rst_clocks = $&n_rst"
echo "hold_clocks = $&n_hold"
echo "step2_clocks = $&n_step2"
echo "pre_clocks = $&n_pre"
echo "flop_clock_gap_ns = $&gap_ns"
echo "flop_clock_overlap_ns = $&overlap_ns"
.endc
