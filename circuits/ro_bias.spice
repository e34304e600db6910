.subckt ro_bias vdd vss held col vbn

* beta multiplier
xmp1 ng pg vdd vdd sg13_lv_pmos w=80u l=1u ng=8       ; same density as the readout source, 20 uA
xmp2 pg pg vdd vdd sg13_lv_pmos w=80u l=1u ng=8       ; matches xmp1
xmn1 ng ng vss vss sg13_lv_nmos w=20u l=0.5u ng=4     ; 1 uA/um at l = 0.5 um, the vbn density
xmn2 pg ng nr vss sg13_lv_nmos w=80u l=0.5u ng=16     ; four times xmn1
xr1 nr vss vss rppd w=1u l=13.2u b=0                  ; sets 20 uA at tt

* start-up
* The pull-up is a long PMOS pair, kept under a fifth of what xms2 sinks once the loop
* runs, so that xms3 is fully off at every corner.
xms1a sa vss vdd vdd sg13_lv_pmos w=0.5u l=10u        ; weak pull-up
xms1b sd vss sa vdd sg13_lv_pmos w=0.5u l=10u         ; weak pull-up
xms2 sd ng vss vss sg13_lv_nmos w=8u l=0.5u ng=2      ; mirrors about 8 uA once the loop runs
xms3 pg sd vss vss sg13_lv_nmos w=2u l=0.5u           ; pulls the PMOS gates down from zero current

* sink bias
* The reference branch also charges the 47 pF on vbn at start-up, and with 20 uA trunk
* took 770 ns to settle, so it carries 80 uA.
xmp3 vbn pg vdd vdd sg13_lv_pmos w=320u l=1u ng=32    ; 80 uA, four times xmp2
xmn3 vbn vbn vss vss sg13_lv_nmos w=80u l=0.5u ng=16  ; reference diode, 1 uA/um in 5 um fingers

* readout source
* An 8:1 source on a 20 uA diode put about 4 pF on pr, whose 30 ns recovery carried 2.7% of
* each read into the next. The 1:1 pair costs 140 uA more.
* While writing, the source current is steered to vss instead of being stopped. A stopped
* source falls into triode, and its channel charge kicks the gate when held rises.
xinvp heldb held vdd vdd sg13_lv_pmos w=2u l=0.13u    ; drives the switch gates in a few ns
xinvn heldb held vss vss sg13_lv_nmos w=1u l=0.13u    ; drives the switch gates in a few ns
xmn4 pr ng vss vss sg13_lv_nmos w=120u l=0.5u ng=24   ; readout current, about 180 uA at tt in startup; under 8 xmn1 for DIBL
xmp5 pr pr vdd vdd sg13_lv_pmos w=320u l=0.5u ng=32   ; own diode keeps col steps off the loop
xmp4 src pr vdd vdd sg13_lv_pmos w=320u l=0.5u ng=32   ; 1:1, so pr settles within a read slot
xmsw col heldb src vdd sg13_lv_pmos w=80u l=0.13u ng=16 ; series switch, wide for headroom at the top of the span
xmdump vss held src vdd sg13_lv_pmos w=80u l=0.13u ng=16 ; matches xmsw
xmpd col heldb vss vss sg13_lv_nmos w=2u l=0.13u      ; holds col at vss while writing

* estimated wire loads
cw1 pg vss 20f
cw2 ng vss 10f
cw3 pr vss 10f
cw4 src vss 5f
cw5 col vss 20f
cw6 vbn vss 20f
.ends
