wctl launch gate and hold timer on transistors, stop at every clock phase
.include ../build/rtl/wctl.spice

* one case: drivers, wctl, next-stage loads
.subckt case sup clk_in stop_in rst_in clk stop rst_n start held
xdclk clk clk_in sup 0 sg13g2_buf_2
xdstop stop stop_in sup 0 sg13g2_buf_2
xdrst rst_n rst_in sup 0 sg13g2_buf_2
xctl sup 0 clk rst_n stop start held wctl
xlstart start_load start sup 0 sg13g2_inv_2
xlheld held_load held sup 0 sg13g2_inv_1
cwstart start 0 5f
cwheld held 0 5f
.ends

vsup sup 0 {vdd}

* clock rising at 2 ns + 32 ns k, high for 16 ns
vclk clk_in 0 pulse(0 {vdd} 2n 0.1n 0.1n 15.9n 32n)
vrst rst_in 0 pwl(0 0 10n 0 10.1n {vdd})

* stop at eight phases after the rising edge at 34 ns
vstop0 stop_in0 0 pwl(0 0 36n 0 36.1n {vdd} 56n {vdd} 56.1n 0)
vstop1 stop_in1 0 pwl(0 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0)
vstop2 stop_in2 0 pwl(0 0 44n 0 44.1n {vdd} 64n {vdd} 64.1n 0)
vstop3 stop_in3 0 pwl(0 0 48n 0 48.1n {vdd} 68n {vdd} 68.1n 0)
vstop4 stop_in4 0 pwl(0 0 52n 0 52.1n {vdd} 72n {vdd} 72.1n 0)
vstop5 stop_in5 0 pwl(0 0 56n 0 56.1n {vdd} 76n {vdd} 76.1n 0)
vstop6 stop_in6 0 pwl(0 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0)
vstop7 stop_in7 0 pwl(0 0 64n 0 64.1n {vdd} 84n {vdd} 84.1n 0)
x0 sup clk_in stop_in0 rst_in clk0 stop0 rstn0 start0 held0 case
x1 sup clk_in stop_in1 rst_in clk1 stop1 rstn1 start1 held1 case
x2 sup clk_in stop_in2 rst_in clk2 stop2 rstn2 start2 held2 case
x3 sup clk_in stop_in3 rst_in clk3 stop3 rstn3 start3 held3 case
x4 sup clk_in stop_in4 rst_in clk4 stop4 rstn4 start4 held4 case
x5 sup clk_in stop_in5 rst_in clk5 stop5 rstn5 start5 held5 case
x6 sup clk_in stop_in6 rst_in clk6 stop6 rstn6 start6 held6 case
x7 sup clk_in stop_in7 rst_in clk7 stop7 rstn7 start7 held7 case

* 1 ns stop pulse
vstop8 stop_in8 0 pwl(0 0 40n 0 40.1n {vdd} 41n {vdd} 41.1n 0)
x8 sup clk_in stop_in8 rst_in clk8 stop8 rstn8 start8 held8 case

* second stop once the gate is closed
vstop9 stop_in9 0 pwl(0 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0 86n 0 86.1n {vdd} 106n {vdd} 106.1n 0)
x9 sup clk_in stop_in9 rst_in clk9 stop9 rstn9 start9 held9 case

* reset pulse mid-frame after held
vstop10 stop_in10 0 pwl(0 0 40n 0 40.1n {vdd} 76n {vdd} 76.1n 0)
vrst10 rst_in10 0 pwl(0 0 10n 0 10.1n {vdd} 180n {vdd} 180.1n 0 185n 0 185.1n {vdd})
x10 sup clk_in stop_in10 rst_in10 clk10 stop10 rstn10 start10 held10 case

* Only logic levels and edge times are read, so the default reltol is enough and keeps
* the run short.
.options klu reltol=1e-3

.control
set num_threads=1
save v(clk0) v(stop0) v(rstn0) v(start0) v(held0) v(clk1) v(stop1) v(rstn1) v(start1) v(held1)
+ v(clk2) v(stop2) v(rstn2) v(start2) v(held2) v(clk3) v(stop3) v(rstn3) v(start3) v(held3)
+ v(clk4) v(stop4) v(rstn4) v(start4) v(held4) v(clk5) v(stop5) v(rstn5) v(start5) v(held5)
+ v(clk6) v(stop6) v(rstn6) v(start6) v(held6) v(clk7) v(stop7) v(rstn7) v(start7) v(held7)
+ v(clk8) v(stop8) v(rstn8) v(start8) v(held8) v(clk9) v(stop9) v(rstn9) v(start9) v(held9)
+ v(clk10) v(stop10) v(rstn10) v(start10) v(held10)
tran 0.1n 250n 0 1n

let index = 0
while index lt 11
  set case = "$&index"
  wrdata wctl_phase_{$case}.txt v(clk{$case}) v(stop{$case}) v(rstn{$case}) v(start{$case}) v(held{$case})
  let index = index + 1
end
.endc
.end
