Keedac quantizer trip points: the seven comparators behind the summer's source, clocked at 20 MHz
.include ../cells/keedac_ladder.spice
.include ../cells/keedac_comparator.spice
.include ../cells/keedac_quantizer.spice

* The latch regenerates in tens of picoseconds. With the default truncation tolerance the trips
* scatter by up to 0.2 mV with the time steps, so the tolerance is tightened.
.option trtol=3

* SUPPLY AND CLOCK
* The clock starts after the preamplifier ramps.
vdd vdd 0 {vdd}
vclk clkin 0 pulse(0 {vdd} 385n 200p 200p 24.8n 50n)
rclk clkin clk 100

* SUMMER OUTPUT
* The difference vd is a ramp across every threshold and back while the clock is low, ending at
* -4 LSB, plus the step that the control block sets at each falling clock edge after that.
* The common mode follows the ladder's VCM, as the integrators' outputs do through their
* common-mode loops. The comparators' kickback moves the ladder's common mode by about 1 mV with
* the input's history.
vramp ramp 0 pwl(0 {-vdd/10} 180n {vdd/10} 360n {-vdd/10})
vstep vd ramp 0
bsp sp 0 v = v(vcm) + v(vd) / 2
bsn sn 0 v = v(vcm) - v(vd) / 2
rsp sp inp 6k
rsn sn inn 6k
csp inp 0 40f
csn inn 0 40f

* QUANTIZER AND LOGIC LOAD
xq vdd 0 clk inp inn vcm th0 th1 th2 th3 th4 th5 th6 keedac_quantizer
cl0 th0 0 5f
cl1 th1 0 5f
cl2 th2 0 5f
cl3 th3 0 5f
cl4 th4 0 5f
cl5 th5 0 5f
cl6 th6 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(vd) v(inp) v(inn) v(th0) v(th1) v(th2) v(th3) v(th4) v(th5) v(th6)
+ v(xq.tn3) v(xq.tn2) v(xq.tn1) v(vcm) v(xq.tp1) v(xq.tp2) v(xq.tp3)
+ v(xq.xcmp0.sn) v(xq.xcmp0.rn) v(xq.xcmp1.sn) v(xq.xcmp1.rn) v(xq.xcmp2.sn) v(xq.xcmp2.rn)
+ v(xq.xcmp3.sn) v(xq.xcmp3.rn) v(xq.xcmp4.sn) v(xq.xcmp4.rn) v(xq.xcmp5.sn) v(xq.xcmp5.rn)
+ v(xq.xcmp6.sn) v(xq.xcmp6.rn)
+ v(xq.xcmp0.pap) v(xq.xcmp0.pan) v(xq.xcmp1.pap) v(xq.xcmp1.pan) v(xq.xcmp2.pap) v(xq.xcmp2.pan)
+ v(xq.xcmp3.pap) v(xq.xcmp3.pan) v(xq.xcmp4.pap) v(xq.xcmp4.pan) v(xq.xcmp5.pap) v(xq.xcmp5.pan)
+ v(xq.xcmp6.pap) v(xq.xcmp6.pan)

