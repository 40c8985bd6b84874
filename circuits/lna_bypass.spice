* Low-gain bypass: RFIN to the M3 drain through one sg13_hv switch, with the stack off.
.subckt lna_bypass rfin d3 x low lowb vss
* With M3 off, D3 stands near the impedance that Lg and the input network present at RFIN, so the
* bypass needs no inductor. Four fingers of 10 um, about 45 ohm on, keep the low-gain S21 within 20 dB
* of high gain. The switch sits beside the RFIN plate of cin, so that the long run to D3 hangs on a,
* behind the open switch in high gain, rather than on RFIN.
xswitch rfin gate a vss sg13_hv_nmos w=40u l=0.45u ng=4

* In low gain the gate floats at rf behind its feed, so that its capacitance does not load both sides.
* Off, it is held at vss, since a floating gate would couple rfin to d3 through its two halves.
xrg low gate vss rhigh w=0.5u l=20u
xgoff gate lowb vss vss sg13_hv_nmos w=1u l=0.45u

* The wire loads leave both nodes capacitive, so cbp is a dc block of 1.2 pF rather than a tuning element.
* The low-gain match through the output tank is centred by the tank's tuning, at 2.575 GHz in high gain.
xcbp d3 a cap_cmim w=28u l=28u

* a follows x, near 0.8 V in high gain so that the off switch stays off under the d3 swing, and 0 V in low gain
xrbp a x vss rhigh w=0.5u l=20u
.ends lna_bypass
