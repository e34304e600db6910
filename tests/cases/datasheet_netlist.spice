* two inverters and a capacitor, for the area estimate
.subckt demo_inverter vdd vss in out
xn out in vss vss sg13_lv_nmos w=2u l=0.13u
xp out in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
.ends

.subckt demo_block vdd vss in out
x1 vdd vss in mid demo_inverter
x2 vdd vss mid out demo_inverter m=2
xc mid vss cap_cmim w=10u
+ l=10u
xr out vss vss rppd w=1u l=9u b=0
cwire mid vss 5f
.ends

.subckt demo_broken a b
x1 a b unknown_device w=1u
.ends
