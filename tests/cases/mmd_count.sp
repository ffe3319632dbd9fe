* mmd count check: the four-cell divider from an ideal 5 GHz rail-to-rail clock (15 ps edges)
* For each N = 12..20 it prints count_nN = clk periods per fb period (mean of three fb periods
* after 1.5 N periods of settling), and for N = 12 and N = 20 the clk->fb delay, the fb pulse
* width in clk periods, and the charge the clk pin draws on one rising edge as a capacitance.
* Runs from signoff's header (like a bench) or by hand after a corner header.
.include ../../cells/div23.sp
.include ../../cells/mmd.sp
.param tper=200p b0=0 b1=0 b2=0 b3=0 bx=0
vdd  vdd 0 pwl(0 0 50p {vdd})
vclk clk 0 pulse(0 {vdd} 100p 15p 15p {tper/2-15p} {tper})
vp0 p0  0 pwl(0 0 50p {b0*vdd})
vp1 p1  0 pwl(0 0 50p {b1*vdd})
vp2 p2  0 pwl(0 0 50p {b2*vdd})
vp3 p3  0 pwl(0 0 50p {b3*vdd})
vex ext 0 pwl(0 0 50p {bx*vdd})
xmmd clk p0 p1 p2 p3 ext fb vdd 0 mmd
* the PFD's input as load: 0.5 fF of wire plus a 2-fin inverter
Cw_fb fb 0 {0.5f*wlscale*cscale}
NPL fbl fb vdd vdd pmos_lvt nfin=2 l=20n
NNL fbl fb 0   0   nmos_lvt nfin=2 l=20n
Cw_fbl fbl 0 {0.15f*wlscale*cscale}
Cw_clk clk 0 {0.5f*wlscale*cscale}
* gear, not trap, and a 1 ps step: see doc/notes/div-trap-abort.md
.options method=gear
.control
set num_threads=1
set okall = 1
set n = 12
while $n < 21
  let nn = $n
  let x = nn ge 16
  let k = nn - 8 - 8*x
  let c0 = k - 2*floor(k/2)
  let c1 = floor(k/2) - 2*floor(k/4)
  let c2 = floor(k/4) - 2*floor(k/8)
  let c3 = floor(k/8) - 2*floor(k/16)
  alterparam b0 = $&c0
  alterparam b1 = $&c1
  alterparam b2 = $&c2
  alterparam b3 = $&c3
  alterparam bx = $&x
  reset
  let tp = 200e-12
  let tmx = 1e-12
  let tst = 6*nn*tp + 300e-12
  * the first 1.5 N periods hold start-up pulses from the unset state; the count is read after
  let tds = 1.5*nn*tp
  tran $&tmx $&tst 0 $&tmx uic
  let tend = time[length(time)-1]
  if tend lt 0.999*tst
    let tmx = tmx/3
    tran $&tmx $&tst 0 $&tmx uic
    let tend = time[length(time)-1]
  end
  let vs = v(vdd)[length(time)-1]
  let cnt = -1
  let nr = 0
  let dly = -1
  let wid = -1
  let cin = -1
  if tend ge 0.999*tst
    * count fb's rising edges first, so that no .meas below can find nothing
    let b = v(fb) gt vs/2
    let nb = length(b)
    let n1 = nb - 1
    let n2 = nb - 2
    let b1 = b[1,$&n1]
    let b0 = b[0,$&n2]
    let nr = mean((b1 - b0) gt 0.5)*length(b1)
  end
  if nr lt 5
    let tend = 0
  end
  if tend ge 0.999*tst
    meas tran f2 when v(fb)=$&vs/2 td=$&tds rise=1
    meas tran f5 when v(fb)=$&vs/2 td=$&tds rise=4
    meas tran w2 when v(fb)=$&vs/2 td=$&f2 fall=1
    let cnt = (f5 - f2)/3/tp
    * the clk edge before fb's 2nd rising edge: clk crosses vdd/2 at 107.5 ps + j*tp
    let j = floor((f2 - 107.5e-12)/tp)
    let dly = (f2 - (107.5e-12 + j*tp))*1e12
    let wid = (w2 - f2)/tp
    * charge into clk over one rising edge (edge j+1), as a capacitance to vdd
    let ta = 100e-12 + (j+1)*tp
    let tb = ta + 40e-12
    meas tran qin integ i(vclk) from=$&ta to=$&tb
    let cin = -qin/vs*1e15
  end
  if abs(cnt - nn) gt 0.01
    set okall = 0
  end
  echo "count_n$n = $&cnt"
  if $n eq 12
    echo "dly_ps_n12 = $&dly"
    echo "width_n12 = $&wid"
    echo "cin_ff = $&cin"
  end
  if $n eq 20
    echo "dly_ps_n20 = $&dly"
    echo "width_n20 = $&wid"
  end
  let m = nn + 1
  set n = "$&m"
end
echo "mmd_ok = $okall"
.endc
.end
