iqdet testbench: I/Q phase and duty decisions, swap, load and current at 3.84 GHz
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include build/cells/iqdet_bias.spice
.include build/cells/iqdet_swap.spice
.include build/cells/iqdet_sense.spice
.include build/cells/iqdet_shift.spice
.include build/cells/iqdet_duty.spice
.include build/cells/iqdet_gilbert.spice
.include build/cells/iqdet_select.spice
.include build/cells/iqdet_comp.spice
.include blocks/iqdet.spice

.param vdd=1.2
.param period={1/3.84g} edge=30p swing=0.5 start=100p tdecide=10n
.param err=0 dutyi=50 dutyq=50
.param swapv=0 sel1v=0 sel0v=0 env=1
.csparam period={period} start={start} tdecide={tdecide} supply={vdd}
.options method=trap

vdd vdd 0 {vdd}
vdut vdut 0 {vdd}

* outputs of the two cml_buf blocks
* each trapezoid sits at its common mode until its first edge, so that the averaging
* capacitors start balanced and the runs need not wait for a full-scale recovery
vipm sipm 0 pulse({vdd-swing} {vdd} {start} {edge} {edge} {dutyi/100*period-edge} {period})
vipc sip sipm pulse({swing/2} 0 {start} {edge} {edge} 1 2)
vinm sinm 0 pulse({vdd} {vdd-swing} {start} {edge} {edge} {dutyi/100*period-edge} {period})
vinc sin sinm pulse({-swing/2} 0 {start} {edge} {edge} 1 2)
vqpm sqpm 0 pulse({vdd-swing} {vdd} {start+(90+err)/360*period} {edge} {edge} {dutyq/100*period-edge} {period})
vqpc sqp sqpm pulse({swing/2} 0 {start+(90+err)/360*period} {edge} {edge} 1 2)
vqnm sqnm 0 pulse({vdd} {vdd-swing} {start+(90+err)/360*period} {edge} {edge} {dutyq/100*period-edge} {period})
vqnc sqn sqnm pulse({-swing/2} 0 {start+(90+err)/360*period} {edge} {edge} 1 2)

* 100 ohm stands for the buffer output stage, 150 fF is the mixer load
rip sip nip 100
rin sin nin 100
rqp sqp nqp 100
rqn sqn nqn 100
xloadip nip 0 cap_cmim w=10u l=10u m=1
xloadin nin 0 cap_cmim w=10u l=10u m=1
xloadqp nqp 0 cap_cmim w=10u l=10u m=1
xloadqn nqn 0 cap_cmim w=10u l=10u m=1
vsip nip ip 0
vsin nin in 0
vsqp nqp qp 0
vsqn nqn qn 0

* 60 MHz logic clock, first rising edge at tdecide
vclk sclk 0 pulse({vdd} 0 {tdecide} {edge} {edge} {0.5/60meg} {1/60meg})
xclk clk sclk vdd 0 sg13g2_inv_1

* controls
vswap sswap 0 {swapv*vdd}
rswap sswap swap 1k
vsel1 ssel1 0 {sel1v*vdd}
rsel1 ssel1 sel1 1k
vsel0 ssel0 0 {sel0v*vdd}
rsel0 ssel0 sel0 1k
ven sen 0 {env*vdd}
ren sen en 1k

* stands for the bias block, a PMOS mirror so that ibias can rise to vdd while disabled
iref biasref 0 20u
xbiasref biasref biasref vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
xbiasout ibias biasref vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1

xdut ip in qp qn swap sel1 sel0 clk out ibias en vdut 0 iqdet

* start the decision latch in a rail state, its symmetric operating point is metastable
.ic v(xdut.xcomp.q)=0

* the trim logic samples out with one flip-flop
xcapture captured captured_n clk out vdd vdd 0 sg13g2_dfrbp_1

.control
set noaskquit
setplot const
let failures = 0
let maxstep = period/200
let half = supply/2
let short_stop = tdecide + 1.2n
let long_stop = tdecide + 1/60meg + 1.2n

* disabled: no static current
alterparam env=0
reset
op
let off_ua = -i(vdut)*1e6
echo "off_current_ua = $&off_ua"
set tmp = "$&off_ua"
setplot const
if $tmp > 1
  let failures = failures + 1
end

* load of each output from the charge over one of its edges: swap 0, swap 1, disabled
let loads = vector(12)
let index = 0
foreach state 0 1 2
  if $state eq 1
    alterparam swapv=1
  else
    alterparam swapv=0
  end
  if $state eq 2
    alterparam env=0
  else
    alterparam env=1
  end
  reset
  save i(vsip) i(vsin) i(vsqp) i(vsqn) v(nip) v(nin) v(nqp) v(nqn)
  tran 0.5p 2.6n 0 0.5p
  linearize
  foreach pin ip in qp qn
    let edge_at = start + 8*period
    strcmp isqp $pin qp
    strcmp isqn $pin qn
    if $isqp eq 0
      let edge_at = start + 8.25*period
    end
    if $isqn eq 0
      let edge_at = start + 8.25*period
    end
    let first = floor((edge_at - 30p)/0.5p)
    let last = floor((edge_at + 62p)/0.5p)
    let current = i(vs$pin)
    let node = v(n$pin)
    let window = current[first,last]
    let charge = mean(window)*length(window)*0.5p
    let step = node[last] - node[first]
    let load_ff = charge/step*1e15
    set name = "load$pin"
    set {$name} = "$&load_ff"
  end
  setplot const
  let loads[index] = $loadip
  let loads[index + 1] = $loadin
  let loads[index + 2] = $loadqp
  let loads[index + 3] = $loadqn
  let index = index + 4
