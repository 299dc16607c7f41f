hitreg offset bench: one register clocked every 4 ns while a slow differential ramp passes its flip point
.include header.spice
.include cells.spice
* Looser tolerances moved a mismatched register's flip point by up to 4 mV and scattered its decisions over
* a 3.5 mV band, so the offset runs at reltol 1e-6 with a 10 ps step limit.
.option method=gear reltol=1e-6

* supply, clock and the two inputs, each behind 50 ohm
vsup vdd 0 pwl(0 0 1n $SUPPLY)
vclk clks 0 pulse(0 $SUPPLY 2n 100p 100p 1.9n 4n)
rclk clks clk 50
vtap taps 0 pwl(0 $HALF 1n $HALF 2n $HALF 3n $HALF)
rtap taps tap 50
vreference refs 0 pwl(0 $HALF 1n $HALF 2n $HALF 3n $HALF)
rreference refs vref 50

xregister vdd 0 clk tap vref q hitreg
xbuffer xregister q vdd 0 sg13g2_buf_1
xwire q 0 cparasitic c=10f
.save v(q)

.control
* the ramp is linear from the first clock edge's mid-rail crossing (2.05 ns) to the last one
let half = $HALF
let first = 2.05e-9
let period = 4e-9
let settle = 3.5e-9
let low = -0.25
let high = 0.25
let edges = 51
let pass = 1
let lower = 0
let upper = 0
let found = 0
let step = 0
let k = 0
let t = 0
let last = 0
let stop = 0
let v = 0
let tapstart = 0
let tapend = 0
let refstart = 0
let refend = 0
let level = 0

* pass 1 over +-250 mV in 10 mV steps, pass 2 in 1 mV steps from 3 mV below its bracket to 3 mV above, then
* 0.2 mV steps up (pass 3) and down (pass 4) through the bracket of pass 2 widened by 0.5 mV
while pass < 4.5
  let last = first + (edges - 1) * period
  let stop = last + settle + 0.1e-9
  let tapstart = half + low / 2
  let tapend = half + high / 2
  let refstart = half - low / 2
  let refend = half - high / 2
  alter @vtap[pwl] = [ 0 $&tapstart $&first $&tapstart $&last $&tapend $&stop $&tapend ]
  alter @vreference[pwl] = [ 0 $&refstart $&first $&refstart $&last $&refend $&stop $&refend ]
  tran 5p $&stop 0 10p
  let step = (high - low) / (edges - 1)
  let found = 0
  let lower = low
  let upper = low
  let k = 0
  while k < edges
    let t = first + k * period + settle
    meas tran level find v(q) at=$&t
    let v = low + k * step
    echo decision $&pass $&k $&v $&level
    if found < 0.5
      if level > half
        let found = 1
        let upper = v
      else
        let lower = v
      end
    end
    let k = k + 1
  end

  * a pass without a flip leaves three short trials, and the measurement fails on the missing flip
  if found < 0.5
    let low = -0.25
    let high = 0.25
    let edges = 3
  end
  if pass > 2.5
    let v = low
    let low = high
    let high = v
  end
  if found > 0.5
    if pass < 1.5
      let low = lower - 3e-3
      let high = upper + 3e-3
      let edges = floor((high - low) / 1e-3 + 1.5)
    end
    if pass > 1.5
      if pass < 2.5
        let low = lower - 0.5e-3
        let high = upper + 0.5e-3
        let edges = floor((high - low) / 0.2e-3 + 1.5)
      end
    end
  end
  let pass = pass + 1
end
.endc
.end
