* The cells of bench linearity_sweep
* dac_array_mc
.subckt dac_array_mc outp outn tpad vss
.ends dac_array_mc

* decoder
.subckt decoder d0 clk x0 dvdd vss
.ends decoder
