* launch block testbench

.include ../circuits/launch.sp
.include sg13g2_stdcell.spice

.param period=5n
.param t0=1n

* supply
vsup vdd 0 {vdd}

* timing as node voltages for the control block
vper tperiod 0 {period}
vstart tstart 0 {t0}

* clock, 50% duty
vclk clksrc 0 pulse(0 {vdd} {t0} 100p 100p {period/2-100p} {period})
xbclk clk clksrc vdd 0 sg13g2_buf_4

* Raise cal_mode with the falling clk edge after rising edge 4 and drop it
* with the falling edge after rising edge 14, where the divider output is low.
vcal calsrc 0 pwl(0 0 {t0+4.5*period} 0 {t0+4.5*period+100p} {vdd}
+ {t0+14.5*period} {vdd} {t0+14.5*period+100p} 0)
xbcal cal_mode calsrc vdd 0 sg13g2_buf_4

xdut clk cal_mode launch launch_ref vdd 0 launch

* chain input on launch
xlan launch_in launch 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlap launch_in launch vdd vdd sg13_lv_pmos w=1u l=0.13u
* estimated wire load, launch to the chain start
clw launch 0 5f

* replica head input on launch_ref
xren ref_in launch_ref 0 0 sg13_lv_nmos w=0.5u l=0.13u
xrep ref_in launch_ref vdd vdd sg13_lv_pmos w=1u l=0.13u
* estimated wire load, launch_ref to the replica head
crw launch_ref 0 5f

.control
set num_threads=1
* read the supply and period, then run rising edges 0 to 18
op
let vop = v(vdd)
let pop = v(tperiod)
let sop = v(tstart)
let top = sop + 19*pop + 50p
set vsupply = $&vop
set vperiod = $&pop
set vstart = $&sop
set tstop = $&top
tran 1p $tstop 0 2p

let per = $vperiod
let start = $vstart
let half = 0.5*$vsupply
let low = 0.2*$vsupply
let high = 0.8*$vsupply

* measure the delays at rising edge 3
let trise = -1
let tfall = -1
meas tran trise trig v(clk) val=$&half rise=4 targ v(launch) val=$&half rise=4
meas tran tfall trig v(clk) val=$&half fall=4 targ v(launch) val=$&half fall=4
if (trise > 0) & (tfall > 0)
  let skew = (trise - tfall)*1e12
  echo "duty_skew_ps = $&skew"
else
  echo "error: duty skew measure failed"
end

* measure the launch_ref offset over five calibration periods
let worst = 0
let failed = 0
let j = 0
while j < 5
  let tl = start + (5 + 2*j)*per
  let tr = tl + per
  let tlr = -1
  let trr = -1
  meas tran tlr when v(launch)=$&half rise=1 td=$&tl
  meas tran trr when v(launch_ref)=$&half rise=1 td=$&tr
  if (tlr > tl) & (trr > tr) & (tlr < tr) & (trr < tr + per)
    let off = trr - tlr - per
    if abs(off) > abs(worst)
      let worst = off
    end
  else
    let failed = failed + 1
  end
  let j = j + 1
end
if failed = 0
  let worst = worst*1e12
  echo "ref_offset_ps = $&worst"
else
  echo "error: launch_ref offset measure failed"
end

* List the expected event in each half-period window after a source clk
* edge (1 rises, -1 falls, 0 stays). Window 2k follows rising edge k.
let nwin = 38
let elaunch = vector(nwin)*0
let eref = vector(nwin)*0
let k = 0
while k < 19
  let wr = 2*k
  let wf = 2*k + 1
  if (k < 5) | (k > 14)
    let elaunch[wr] = 1
    let elaunch[wf] = -1
  else
    if k - 2*floor(k/2) = 1
      let elaunch[wr] = 1
    else
      let elaunch[wr] = -1
    end
  end
  if (k > 5) & (k < 15)
    if k - 2*floor(k/2) = 0
      let eref[wr] = 1
    else
      let eref[wr] = -1
    end
  end
  let k = k + 1
end
let eref[29] = -1

* find crossings of 20% and 80% of vdd between successive points
let n1 = length(time) - 1
let n2 = length(time) - 2
let tnext = time[1,$&n1]
let a = v(launch)
let b = v(launch_ref)
let alo = a gt low
let ahi = a gt high
let blo = b gt low
let bhi = b gt high
let dalo = alo[1,$&n1] - alo[0,$&n2]
let dahi = ahi[1,$&n1] - ahi[0,$&n2]
let dblo = blo[1,$&n1] - blo[0,$&n2]
let dbhi = bhi[1,$&n1] - bhi[0,$&n2]

* Count one error for each window and output whose crossings or final
* level differ from the expected event. launch_ref must also stay low
* outside calibration and until its first rise.
let errors = 0
let missed = 0
let state_a = 0
let state_b = 0
let w = 0
while w < nwin
  let t1 = start + w*per/2
  let t2 = t1 + per/2
  let inwin = (tnext ge t1) & (tnext lt t2)
  let r20 = floor(mean((dalo gt 0) & inwin)*length(inwin) + 0.5)
  let r80 = floor(mean((dahi gt 0) & inwin)*length(inwin) + 0.5)
  let f20 = floor(mean((dalo lt 0) & inwin)*length(inwin) + 0.5)
  let f80 = floor(mean((dahi lt 0) & inwin)*length(inwin) + 0.5)
  let up = elaunch[w] gt 0
  let down = elaunch[w] lt 0
  if up
    let state_a = 1
  end
  if down
    let state_a = 0
  end
  let aend = -10
  meas tran aend find v(launch) at=$&t2
  if aend < -5
    let missed = missed + 1
  end
  let level = (aend gt high) - (aend lt low)
  if (r20 ne up) | (r80 ne up) | (f20 ne down) | (f80 ne down) | (level ne 2*state_a - 1)
    let errors = errors + 1
    echo "launch wrong in window $&w"
  end
  let r20 = floor(mean((dblo gt 0) & inwin)*length(inwin) + 0.5)
  let r80 = floor(mean((dbhi gt 0) & inwin)*length(inwin) + 0.5)
  let f20 = floor(mean((dblo lt 0) & inwin)*length(inwin) + 0.5)
  let f80 = floor(mean((dbhi lt 0) & inwin)*length(inwin) + 0.5)
  let up = eref[w] gt 0
  let down = eref[w] lt 0
  if up
    let state_b = 1
  end
  if down
    let state_b = 0
  end
  let bend = -10
  meas tran bend find v(launch_ref) at=$&t2
  if bend < -5
    let missed = missed + 1
  end
  let level = (bend gt high) - (bend lt low)
  if (r20 ne up) | (r80 ne up) | (f20 ne down) | (f80 ne down) | (level ne 2*state_b - 1)
    let errors = errors + 1
    echo "launch_ref wrong in window $&w"
  end
  if (w < 12) | (w > 29)
    let mask = (time ge t1) & (time lt t2)
    let bmax = vecmax(b*mask)
    if bmax gt low
      let errors = errors + 1
      echo "launch_ref not low in window $&w"
    end
  end
  let w = w + 1
end
if missed = 0
  echo "edge_errors = $&errors"
else
  echo "error: edge level measure failed"
end

* print the run time
rusage all
.endc

.end
