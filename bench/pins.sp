volley_rx pin capacitance
* RXP, RXN, EN and MODE: the imaginary part of the pin current at 16 MHz over 2 pi f, at the
* operating point with EN high and CLK low. CLK: the charge that its source delivers over one
* rise with the macro enabled, over VDD. No pad or wiring capacitance is added at the pins.

.include $ROOT/spice/volley_rx.spice

.param per=31.25n acrxp=0 acrxn=0 acen=0 acmode=0
.csparam per={per} supply={vdd}

vdd vdd 0 {vdd}
vrxp rxp 0 dc 0 ac {acrxp}
vrxn rxn 0 dc 0 ac {acrxn}
ven en 0 dc {vdd} ac {acen}
vmode mode 0 dc {vdd} ac {acmode}
vclk clk 0 pulse(0 {vdd} {2*per-0.1n} 0.2n 0.2n {per/2-0.2n} {per})

xdut vdd 0 rxp rxn clk en mode dout ready volley_rx
* DOUT and READY each into a kit gate input over a wire
xwdout dout 0 cparasitic C=20f
xload dout_b dout vdd 0 sg13g2_inv_1
xwready ready 0 cparasitic C=20f
xloadr ready_b ready vdd 0 sg13g2_inv_1

.control
let twopif = 2*3.14159265*16e6

alterparam acrxp=1
reset
ac lin 1 16e6 16e6
let rxp_ff = -imag(i(vrxp))/twopif*1e15
print rxp_ff

alterparam acrxp=0
alterparam acrxn=1
reset
ac lin 1 16e6 16e6
let rxn_ff = -imag(i(vrxn))/twopif*1e15
print rxn_ff

alterparam acrxn=0
alterparam acen=1
reset
ac lin 1 16e6 16e6
let en_ff = -imag(i(ven))/twopif*1e15
print en_ff

alterparam acen=0
alterparam acmode=1
reset
ac lin 1 16e6 16e6
let mode_ff = -imag(i(vmode))/twopif*1e15
print mode_ff

* the second rise, over 1 ns from its start
save i(vclk) v(clk)
tran 0.01n 100n 0 0.01n
let tstart = 3*per - 0.1n
let tend = tstart + 1n
meas tran charge integ i(vclk) from=$&tstart to=$&tend
let clk_ff = -charge/supply*1e15
print clk_ff
.endc

.end
