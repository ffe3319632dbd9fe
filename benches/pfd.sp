* pfd bench: reset pulse, ref->up and fb->dn delays, transfer through zero phase, power at 250 MHz
* Cycles 0..2 are 4 ns and in phase (settling; delays and reset pulse; power); cycles 3..12 are 2 ns
* (the PFD is idle 200 ps after an edge) with fb at -40..+40 ps from ref (positive: ref leads).
.include ../cells/pfd.sp

Vdd vdd 0 {vdd}
Vrefs refs 0 PWL(0 0 1000p 0 1025p {vdd} 3000p {vdd} 3025p 0 5000p 0 5025p {vdd} 7000p {vdd} 7025p 0 9000p 0 9025p {vdd} 11000p {vdd} 11025p 0 12500p 0 12525p {vdd} 13500p {vdd} 13525p 0 14500p 0 14525p {vdd} 15500p {vdd} 15525p 0 16500p 0 16525p {vdd} 17500p {vdd} 17525p 0 18500p 0 18525p {vdd} 19500p {vdd} 19525p 0 20500p 0 20525p {vdd} 21500p {vdd} 21525p 0 22500p 0 22525p {vdd} 23500p {vdd} 23525p 0 24500p 0 24525p {vdd} 25500p {vdd} 25525p 0 26500p 0 26525p {vdd} 27500p {vdd} 27525p 0 28500p 0 28525p {vdd} 29500p {vdd} 29525p 0 30500p 0 30525p {vdd} 31500p {vdd} 31525p 0)
Rs refs ref 50
Vfbs fbs 0 PWL(0 0 1000p 0 1025p {vdd} 3000p {vdd} 3025p 0 5000p 0 5025p {vdd} 7000p {vdd} 7025p 0 9000p 0 9025p {vdd} 11000p {vdd} 11025p 0 12460p 0 12485p {vdd} 13460p {vdd} 13485p 0 14480p 0 14505p {vdd} 15480p {vdd} 15505p 0 16490p 0 16515p {vdd} 17490p {vdd} 17515p 0 18495p 0 18520p {vdd} 19495p {vdd} 19520p 0 20498p 0 20523p {vdd} 21498p {vdd} 21523p 0 22502p 0 22527p {vdd} 23502p {vdd} 23527p 0 24505p 0 24530p {vdd} 25505p {vdd} 25530p 0 26510p 0 26535p {vdd} 27510p {vdd} 27535p 0 28520p 0 28545p {vdd} 29520p {vdd} 29545p 0 30540p 0 30565p {vdd} 31540p {vdd} 31565p 0)
Rfb fbs fb 50
xdut ref fb up upb dn dnb vdd 0 pfd
Cup up 0 2.5f
Cupb upb 0 2.5f
Cdn dn 0 2.5f
Cdnb dnb 0 2.5f
Cwref ref 0 {0.5f*wlscale*cscale}
Cwfb fb 0 {0.5f*wlscale*cscale}
* start both flip-flops cleared (the DC solution otherwise sits on the latches' balance point)
.ic v(xdut.rq)=0 v(xdut.fq)=0 v(xdut.rqb)={vdd} v(xdut.fqb)={vdd}

* a step of at most 2 ps: with 4 ps the run aborts at ff on a ref edge (design note "pfd: bench
* aborts at ff")
.options method=trap
.tran 1p 32n 0 2p

* in-phase cycle 1 (ref and fb rise at 5 ns): delays and the overlap of up and dn
.meas tran t_ref WHEN v(ref)={vdd/2} RISE=1 TD=4.5n
.meas tran t_fb WHEN v(fb)={vdd/2} RISE=1 TD=4.5n
.meas tran t_upr WHEN v(up)={vdd/2} RISE=1 TD=4.5n
.meas tran t_dnr WHEN v(dn)={vdd/2} RISE=1 TD=4.5n
.meas tran t_upf WHEN v(up)={vdd/2} FALL=1 TD=4.5n
.meas tran t_dnf WHEN v(dn)={vdd/2} FALL=1 TD=4.5n
.meas tran t_upbf WHEN v(upb)={vdd/2} FALL=1 TD=4.5n
.meas tran t_upbr WHEN v(upb)={vdd/2} RISE=1 TD=4.5n
.meas tran t_dnbf WHEN v(dnb)={vdd/2} FALL=1 TD=4.5n
.meas tran t_dnbr WHEN v(dnb)={vdd/2} RISE=1 TD=4.5n
.meas tran reset_ps PARAM='(min(t_upf,t_dnf)-max(t_upr,t_dnr))*1e12'
.meas tran d_up_ps PARAM='(t_upr-t_ref)*1e12'
.meas tran d_dn_ps PARAM='(t_dnr-t_fb)*1e12'
.meas tran skew_ps PARAM='d_up_ps-d_dn_ps'
* crossing of each complementary pair (true minus complement, mid-rail), on both edges
.meas tran xup_r_ps PARAM='(t_upr-t_upbf)*1e12'
.meas tran xup_f_ps PARAM='(t_upf-t_upbr)*1e12'
.meas tran xdn_r_ps PARAM='(t_dnr-t_dnbf)*1e12'
.meas tran xdn_f_ps PARAM='(t_dnf-t_dnbr)*1e12'
* supply power over cycles 1 and 2 (in phase, 250 MHz)
.meas tran i_avg AVG i(Vdd) FROM=4n TO=12n
.meas tran p_uw PARAM='-i_avg*vdd*1e6'

* transfer: the integral of up minus dn over each cycle, as a width in ps (in phase: cycle 2)
.meas tran a_0u INTEG v(up) FROM=8n TO=12n
.meas tran a_0d INTEG v(dn) FROM=8n TO=12n
.meas tran a_m40u INTEG v(up) FROM=12n TO=14n
.meas tran a_m40d INTEG v(dn) FROM=12n TO=14n
.meas tran a_m20u INTEG v(up) FROM=14n TO=16n
.meas tran a_m20d INTEG v(dn) FROM=14n TO=16n
.meas tran a_m10u INTEG v(up) FROM=16n TO=18n
.meas tran a_m10d INTEG v(dn) FROM=16n TO=18n
.meas tran a_m5u INTEG v(up) FROM=18n TO=20n
.meas tran a_m5d INTEG v(dn) FROM=18n TO=20n
.meas tran a_m2u INTEG v(up) FROM=20n TO=22n
.meas tran a_m2d INTEG v(dn) FROM=20n TO=22n
.meas tran a_p2u INTEG v(up) FROM=22n TO=24n
.meas tran a_p2d INTEG v(dn) FROM=22n TO=24n
.meas tran a_p5u INTEG v(up) FROM=24n TO=26n
.meas tran a_p5d INTEG v(dn) FROM=24n TO=26n
.meas tran a_p10u INTEG v(up) FROM=26n TO=28n
.meas tran a_p10d INTEG v(dn) FROM=26n TO=28n
.meas tran a_p20u INTEG v(up) FROM=28n TO=30n
.meas tran a_p20d INTEG v(dn) FROM=28n TO=30n
.meas tran a_p40u INTEG v(up) FROM=30n TO=32n
.meas tran a_p40d INTEG v(dn) FROM=30n TO=32n
.meas tran tr_0_ps PARAM='(a_0u-a_0d)/vdd*1e12'
.meas tran tr_m40_ps PARAM='(a_m40u-a_m40d)/vdd*1e12'
.meas tran tr_m20_ps PARAM='(a_m20u-a_m20d)/vdd*1e12'
.meas tran tr_m10_ps PARAM='(a_m10u-a_m10d)/vdd*1e12'
.meas tran tr_m5_ps PARAM='(a_m5u-a_m5d)/vdd*1e12'
.meas tran tr_m2_ps PARAM='(a_m2u-a_m2d)/vdd*1e12'
.meas tran tr_p2_ps PARAM='(a_p2u-a_p2d)/vdd*1e12'
.meas tran tr_p5_ps PARAM='(a_p5u-a_p5d)/vdd*1e12'
.meas tran tr_p10_ps PARAM='(a_p10u-a_p10d)/vdd*1e12'
.meas tran tr_p20_ps PARAM='(a_p20u-a_p20d)/vdd*1e12'
.meas tran tr_p40_ps PARAM='(a_p40u-a_p40d)/vdd*1e12'
* gain through zero (ideal 1) and the worst departure from that line inside +-10 ps
.meas tran gain PARAM='(tr_p20_ps-tr_m20_ps)/40'
.meas tran lin_err_ps PARAM='max(max(max(abs(tr_m10_ps-tr_0_ps+10*gain),abs(tr_p10_ps-tr_0_ps-10*gain)),max(abs(tr_m5_ps-tr_0_ps+5*gain),abs(tr_p5_ps-tr_0_ps-5*gain))),max(abs(tr_m2_ps-tr_0_ps+2*gain),abs(tr_p2_ps-tr_0_ps-2*gain)))'
.end
