* ocaclk7 wire-load scale: every stated wire capacitor in cells/ is multiplied by {wlscale}.
* This header gives the plan's loads; signoff/wire2.sp doubles them for the doubled-wire-load study.
.param wlscale=1
