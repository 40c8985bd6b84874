* Output tap: Ca in series and Cb to ground transform the 50 ohm load up to the M3 drain.
.subckt lna_output d3 rfout vss
xca d3 rfout cap_cmim w={sqrt(c_a/mim_density)} l={sqrt(c_a/mim_density)}
xcb rfout vss cap_cmim w={sqrt(c_b/mim_density)} l={sqrt(c_b/mim_density)}
.ends lna_output
