PutRailBuffer chopped ripple loop transfer timing

.param mode=0
.param fch=25k
.param clock_start=20u
.param periods=6
.param skipped=4
.param track_start=6u
.param track_end=14u
.csparam fch={fch}
.csparam clock_start={clock_start}
.csparam periods={periods}
.csparam skipped={skipped}
.csparam track_start={track_start}
.csparam track_end={track_end}
.csparam threshold={vdd/2}
.csparam length={clock_start + periods/fch + 2u}

xdut inp out out mode clk ibias vdd 0 putrail_chop

* Supplies ramped from zero
vdd vdd 0 pwl(0 0 10u {vdd})
vmid mid 0 pwl(0 0 10u {vdd/2})

* Bias current from its own supply
vbiassupply biassupply 0 1.8
ibias biassupply ibias 500n

* Mode pin
vmode modesource 0 pwl(0 0 10u {mode*vdd})
rmode modesource mode 1k

* Clock from its own source, starting once the supply is up
vclksource clksource 0 pulse(0 {vdd} {clock_start} 1n 1n {0.5/fch - 1n} {1/fch})
rclk clksource clk 1k

* Input at mid-supply
vin source 0 pwl(0 0 10u {vdd/2})
rin source inp 10k

* ADC load
cload out 0 10p
rload out mid 100k


* Use Gear integration, because the trapezoidal rule rings on the ripple
* loop's timer and integrator nodes.
.option method=gear
.control
set num_threads=1
save xdut.xfer xdut.p1 xdut.p2

* Run a few periods from power-up
tran 5n $&length 0 100n
let half = 0.5 / fch
let edges = 2 * periods
let transfer = v(xdut.xfer)
let phases = v(xdut.p1) + v(xdut.p2)

* Flag every instant at which xfer is high in a non-overlap gap
let gap = (transfer gt threshold) * (v(xdut.p1) lt threshold) * (v(xdut.p2) lt threshold)

let margin = 1
let latest = 0
let gap_windows = 0
let k = 0
while k < edges
  let edge = clock_start + k * half
  let next_edge = edge + half

  * Count the half periods in which xfer opens while both phases are low
  let in_gap = 1e30
  meas tran in_gap integ gap from=$&edge to=$&next_edge
  if in_gap >= 1e30
    echo chop_timing: gap flag after edge $&k not measured
    quit 1
  end
  if in_gap > 0
    let gap_windows = gap_windows + 1
  end

  * Judge the edges after the loop's first ones
  if k >= skipped & k < edges - 1
    let highest = 1e30
    let at_next = 1e30
    let before_next = next_edge - 20n
    meas tran highest max transfer from=$&edge to=$&before_next
    meas tran at_next find transfer at=$&before_next
    if highest >= 1e30 | at_next >= 1e30
      echo chop_timing: xfer after edge $&k not measured
      quit 1
    end
    if highest < threshold
      echo chop_timing: no transfer after edge $&k
      quit 1
    end

    * Take a transfer still open at the next edge as ending there
    if at_next > threshold
      let transfer_end = half
    else
      let fall = 1e30
      meas tran fall when transfer=$&threshold fall=last from=$&edge to=$&before_next
      if fall >= 1e30
        echo chop_timing: end of xfer after edge $&k not measured
        quit 1
      end
      let transfer_end = fall - edge
    end

    * Find the next edge's sampling instant, where the phase that was high falls
    let sampled = 1e30
    let after_next = next_edge + half / 2
    meas tran sampled when phases=$&threshold fall=1 from=$&next_edge to=$&after_next
    if sampled >= 1e30
      echo chop_timing: sampling instant after edge $&k not measured
      quit 1
    end

    let before_track = track_start - transfer_end
    let after_track = sampled - edge - track_end
    if transfer_end > latest
      let latest = transfer_end
    end
    if before_track < margin
      let margin = before_track
    end
    if after_track < margin
      let margin = after_track
    end
  end
  let k = k + 1
end

let latest_us = latest * 1e6
echo chop_timing: the latest transfer ends $&latest_us us after its edge
let margin_us = margin * 1e6
echo margin_us = $&margin_us
echo gap_windows = $&gap_windows
.endc

.end
