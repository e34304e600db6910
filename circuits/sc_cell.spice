.subckt sc_cell vdd vss seg s rsel col park

* sampling switch, hold on the shared middle diffusion
* 3.5 um: 1.2 kohm at ss, top of span
xsample hold s seg vss sg13_lv_nmos w=3.5u l=0.26u ng=2

* 11.5 um square: 200 fF
xcap hold vss cap_cmim w=11.5u l=11.5u

* readout follower, n-well on col
* 32 um: leaves the readout source 155 mV at the top of the span at ss in inl, enough to keep
* it saturated when hot. At 16 um it had 119 mV there and the top of the span read low.
* Every inverted follower loads col with its channel, so a wider one reads slower.
xfollow drain hold col col sg13_lv_pmos w=32u l=0.13u ng=8
* 2 um: a small drop at the readout current, so the follower stays saturated
xselect drain rsel vss vss sg13_lv_nmos w=2u l=0.13u
* The drain is grounded while the segment is joined, so every sample is taken with the
* drain at one level. A drain left floating carries the last read into the next record.
xpark drain park vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
