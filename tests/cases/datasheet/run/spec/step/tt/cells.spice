* The cells of bench step
* dac_array, extracted by the project
* dac_array
.subckt dac_array outp outn tpad vss
.ends dac_array

* decoder
.subckt decoder d0 clk x0 dvdd vss
.ends decoder