end
let change = 0
let change_off = 0
let average = 0
foreach pin 0 1 2 3
  let average = average + loads[$pin]/4
  if abs(loads[$pin + 4] - loads[$pin]) > change
    let change = abs(loads[$pin + 4] - loads[$pin])
  end
  if abs(loads[$pin + 8] - loads[$pin]) > change_off
    let change_off = abs(loads[$pin + 8] - loads[$pin])
  end
end
print loads
echo "input_ff = $&average"
echo "load_change_ff = $&change"
echo "load_change_off_ff = $&change_off"
if change > 0.05
  let failures = failures + 1
end

* phase product at three spacing errors, then a 0.1 degree bracket around the trip point
alterparam env=1
alterparam sel1v=0
alterparam sel0v=0
let vdets = vector(6)
let decisions = vector(6)
let offsets = vector(2)
let gains = vector(2)
let index = 0
foreach swapstate 0 1
  alterparam swapv=$swapstate
  foreach spacing -2 0 2
    alterparam err=$spacing
    reset
    save v(xdut.cp) v(xdut.cn) v(out) i(vdut)
    if $swapstate eq 0
      if $spacing eq 0
        tran 1p $&long_stop 0 $&maxstep
      else
        tran 1p $&short_stop 0 $&maxstep
      end
    else
      tran 1p $&short_stop 0 $&maxstep
    end
    linearize
    let vd = v(xdut.cp) - v(xdut.cn)
    let first = floor((tdecide - 8*period)/1p)
    let last = floor(tdecide/1p)
    let window = vd[first,last]
    let vdet = mean(window)*1e3
    let at = floor((tdecide + 1n)/1p)
    let decision = v(out)[at] gt half
    set tag = "_m2deg"
    if $spacing eq 0
      set tag = "_0deg"
    end
    if $spacing eq 2
      set tag = "_p2deg"
    end
    set mv = "_mv"
    echo "vdet_swap$swapstate$tag$mv = $&vdet"
    echo "decision_swap$swapstate$tag = $&decision"
    if $swapstate eq 0
      if $spacing eq 0
        let period_start = floor((tdecide - 1n)/1p)
        let period_end = floor((tdecide - 1n + 1/60meg)/1p)
        let supply_current = i(vdut)
        let drawn = supply_current[period_start,period_end]
        let current_ma = -mean(drawn)*1e3
        echo "current_ma = $&current_ma"
        let at = floor((tdecide + 1/60meg + 1n)/1p)
        let next_decision = v(out)[at] gt half
        echo "decision_swap0_0deg_next = $&next_decision"
      end
    end
    set tmp = "$&vdet"
    set tmp2 = "$&decision"
    setplot const
    let vdets[index] = $tmp
    let decisions[index] = $tmp2
    let index = index + 1
  end
  let base = 3*$swapstate
  let gain = (vdets[base + 2] - vdets[base])/4
  let zero = -vdets[base + 1]/gain
  let gains[$swapstate] = gain
  let offsets[$swapstate] = zero
  if decisions[base] eq decisions[base + 2]
    echo "decision did not change between -2 and +2 degrees at swap $swapstate"
    let failures = failures + 1
  end
  set unit = "_mv_per_deg"
  echo "gain_swap$swapstate$unit = $&gain"
  let below = zero - 0.05
  let above = zero + 0.05
  let bracket = vector(2)
  foreach side 0 1
    if $side eq 0
      alterparam err=$&below
    else
      alterparam err=$&above
    end
    reset
    save v(out)
    tran 1p $&short_stop 0 $&maxstep
    linearize
    let at = floor((tdecide + 1n)/1p)
    let decision = v(out)[at] gt half
    set tmp = "$&decision"
    setplot const
    let bracket[$side] = $tmp
  end
  let below_decision = bracket[0]
  let above_decision = bracket[1]
  set unit = "_below"
  echo "decision_swap$swapstate$unit = $&below_decision"
  set unit = "_above"
  echo "decision_swap$swapstate$unit = $&above_decision"
  if bracket[0] eq bracket[1]
    echo "trip point outside the 0.1 degree bracket at swap $swapstate"
    let failures = failures + 1
  end
  set unit = "_deg"
  echo "offset_swap$swapstate$unit = $&zero"
end
let residual = (offsets[0] + offsets[1])/2
echo "decision_error_deg = $&residual"
if gains[0]*gains[1] > 0
  echo "swap did not flip the sign"
  let failures = failures + 1
end
if abs(residual) > 0.2
  let failures = failures + 1
end

* duty of I at swap 0
alterparam err=0
alterparam swapv=0
alterparam sel1v=0
alterparam sel0v=1
let duties = vector(3)
let index = 0
foreach percent 48 50 52
  alterparam dutyi=$percent
  reset
  save v(xdut.cp) v(xdut.cn) v(out)
  tran 1p $&short_stop 0 $&maxstep
  linearize
  let vd = v(xdut.cp) - v(xdut.cn)
  let first = floor((tdecide - 8*period)/1p)
  let last = floor(tdecide/1p)
  let window = vd[first,last]
  let vduty = mean(window)*1e3
  let at = floor((tdecide + 1n)/1p)
  let decision = v(out)[at] gt half
  set pct = "pct"
  set mv = "_mv"
  echo "vduty_i_$percent$pct$mv = $&vduty"
  echo "decision_duty_i_$percent$pct = $&decision"
  set tmp = "$&vduty"
  setplot const
  let duties[index] = $tmp
  let index = index + 1
end
let duty_gain = (duties[2] - duties[0])/4
echo "duty_gain_mv_per_pct = $&duty_gain"
if duty_gain <= 0
  let failures = failures + 1
end

echo "failures = $&failures"
.endc
.end
