ro_bias start-up from a supply ramp and from the zero-current state
.include ../circuits/ro_bias.spice

* bias with its loads
* The sink gate is drawn with drain and source at vss, so the whole channel loads vbn,
* more than the sink in saturation does.
.subckt loads sup vbn col
xsink 0 vbn 0 0 sg13_lv_nmos w=3000u l=0.5u ng=150
xcol col 0 cap_cmim w=25.8u l=25.8u
xfollow drain gate col col sg13_lv_pmos w=10u l=1u
xselect drain sup 0 0 sg13_lv_nmos w=4u l=0.13u
vgate gate 0 0.3
.ends

* working point, supply ramp, zero-current state
vwork supw 0 {vdd}
vramp supr 0 pwl(0 0 100n {vdd})
vzero supz 0 {vdd}
xtiew heldw supw 0 sg13g2_tiehi
xtier heldr supr 0 sg13g2_tiehi
xtiez heldz supz 0 sg13g2_tiehi
xbiasw supw 0 heldw cw vbnw ro_bias
xbiasr supr 0 heldr cr vbnr ro_bias
xbiasz supz 0 heldz cz vbnz ro_bias
vmw cw colw 0
vmr cr colr 0
vmz cz colz 0
xloadw supw vbnw colw loads
xloadr supr vbnr colr loads
xloadz supz vbnz colz loads

.nodeset v(xbiasw.pg)={vdd-0.4} v(xbiasw.ng)=0.3

* The start-up node is held low as well, so the start-up circuit also begins from rest.
.ic v(xbiasz.pg)={vdd} v(xbiasz.ng)=0 v(xbiasz.nr)=0 v(vbnz)=0
+ v(xbiasz.sd)=0

.control
set num_threads=1
save i(vmw) i(vmr) i(vmz)
op
let iwork = i(vmw)

* The loop nodes are held by .ic in the initial operating point rather than by uic.
* With uic the PSP devices start from inconsistent charges and the loop leaves zero at once.
tran 0.2n 2u 0 1n
let tstop = 2u
let bad_ramp = abs(i(vmr) - op1.iwork) gt 0.05 * op1.iwork
let bad_zero = abs(i(vmz) - op1.iwork) gt 0.05 * op1.iwork
let last_ramp = vecmax(time * bad_ramp)
let last_zero = vecmax(time * bad_zero)
let ramp_ns = (last_ramp - 100n) * 1e9
let zero_ns = last_zero * 1e9

* A run still outside the band in its last 500 ns has not settled, so it reports the
* whole run length.
if ramp_ns lt 0
  let ramp_ns = 0
end
if last_ramp gt (tstop - 500n)
  let ramp_ns = tstop * 1e9
end
if last_zero gt (tstop - 500n)
  let zero_ns = tstop * 1e9
end
if op1.iwork lt 10u
  echo "error: the working point carries no current"
  let ramp_ns = tstop * 1e9
  let zero_ns = tstop * 1e9
end

let settle_ns = ramp_ns
if zero_ns gt ramp_ns
  let settle_ns = zero_ns
end
echo "ramp_settle_ns = $&ramp_ns"
echo "zero_settle_ns = $&zero_ns"
echo "settle_ns = $&settle_ns"
let work_ua = op1.iwork * 1e6
echo "work_ua = $&work_ua"
.endc
.end
