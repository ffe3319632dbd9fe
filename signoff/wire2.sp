* ocaclk7 wire-load scale for the doubled-wire-load study: every stated wire capacitor twice.
.param wlscale=2