* PREAMPLIFIER ZEROS
* With the clock low the latches are held in reset. Each preamplifier balances where the summer's
* difference equals its threshold and its own offset. The ramp runs at 2 mV/ns, so the mean of the
* crossings up and down cancels the lag of the summer and the preamplifier.
let zero = vector(7)
stop when time > 360n
tran 1n 3u 0 5n
meas tran zero_up0 find v(vd) when v(xq.xcmp0.pap)=v(xq.xcmp0.pan) cross=1
meas tran zero_down0 find v(vd) when v(xq.xcmp0.pap)=v(xq.xcmp0.pan) cross=2
let zero[0] = (zero_up0 + zero_down0) / 2
meas tran zero_up1 find v(vd) when v(xq.xcmp1.pap)=v(xq.xcmp1.pan) cross=1
meas tran zero_down1 find v(vd) when v(xq.xcmp1.pap)=v(xq.xcmp1.pan) cross=2
let zero[1] = (zero_up1 + zero_down1) / 2
meas tran zero_up2 find v(vd) when v(xq.xcmp2.pap)=v(xq.xcmp2.pan) cross=1
meas tran zero_down2 find v(vd) when v(xq.xcmp2.pap)=v(xq.xcmp2.pan) cross=2
let zero[2] = (zero_up2 + zero_down2) / 2
meas tran zero_up3 find v(vd) when v(xq.xcmp3.pap)=v(xq.xcmp3.pan) cross=1
meas tran zero_down3 find v(vd) when v(xq.xcmp3.pap)=v(xq.xcmp3.pan) cross=2
let zero[3] = (zero_up3 + zero_down3) / 2
meas tran zero_up4 find v(vd) when v(xq.xcmp4.pap)=v(xq.xcmp4.pan) cross=1
meas tran zero_down4 find v(vd) when v(xq.xcmp4.pap)=v(xq.xcmp4.pan) cross=2
let zero[4] = (zero_up4 + zero_down4) / 2
meas tran zero_up5 find v(vd) when v(xq.xcmp5.pap)=v(xq.xcmp5.pan) cross=1
meas tran zero_down5 find v(vd) when v(xq.xcmp5.pap)=v(xq.xcmp5.pan) cross=2
let zero[5] = (zero_up5 + zero_down5) / 2
meas tran zero_up6 find v(vd) when v(xq.xcmp6.pap)=v(xq.xcmp6.pan) cross=1
meas tran zero_down6 find v(vd) when v(xq.xcmp6.pap)=v(xq.xcmp6.pan) cross=2
let zero[6] = (zero_up6 + zero_down6) / 2

* SEARCH STATE
* For each comparator, the input and cycle of the highest visit that decided low and of the lowest
* that decided high. Cycle n has its rising clock edge at 385.1 ns + n 50 ns.
let half = v(vdd)[0] / 2
let span = v(vdd)[0] / 10
let step = 1.5m
let below = vector(7) * 0
let above = vector(7) * 0
let lowx = vector(7)
let lowc = vector(7)
let highx = vector(7)
let highc = vector(7)
let estimate = vector(7)
let cycle = 0
let tnext = 410n

* PRESET LOW
* Cycle 0 leaves every comparator low, so the upward pass meets each one after a low decision.
delete all
stop when time > $&tnext
resume

* UPWARD PASS
* One visit a comparator, a step below its zero
let k = 0
while k lt 7
  let x = zero[k] - step
  let level = x + span
  alter vstep dc = $&level
  let cycle = cycle + 1
  let tnext = tnext + 50n
  echo "cycle $&cycle comparator $&k"
  delete all
  stop when time > $&tnext
  resume
  let q = v(th{$&k})
  if q[length(q) - 1] gt half
    let above[k] = 1
    let highx[k] = x
    let highc[k] = cycle
  else
    let below[k] = 1
    let lowx[k] = x
    let lowc[k] = cycle
  end
  let k = k + 1
end

* PRESET HIGH
let level = 2 * span
alter vstep dc = $&level
let cycle = cycle + 1
let tnext = tnext + 50n
delete all
stop when time > $&tnext
resume

* DOWNWARD PASS
* A step above the zero, or three below it where the first visit was already high
let k = 6
while k ge 0
  if above[k]
    let x = zero[k] - 3 * step
  else
    let x = zero[k] + step
  end
  let level = x + span
  alter vstep dc = $&level
  let cycle = cycle + 1
  let tnext = tnext + 50n
  echo "cycle $&cycle comparator $&k"
  delete all
  stop when time > $&tnext
  resume
  let q = v(th{$&k})
  if q[length(q) - 1] gt half
    if above[k] eq 0 | x lt highx[k]
      let highx[k] = x
      let highc[k] = cycle
    end
    let above[k] = 1
  else
    if below[k] eq 0 | x gt lowx[k]
      let lowx[k] = x
      let lowc[k] = cycle
    end
    let below[k] = 1
  end
  let k = k - 1
