.subckt sf_buffer vdd vss vin vbn trunk

* 240 um: 1/gm about 30 ohm at ss with 3 mA
xfollow vdd vin trunk vss sg13_lv_nmos w=240u l=0.13u ng=48

* 3000 um: 3 mA at the 1 uA/um density of the vbn reference
* The fingers are 5 um wide like those of the reference diode, because the kit's
* narrow-width effect gives 5 um fingers a third more current than 10 um fingers.
xsink trunk vbn vss vss sg13_lv_nmos w=3000u l=0.5u ng=600

* The sink's 1 pF of gate-drain overlap lets trunk pull vbn, which takes 15 % off the
* gain above a few MHz. 47 pF on vbn holds the coupling near 2 %. It is an NMOS to vss
* rather than a denser PMOS to vdd, so supply noise stays off the sink gate.
xdecap vss vbn vss vss sg13_lv_nmos w=10u l=4u m=128
.ends
