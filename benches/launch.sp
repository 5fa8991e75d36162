* launch block testbench

.include ../circuits/launch.sp
.include sg13g2_stdcell.spice

.param period=5n
.param t0=1n
.param fsm=150p

* supply
vsup vdd 0 {vdd}

* timing as node voltages for the control block
vper tperiod 0 {period}
vstart tstart 0 {t0}

* clock, 50% duty, rising edge k at t0 + k*period
vclk clksrc 0 pulse(0 {vdd} {t0} 100p 100p {period/2-100p} {period})
xbclk clk clksrc vdd 0 sg13g2_buf_4

* Mode-change cases, in clk periods (Rk, Fk as above):
*   3 to 22   full calibration as the FSM drives it, cal_start sampled at R3
*   27 to 32  up while clk is high, cleared while launch and clk are high
*   35 to 40  cleared while launch is high and clk is low
*   43 to 46  cleared while launch_ref and clk are high
*   48 to 51  cleared while launch_ref is high and clk is low
*   53 to 54  cleared while clk is high after the start flop is set
*   56 to 59  cleared just before a falling edge, launch_ref high
*   61 to 65  cleared just before a falling edge, start flop set
*   67 to 69  cleared just before a falling edge, launch high
* FSM edges follow the falling clk edge by the d_cosim and driver delay
* (fsm), and clearing cal_mode at other phases is what rst_n does.
vcal calsrc 0 pwl(0 0
+ {t0+3.5*period+fsm} 0 {t0+3.5*period+fsm+100p} {vdd}
+ {t0+22.5*period+fsm} {vdd} {t0+22.5*period+fsm+100p} 0
+ {t0+27*period+1n} 0 {t0+27*period+1n+100p} {vdd}
+ {t0+32*period+1n} {vdd} {t0+32*period+1n+100p} 0
+ {t0+35.5*period+fsm} 0 {t0+35.5*period+fsm+100p} {vdd}
+ {t0+40.5*period+1n} {vdd} {t0+40.5*period+1n+100p} 0
+ {t0+43.5*period+fsm} 0 {t0+43.5*period+fsm+100p} {vdd}
+ {t0+46*period+1n} {vdd} {t0+46*period+1n+100p} 0
+ {t0+48.5*period+fsm} 0 {t0+48.5*period+fsm+100p} {vdd}
+ {t0+51.5*period+1n} {vdd} {t0+51.5*period+1n+100p} 0
+ {t0+53.5*period+fsm} 0 {t0+53.5*period+fsm+100p} {vdd}
+ {t0+54*period+1n} {vdd} {t0+54*period+1n+100p} 0
+ {t0+56.5*period+fsm} 0 {t0+56.5*period+fsm+100p} {vdd}
+ {t0+59.5*period-150p} {vdd} {t0+59.5*period-50p} 0
+ {t0+61.5*period+fsm} 0 {t0+61.5*period+fsm+100p} {vdd}
+ {t0+65.5*period-150p} {vdd} {t0+65.5*period-50p} 0
+ {t0+67.5*period+fsm} 0 {t0+67.5*period+fsm+100p} {vdd}
+ {t0+69.5*period-150p} {vdd} {t0+69.5*period-50p} 0)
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
save v(vdd) v(tperiod) v(tstart) v(clk) v(cal_mode) v(launch) v(launch_ref)

* read the supply and period, then run to the middle of period 73
op
let vop = v(vdd)
let pop = v(tperiod)
let sop = v(tstart)
let top = sop + 73.5*pop
set vsupply = $&vop
set vperiod = $&pop
set vstart = $&sop
set tstop = $&top
tran 2p $tstop 0 10p

let nper = 73
let per = $vperiod
let start = $vstart
let half = 0.5*$vsupply
let low = 0.2*$vsupply
let high = 0.8*$vsupply
let bench_errors = 0

* The divider flushes whatever state the operating point left within the
* first two periods, so checks start at period 2.
let first = 2

* measure the clk to launch delays in period 2
let trise = -1
let tfall = -1
let td = start + 1.5*per
meas tran trise trig v(clk) val=$&half rise=1 td=$&td targ v(launch) val=$&half rise=1 td=$&td
let td = start + 2.2*per
meas tran tfall trig v(clk) val=$&half fall=1 td=$&td targ v(launch) val=$&half fall=1 td=$&td
if (trise > 0) & (tfall > 0)
  let skew = (trise - tfall)*1e12
  echo "duty_skew_ps = $&skew"
else
  echo "error: duty skew measure failed"
end

* Derive the expected divider state of every period from cal_mode as it
* reached the block. The retiming latch takes cal_mode while clk and the
* launch rail are low, so a change counts from the low half before the next
* rising edge. The bench places no change within 0.5 ns of a rising edge.
let calr = vector(nper)*0
let ra = vector(nper)*0
let rb = vector(nper)*0
let rc = vector(nper)*0
let k = first
while k < nper - 1
  let kn = k + 1
  let tsample = start + kn*per - 0.5n
  let tafter = start + kn*per + 0.2n
  let mbefore = -1
  let mafter = -1
  meas tran mbefore find v(cal_mode) at=$&tsample
  meas tran mafter find v(cal_mode) at=$&tafter
  let request = mbefore gt half
  if (mbefore < -0.5) | (mafter < -0.5) | ((mafter gt half) ne request)
    let bench_errors = bench_errors + 1
    echo "error: cal_mode unreadable or moving at rising edge $&kn"
  end
  if ra[k] = 0
    let calr[kn] = request
  else
    let calr[kn] = calr[k]
  end
  let rc[kn] = calr[kn]*(1 - ra[k])*(1 - rc[k])
  let ra[kn] = calr[kn]*rc[k]
  let rb[kn] = calr[kn]*ra[k]
  let k = k + 1
