* volley_rx receiver front end

* analog chain, from the pads to the sampler's decision Q
.subckt rx_front VDD VSS RXP RXN CLK EN MODE Q

* bias and phases
xbias VDD VSS EN VBN rx_bias
xclk VDD VSS CLK EN MODE PRE1_N INT1 PRE2_N INT2 SCLK FCLK FAST SLOW INT1_N INT2_N rx_clkgen

* input coupling and tap chain, always on
xin VDD VSS RXP RXN G1P G1N VCM2 VCAS rx_input_bias

* first stage, coupling, second stage
xs1 VDD VSS G1P G1N S1P S1N PRE1_N INT1 FAST SLOW VBN VCAS INT1_N rx_integrator
xcpl VDD VSS S1P S1N G2P G2N VCM2 PRE1_N rx_couple
xs2 VDD VSS G2P G2N S2P S2N PRE2_N INT2 FAST SLOW VBN VCAS INT2_N rx_integrator

* sampler
xsa VDD VSS S2P S2N SCLK Q QN EN rx_sampler

* wiring between blocks
xwq Q VSS cparasitic C=5f
* vbn: 20 fF of route to both stages and 20 fF inside rx_bias, which its schematic no longer
* carries because its layout is drawn
xwvbn VBN VSS cparasitic C=40f
xwvcas VCAS VSS cparasitic C=20f
xwvcm2 VCM2 VSS cparasitic C=10f

.ends rx_front

* the macro: the chain, and the control logic that registers its decision, raises READY and
* takes MODE while EN is low
.subckt volley_rx VDD VSS RXP RXN CLK EN MODE DOUT READY
xfront VDD VSS RXP RXN CLK EN MODE_Q Q rx_front
xctrl VDD VSS CLK EN MODE Q DOUT READY MODE_Q rx_ctrl
* wiring of the held mode to rx_clkgen
xwmode MODE_Q VSS cparasitic C=5f
.ends volley_rx
