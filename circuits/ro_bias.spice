.subckt ro_bias vdd vss held col vbn vpark
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15
+ rsel16 rsel17 rsel18 rsel19 rsel20 rsel21 rsel22 rsel23 rsel24 rsel25 rsel26 rsel27 rsel28 rsel29 rsel30 rsel31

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
* 140 um is a compromise. With 120 um a top read after a bottom one at ss_cold kept 0.22%
* of the step at the end of its slot (89 uA there); with 150 um the source left saturation
* at the top of the span at ss and inl reached 1.06%.
xmn4 pr ng vss vss sg13_lv_nmos w=140u l=0.5u ng=28   ; readout current; under 8 xmn1 for DIBL
xmp5 pr pr vdd vdd sg13_lv_pmos w=320u l=0.5u ng=32   ; own diode keeps col steps off the loop
xmp4 src pr vdd vdd sg13_lv_pmos w=320u l=0.5u ng=32   ; 1:1, so pr settles within a read slot
xmsw col heldb src vdd sg13_lv_pmos w=80u l=0.13u ng=16 ; series switch, wide for headroom at the top of the span
xmdump vss held src vdd sg13_lv_pmos w=80u l=0.13u ng=16 ; matches xmsw
xmpd col heldb vss vss sg13_lv_nmos w=2u l=0.13u      ; holds col at vss while writing

* park level, mid-span
* 26 and 94 kohm drawn, about 10 uA: 0.24 V at tt in readmem, with the contacts. The level only has to lie inside the
* span, so it may follow the supply.
xparktop vdd vpark vss rppd w=0.5u l=180u b=0
xparkbottom vpark vss vss rppd w=0.5u l=50u b=0
* about 1.8 pF: holds vpark while four segments park at once
xparkdecouple vpark vss cap_cmim w=30u l=30u

* any read
* A wired NOR of the select lines, high while no cell is read. The pull-up has its gate on
* vss, not on the reference's mirror: idle swings the full supply, and its kick through a
* mirror's gate-drain overlap upset the loop for tens of ns after every read edge.
xany0 idle rsel0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xany1 idle rsel1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xany2 idle rsel2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xany3 idle rsel3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xany4 idle rsel4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xany5 idle rsel5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xany6 idle rsel6 vss vss sg13_lv_nmos w=0.5u l=0.13u
xany7 idle rsel7 vss vss sg13_lv_nmos w=0.5u l=0.13u
xany8 idle rsel8 vss vss sg13_lv_nmos w=0.5u l=0.13u
xany9 idle rsel9 vss vss sg13_lv_nmos w=0.5u l=0.13u
xany10 idle rsel10 vss vss sg13_lv_nmos w=0.5u l=0.13u
xany11 idle rsel11 vss vss sg13_lv_nmos w=0.5u l=0.13u
xany12 idle rsel12 vss vss sg13_lv_nmos w=0.5u l=0.13u
xany13 idle rsel13 vss vss sg13_lv_nmos w=0.5u l=0.13u
xany14 idle rsel14 vss vss sg13_lv_nmos w=0.5u l=0.13u
xany15 idle rsel15 vss vss sg13_lv_nmos w=0.5u l=0.13u
xany16 idle rsel16 vss vss sg13_lv_nmos w=0.5u l=0.13u
xany17 idle rsel17 vss vss sg13_lv_nmos w=0.5u l=0.13u
xany18 idle rsel18 vss vss sg13_lv_nmos w=0.5u l=0.13u
xany19 idle rsel19 vss vss sg13_lv_nmos w=0.5u l=0.13u
xany20 idle rsel20 vss vss sg13_lv_nmos w=0.5u l=0.13u
xany21 idle rsel21 vss vss sg13_lv_nmos w=0.5u l=0.13u
xany22 idle rsel22 vss vss sg13_lv_nmos w=0.5u l=0.13u
xany23 idle rsel23 vss vss sg13_lv_nmos w=0.5u l=0.13u
xany24 idle rsel24 vss vss sg13_lv_nmos w=0.5u l=0.13u
xany25 idle rsel25 vss vss sg13_lv_nmos w=0.5u l=0.13u
xany26 idle rsel26 vss vss sg13_lv_nmos w=0.5u l=0.13u
xany27 idle rsel27 vss vss sg13_lv_nmos w=0.5u l=0.13u
xany28 idle rsel28 vss vss sg13_lv_nmos w=0.5u l=0.13u
xany29 idle rsel29 vss vss sg13_lv_nmos w=0.5u l=0.13u
xany30 idle rsel30 vss vss sg13_lv_nmos w=0.5u l=0.13u
xany31 idle rsel31 vss vss sg13_lv_nmos w=0.5u l=0.13u
xidleload idle vss vdd vdd sg13_lv_pmos w=1u l=1u        ; about 20 uA, idle up within a few ns

* column clamp
* While no cell is read, a follower with its gate on vpark carries the readout current, so
* col waits near the centre read level with the source saturated. A read then starts from
* one column state, whatever was read before and however long ago.
xclampfollow clampdrain vpark col col sg13_lv_pmos w=8u l=0.13u ng=2   ; a quarter of a cell's, less load on col
xclampselect clampdrain idle vss vss sg13_lv_nmos w=2u l=0.13u         ; as a cell's select

* column precharge
* col waits at vss while writing, and the source alone takes up to 20 ns to bring it to a
* read level. For about 3 ns after held rises a pull-up takes col to vdd, from where the
* clamp brings it down to its level well before the first read, 10 ns after held.
xprer heldb heldslow vss rppd w=0.5u l=60u b=0         ; 30 kohm
xprec heldslow vss cap_cmim w=7u l=7u                   ; 100 fF, 3 ns with 30 kohm
xpreinv1n heldslowb heldslow vss vss sg13_lv_nmos w=0.5u l=0.13u
xpreinv1p heldslowb heldslow vdd vdd sg13_lv_pmos w=1u l=0.13u
xpreinv2n helddelayb heldslowb vss vss sg13_lv_nmos w=0.5u l=0.13u
xpreinv2p helddelayb heldslowb vdd vdd sg13_lv_pmos w=1u l=0.13u
xprenand1 preb held prestack vss sg13_lv_nmos w=1u l=0.13u
xprenand2 prestack helddelayb vss vss sg13_lv_nmos w=1u l=0.13u
xprenand3 preb held vdd vdd sg13_lv_pmos w=1u l=0.13u
xprenand4 preb helddelayb vdd vdd sg13_lv_pmos w=1u l=0.13u
xpre col preb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2      ; col to vdd within about 1 ns

* estimated wire loads
cw1 pg vss 20f
cw2 ng vss 10f
cw3 pr vss 10f
cw4 src vss 5f
cw5 col vss 20f
cw6 vbn vss 20f
cw7 vpark vss 150f
cw8 idle vss 20f
.ends