end

* Hold the full calibration to the FSM's timing: cal_mode up from period
* 4 to 22, launches at R5 + 3n and launch_ref one period later.
let s = 3
let k = s
while k < s + 23
  let ph = k - s - 2
  let want_mode = (k ge s + 1) & (k le s + 19)
  let want_a = (ph ge 0) & (ph le 15) & (ph - 3*floor(ph/3) = 0)
  let ph = ph - 1
  let want_b = (ph ge 0) & (ph le 15) & (ph - 3*floor(ph/3) = 0)
  if (calr[k] ne want_mode) | (ra[k] ne want_a) | (rb[k] ne want_b)
    let bench_errors = bench_errors + 1
    echo "error: calibration case differs from the FSM timing in period $&k"
  end
  let k = k + 1
end

* Expected level of each output in each half-period window. Window 2k
* follows rising edge k and window 2k+1 its falling edge.
let nwin = 2*nper
let llaunch = vector(nwin)*0
let lref = vector(nwin)*0
let launches = 0
let k = first
while k < nper
  if calr[k] = 0
    let llaunch[2*k] = 1
  else
    let llaunch[2*k] = ra[k]
    let llaunch[2*k+1] = ra[k]
    let launches = launches + ra[k]
  end
  let lref[2*k] = rb[k]
  let lref[2*k+1] = rb[k]
  let k = k + 1
end
echo "expected calibration launches: $&launches"

* measure the launch_ref offset on every launch followed by launch_ref
let worst = 0
let pairs = 0
let failed = 0
let k = first
while k < nper - 1
  let kn = k + 1
  if (calr[k] = 1) & (ra[k] = 1) & (rb[kn] = 1)
    let tl = start + k*per
    let tr = tl + per
    let tlr = -1
    let trr = -1
    meas tran tlr when v(launch)=$&half rise=1 td=$&tl
    meas tran trr when v(launch_ref)=$&half rise=1 td=$&tr
    if (tlr > tl) & (trr > tr) & (tlr < tl + per/2) & (trr < tr + per/2)
      let off = trr - tlr - per
      if abs(off) > abs(worst)
        let worst = off
      end
    else
      let failed = failed + 1
    end
    let pairs = pairs + 1
  end
  let k = k + 1
end
if (failed = 0) & (pairs = launches) & (pairs > 9) & (bench_errors = 0)
  let worst = worst*1e12
  echo "ref_offset_ps = $&worst"
else
  echo "error: launch_ref offset measure failed on $&failed of $&pairs launches"
end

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

* Count one error for each window and output whose crossings differ from
* the expected edge, or that leaves its band where no edge is expected.
let errors = 0
let checked = 0
let prev_a = 0
let prev_b = 0
let w = 2*first
while w < nwin
  let t1 = start + w*per/2
  let t2 = t1 + per/2
  let inwin = (tnext ge t1) & (tnext lt t2)
  let inall = (time ge t1) & (time lt t2)
  let outall = 1 - inall

  let r20 = floor(mean((dalo gt 0) & inwin)*length(inwin) + 0.5)
  let r80 = floor(mean((dahi gt 0) & inwin)*length(inwin) + 0.5)
  let f20 = floor(mean((dalo lt 0) & inwin)*length(inwin) + 0.5)
  let f80 = floor(mean((dahi lt 0) & inwin)*length(inwin) + 0.5)
  let up = (llaunch[w] - prev_a) gt 0
  let down = (llaunch[w] - prev_a) lt 0
  let wrong = (r20 ne up) | (r80 ne up) | (f20 ne down) | (f80 ne down)
  if (up = 0) & (down = 0)
    if llaunch[w] = 1
      let wrong = wrong | (vecmin(a + 2*$vsupply*outall) lt high)
    else
      let wrong = wrong | (vecmax(a*inall) gt low)
    end
  end
  if wrong
    let errors = errors + 1
    echo "launch wrong in window $&w"
  end
  let prev_a = llaunch[w]

  let r20 = floor(mean((dblo gt 0) & inwin)*length(inwin) + 0.5)
  let r80 = floor(mean((dbhi gt 0) & inwin)*length(inwin) + 0.5)
  let f20 = floor(mean((dblo lt 0) & inwin)*length(inwin) + 0.5)
  let f80 = floor(mean((dbhi lt 0) & inwin)*length(inwin) + 0.5)
  let up = (lref[w] - prev_b) gt 0
  let down = (lref[w] - prev_b) lt 0
  let wrong = (r20 ne up) | (r80 ne up) | (f20 ne down) | (f80 ne down)
  if (up = 0) & (down = 0)
    if lref[w] = 1
      let wrong = wrong | (vecmin(b + 2*$vsupply*outall) lt high)
    else
      let wrong = wrong | (vecmax(b*inall) gt low)
    end
  end
  if wrong
    let errors = errors + 1
    echo "launch_ref wrong in window $&w"
  end
  let prev_b = lref[w]

  let checked = checked + 1
  let w = w + 1
end

if (checked = nwin - 2*first) & (bench_errors = 0)
  echo "edge_errors = $&errors"
else
  echo "error: edge check incomplete"
end

* print the run time
rusage all
.endc

.end