end

* EXTRA VISITS
* Where both visits fell on one side of the trip, step outward until one falls on the other.
let k = 0
while k lt 7
  let tries = 0
  while (below[k] eq 0 | above[k] eq 0) & tries lt 4
    if below[k]
      let x = lowx[k] + 4 * step
    else
      let x = highx[k] - 4 * step
    end
    let level = x + span
    alter vstep dc = $&level
    let cycle = cycle + 1
    let tnext = tnext + 50n
    echo "cycle $&cycle comparator $&k"
    delete all
    stop when time > $&tnext
    resume
    let q = v(th{$&k})
    if q[length(q) - 1] gt half
      let above[k] = 1
      let highx[k] = x
      let highc[k] = cycle
    else
      let below[k] = 1
      let lowx[k] = x
      let lowc[k] = cycle
    end
    let tries = tries + 1
  end
  let k = k + 1
end

* ESTIMATES
* The latch difference sn - rn grows from each edge in proportion to the distance from the trip,
* until the latch saturates. The trip is interpolated between the two visits at the latest of
* 0.1 to 0.6 ns after the edge at which both differences are still below 0.3 V.
let k = 0
while k lt 7
  let latch = v(xq.xcmp{$&k}.sn) - v(xq.xcmp{$&k}.rn)
  let estimate[k] = (lowx[k] + highx[k]) / 2
  let j = 0
  while j lt 11
    let at = 385.1n + 50n * lowc[k] + 100p + 50p * j
    let after = time ge at
    let i = floor(length(time) - mean(after) * length(after) + 0.5)
    let low = latch[i - 1] + (latch[i] - latch[i - 1]) * (at - time[i - 1]) / (time[i] - time[i - 1])
    let at = 385.1n + 50n * highc[k] + 100p + 50p * j
    let after = time ge at
    let i = floor(length(time) - mean(after) * length(after) + 0.5)
    let high = latch[i - 1] + (latch[i] - latch[i - 1]) * (at - time[i - 1]) / (time[i] - time[i - 1])
    if low lt 0.3 & high gt -0.3 & low - high gt 5m
      let estimate[k] = lowx[k] + low * (highx[k] - lowx[k]) / (low - high)
    end
    let j = j + 1
  end
  let k = k + 1
end

* CLOSING PASS
* Downward, one visit a comparator on the far side of its estimate from the nearer visit, as far
* from the estimate as that visit or 0.4 mV, so that two visits lie close on either side of the trip.
let k = 6
while k ge 0
  let gap = estimate[k] - lowx[k]
  let side = 1
  if highx[k] - estimate[k] lt gap
    let gap = highx[k] - estimate[k]
    let side = -1
  end
  if gap lt 0.4m
    let gap = 0.4m
  end
  let x = estimate[k] + side * gap
  let level = x + span
  alter vstep dc = $&level
  let cycle = cycle + 1
  let tnext = tnext + 50n
  echo "cycle $&cycle comparator $&k"
  delete all
  stop when time > $&tnext
  resume
  let k = k - 1
end

wrdata trip.txt v(clk) v(inp) v(inn) v(th0) v(th1) v(th2) v(th3) v(th4) v(th5) v(th6)
+ v(xq.tn3) v(xq.tn2) v(xq.tn1) v(vcm) v(xq.tp1) v(xq.tp2) v(xq.tp3)
+ v(xq.xcmp0.sn) v(xq.xcmp0.rn) v(xq.xcmp1.sn) v(xq.xcmp1.rn) v(xq.xcmp2.sn) v(xq.xcmp2.rn)
+ v(xq.xcmp3.sn) v(xq.xcmp3.rn) v(xq.xcmp4.sn) v(xq.xcmp4.rn) v(xq.xcmp5.sn) v(xq.xcmp5.rn)
+ v(xq.xcmp6.sn) v(xq.xcmp6.rn)
.endc
.end
