* div23 bench: the first 2/3 cell from an ideal rail-to-rail clock (15 ps edges), co loading a second cell
* fmax_ghz is found by bisection over 7 steps in 4..32 GHz, each step checked by a transient (32 GHz is
* the most a 15 ps-edge pulse carries).
.include ../cells/div23.sp
.param tper=200p pv=0
* the cell under test has its own supply, so that its power is read alone
vdd  vdd  0 pwl(0 0 50p {vdd})
vdut vddd 0 pwl(0 0 50p {vdd})
vclk ci 0 pulse(0 {vdd} 100p 15p 15p {tper/2-15p} {tper})
* p = pv; mi high: with p = 1 the cell swallows in every output cycle (divide by 3 each cycle)
vp  p  0 pwl(0 0 50p {pv*vdd})
vmi mi 0 pwl(0 0 50p {vdd})
xdut  ci mi p mo co vddd 0 div23
* the next cell as load on co, dividing by 2
xnext co vdd 0 mo2 co2 vdd 0 div23
* wire between cells
Cw_co  co  0 {0.5f*wlscale*cscale}
Cw_mo  mo  0 {0.5f*wlscale*cscale}
Cw_co2 co2 0 {0.5f*wlscale*cscale}
Cw_mo2 mo2 0 {0.5f*wlscale*cscale}
* gear, not trap: trap aborts this circuit at ff (doc/notes/div-trap-abort.md)
.options method=gear
.control
set num_threads=1
* Scalars that outlive a run are kept in control variables (each tran starts a new plot, and a
* vector made with let lives only in its plot). One run: 44 clock cycles from an unset state; it
* is right when the co period over cycles 4..10 of co is 2 (p = 0) or 3 (p = 1) input periods
* within 1 % and co swings rail to rail in the second half. A run that aborts is repeated once
* with a third of the step, then counts as a failure.
set ok5 = 1
set fl = 4e9
set fh = 32e9
set fbest = 0
set mode = 0
* --- 5 GHz: power in both modes, and the check ---
while $mode < 2
  let tp = 200e-12
  alterparam tper = 200e-12
  alterparam pv = $mode
  reset
  let tmx = tp/100
  let tst = 44*tp + 100e-12
  tran $&tmx $&tst 0 $&tmx uic
  let tend = time[length(time)-1]
  if tend lt 0.999*tst
    let tmx = tmx/3
    tran $&tmx $&tst 0 $&tmx uic
    let tend = time[length(time)-1]
  end
  let vs = v(vdd)[length(time)-1]
  let r = -1
  let hi = 0
  let lo = 1
  let iv = 0
  if tend ge 0.999*tst
    * count co's rising edges first, so that no .meas below can find nothing
    let b = v(co) gt vs/2
    let nb = length(b)
    let n1 = nb - 1
    let n2 = nb - 2
    let b1 = b[1,$&n1]
    let b0 = b[0,$&n2]
    let nr = mean((b1 - b0) gt 0.5)*length(b1)
    if nr ge 11
      meas tran ta when v(co)=$&vs/2 rise=4
      meas tran tb when v(co)=$&vs/2 rise=10
      let r = (tb - ta)/6/tp
    end
    meas tran hi max v(co) from=$&tst/2 to=$&tst
    meas tran lo min v(co) from=$&tst/2 to=$&tst
    meas tran iv avg i(vdut) from=$&tst/2 to=$&tst
  end
  let want = 2 + $mode
  let bad = (abs(r - want) gt 0.01*want) + (hi lt 0.9*vs) + (lo gt 0.1*vs)
  if bad gt 0
    set ok5 = 0
  end
  let pw = -iv*vs*1e6
  if $mode eq 0
    set p2w = "$&pw"
  else
    set p3w = "$&pw"
  end
  set vsv = "$&vs"
  echo "5 GHz mode $mode ratio $&r hi $&hi lo $&lo power_uw $&pw"
  let m = $mode + 1
  set mode = "$&m"
end
* --- bisection for fmax over 7 steps: a frequency passes only if both modes divide right ---
set step = 0
while $step < 7
  let f = ($fl + $fh)/2
  set fv = "$&f"
  set pass = 1
  set mode = 0
  while $mode < 2
    let tp = floor(1e14/$fv)/100*1e-12
    alterparam tper = $&tp
    alterparam pv = $mode
    reset
    let tmx = tp/100
    if tmx gt 2e-12
      let tmx = 2e-12
    end
    let tst = 44*tp + 100e-12
    tran $&tmx $&tst 0 $&tmx uic
    let tend = time[length(time)-1]
    if tend lt 0.999*tst
      let tmx = tmx/3
      tran $&tmx $&tst 0 $&tmx uic
      let tend = time[length(time)-1]
    end
    let vs = $vsv
    let r = -1
    let hi = 0
    let lo = 1
    if tend ge 0.999*tst
      * count co's rising edges first, so that no .meas below can find nothing
      let b = v(co) gt vs/2
      let nb = length(b)
      let n1 = nb - 1
      let n2 = nb - 2
      let b1 = b[1,$&n1]
      let b0 = b[0,$&n2]
      let nr = mean((b1 - b0) gt 0.5)*length(b1)
      if nr ge 11
        meas tran ta when v(co)=$&vs/2 rise=4
        meas tran tb when v(co)=$&vs/2 rise=10
        let r = (tb - ta)/6/tp
      end
      meas tran hi max v(co) from=$&tst/2 to=$&tst
      meas tran lo min v(co) from=$&tst/2 to=$&tst
    end
    let want = 2 + $mode
    let bad = (abs(r - want) gt 0.01*want) + (hi lt 0.9*vs) + (lo gt 0.1*vs)
    if bad gt 0
      set pass = 0
    end
    echo "step $step f_hz $fv mode $mode ratio $&r hi $&hi lo $&lo"
    let m = $mode + 1
    set mode = "$&m"
  end
  if $pass eq 1
    set fl = "$fv"
    set fbest = "$fv"
  else
    set fh = "$fv"
  end
  let s = $step + 1
  set step = "$&s"
end
let fmax_ghz = $fbest/1e9
echo "fmax_ghz = $&fmax_ghz"
echo "p_uw = $p2w"
echo "p3_uw = $p3w"
echo "fck_ok_5g = $ok5"
.endc
.end
