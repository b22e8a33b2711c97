.subckt wincomp vdd vss pd ref vctrl vmid iwin hi lo

* INVERTER AND GATES
.subckt wincomp_inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends wincomp_inv

* The taps set the auto-zero release order, so each stage is slow on purpose.
.subckt wincomp_slow a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
CW y vss 1f ; wire estimate
.ends wincomp_slow

.subckt wincomp_nor a b y vdd vss
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPA mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMPB y b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends wincomp_nor

.subckt wincomp_nand a b y vdd vss
XMNA y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNB mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends wincomp_nand

.subckt wincomp_tg a b on off vdd vss wp=0.42
XMN a on b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP a off b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends wincomp_tg

* AUTO-ZEROED AMPLIFIER CHAIN
.subckt wincomp_chain vdd vss pd ina inc offa offc smp smpb cmp cmpb az1 az1b out coff_side=2

* input sampling
XSIA bp ina smp smpb vdd vss wincomp_tg ; minimum, for the least charge on vctrl
XSIC bp inc cmp cmpb vdd vss wincomp_tg
XCIN1 bp g1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; four units, kept small for the kick on vctrl
XCIN2 bp g1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCIN3 bp g1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCIN4 bp g1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* threshold step: one unit against four moves the trip by a quarter of the step
* The resistor delays the step on C_off against the step on C_in. The chains integrate the
* difference, so a longer RC narrows the trips, most at ss where it is longest.
XSOA bs offa smp smpb vdd vss wincomp_tg
XSOC bs offc cmp cmpb vdd vss wincomp_tg
XRO bs bo vss sky130_fd_pr__res_high_po w=0.35 l=40 ; 37 kohm: trips 1.2% over the design window at tt, 1.7% over at ss, 2.7% under at ff
XCOFF bo g1 sky130_fd_pr__cap_mim_m3_1 w={coff_side} l={coff_side}

* gain stage
* One stage only, so the common release drift leaves both chains linear at the decision.
XH1 h1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 out g1 h1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; L=0.5 for a gain near 10
XN1 out g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XZ1 g1 out az1 az1b vdd vss wincomp_tg

* wire estimates
CW1 bp vss 2f
CW2 bs vss 1f
CW3 g1 vss 1f
CW4 out vss 2f
.ends wincomp_chain

* PREAMP
* Output offset storage: the latch side of each coupling capacitor is held at vdd while the chains
* auto-zero, so the preamp's own offset never reaches the latch. PMOS switches to vdd have the whole
* supply as gate drive; transmission gates to a level near mid-supply were almost off at ss, 1.71 V,
* -40 C, and the latch then decided on the last cycle's outputs.
.subckt wincomp_preamp vdd vss np sig dum azb outs outd
XPT tail np vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 ; two core copies, about 20 uA: four slowed vmid's start on np at ff, -40 C
XPS ps sig tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; LVT, headroom under the tail at 1.71 V
XPD pd dum tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRS ps vss vss sky130_fd_pr__res_high_po w=0.35 l=88 ; 80 kohm, gain near 8
XRD pd vss vss sky130_fd_pr__res_high_po w=0.35 l=88
XCS ps outs sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCD pd outd sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XZS outs azb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XZD outd azb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XZX outs azb outd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; equalises what the two leave

* wire estimates
CW1 ps vss 2f
CW2 pd vss 2f
CW3 outs vss 1f
CW4 outd vss 1f
.ends wincomp_preamp

* LATCH
* Reset while ck is low, regenerating for the whole time it is high. qs falls when ins is the
* higher input.
.subckt wincomp_latch vdd vss ck ins ind qs qd
XT tail ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIS xs ins tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XID xd ind tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS qs qd xs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND qd qs xd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS qs qd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD qd qs vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRS qs ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XRD qd ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XRXS xs ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XRXD xd ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6

* wire estimates
CW1 qs vss 1f
CW2 qd vss 1f
.ends wincomp_latch

* COMPARATOR
* The dummy chain takes the same switch charge and release drift as the signal chain, so the
* preamp sees only the signal. Alone, that drift is several millivolts at the input.
* The signal chain's step cancels its input change at the trip point, so both chains sit at their
* auto-zero level when it matters and a gain difference between them does not move the trip.
.subckt wincomp_comparator vdd vss pd np ina inc vmid offa offc ck smp smpb cmp cmpb az1 az1b trip clear coff_side=2.06
XSIG vdd vss pd ina inc offa offc smp smpb cmp cmpb az1 az1b sig wincomp_chain coff_side={coff_side}
XDUM vdd vss pd vmid vmid vss vss smp smpb cmp cmpb az1 az1b dum wincomp_chain
XPRE vdd vss np sig dum az1b outs outd wincomp_preamp
XLAT vdd vss ck outs outd qs qd wincomp_latch

* hold for the whole cycle
* The latch sees two equal inverters, whatever the hold latch holds: a NAND hold latch on its
* outputs loaded them by its state and gave about 1 mV of hysteresis at the input.
XBS qd set vdd vss wincomp_inv
XBR qs reset vdd vss wincomp_inv
XSR1 reset qb q vdd vss wincomp_nor
XSR2 set q qb vdd vss wincomp_nor
XOA q pd clear vdd vss wincomp_nor
XOB qb pd trip vdd vss wincomp_nor

* wire estimates
CW1 sig vss 1f
CW2 dum vss 1f
CW3 q vss 1f
CW4 qb vss 1f
.ends wincomp_comparator

* REFERENCE PHASES
* The chains auto-zero while ref is low and compare while ref is high, and decide on the falling
* ref edge. Both chains keep vctrl on their C_in through the slave update and let go about 2 ns
* after the rising edge, when vctrl is still. What they take from vctrl as the auto-zero starts
* lands on C_S and C_M together and follows C_in times (vctrl - vmid). The az switch opens about
* 0.5 ns before the input switch, so its charge reaches vctrl through C_in, about 0.23 fC at tt,
* and sits on C_S alone until the next slave phase. Dummies on g1 or on vctrl did not cancel it
* at every corner.
XCKN ref pd ckn vdd vss wincomp_nor
XCKP ckn ckp vdd vss wincomp_inv
XLCK ckp lck vdd vss wincomp_inv ; latch clock, high while ref is low
XT1 ckn t1 vdd vss wincomp_slow
XD1 t1 d1 vdd vss wincomp_slow
XT2 d1 t2 vdd vss wincomp_slow
XD2 t2 d2 vdd vss wincomp_slow
XT3 d2 t3 vdd vss wincomp_slow
XD3 t3 d3 vdd vss wincomp_slow
XT4 d3 t4 vdd vss wincomp_slow
XD4 t4 d4 vdd vss wincomp_slow
XT5 d4 t5 vdd vss wincomp_slow
XD5 t5 d5 vdd vss wincomp_slow
XT6 d5 t6 vdd vss wincomp_inv
XCMP ckn d5 cmp vdd vss wincomp_nor
XCMPB cmp cmpb vdd vss wincomp_inv
XSTR ckp d3 strobe vdd vss wincomp_nor
XPDB pd pdb vdd vss wincomp_inv

* V_MID BIAS
* Constant-gm core: the replica current holds the ring's drive rather than a supply fraction.
* LVT mirror: with standard PMOS the core ran out of headroom at ss, 1.71 V, -40 C.
* The core is eight equal copies in parallel, which keeps every bias voltage and the replica
* current and cuts the core's noise on np, and so on vmid, by the square root of eight. With a
* single copy the core put about 15 ps of the jitter estimate on vmid.
XBP1 na np vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
XBP2 np np vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
XBN1 na na vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
XBN2 np na nr vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32 ; 4:1 sets gm = 1/Rb
XRB1 nr vss vss sky130_fd_pr__res_high_po w=0.35 l=10.77 m=8 ; 10 kohm a copy
XSU1 su1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSU2 st na su1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak, so the kick stops once na passes about 0.3 V
XSU3 st na vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSU4 st pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSU5 np st na vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 ; start-up kick, four for the eight copies
XBOFFN na pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBOFFP np pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ring replica stack
* Four times the first cut's current at the same density, since through the bypass the replica
* also charges the V_mid filter's capacitor. At the first cut's current, with 2 pF in the filter
* and 1 pF on vmid_ref, vmid was still 230 mV low 300 ns after the supply ramp at ss, -40 C.
* The filter now does the replica's filtering.
XBP3 vmid_ref np vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
XRP vrep vrep vmid_ref vmid_ref sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
XRN vrep vrep vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.15 as=0.15 pd=1.6 ps=1.6 m=4 ; ring length, high current density
* XPC lifts vmid_ref to a threshold below vdd first and is cut off by more than 0.3 V once
* vmid_ref has settled (its 18 nA at ff, 125 C lifts vmid by 0.5 mV). The LVT device leaked 5 mV
* onto vmid there. Its gate is pdb, so it can't hold the replica on in power-down.
XPC vdd pdb vmid_ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* V_MID FILTER
* The replica and the bias core put most of vmid's noise in the loop's band. An RC at the buffer's
* gate, which draws no current, takes it below 60 kHz. A switch across the resistor keeps the RC
* out of the start until a one-shot from pd lets go, after vmid_ref has settled and inside the
* 1 us before the band search. Nothing else may touch vmid_filtered: 1 nA into it moves vmid by
* about 3 mV.
XRF vmid_ref vmid_filtered vss sky130_fd_pr__res_high_po w=0.35 l=3000 ; 2.8 Mohm, the resistor's own noise now leads vmid's
XCF vmid_filtered vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF: with 2 pF vmid still moved 22 uV in the start check's last cycle at ss, -40 C
XFB vmid_ref bypassb vmid_filtered vmid_ref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; own well on vmid_ref, 0.84 um since 0.42 um alone tracked too slowly at ss, 125 C
* The NMOS carries the start while vmid_ref is below the PMOS's threshold. With the PMOS alone
* vmid reached V_mid 11 ns later at ss, 125 C, close to the loop's first compared edge. At V_mid
* its gate is at most 0.5 V above its source, below its threshold, so only its overlap charge
* reaches the filter.
XFN vmid_ref bypass vmid_filtered vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The half-width dummy takes back the bypass's channel charge as it opens. Without it the opening
* stepped vmid up by 0.5 to 0.9 mV, and it opens while the loop and window benches measure.
XFD vmid_filtered bypass vmid_filtered vmid_ref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bypass one-shot
XTR pdb timer vss sky130_fd_pr__res_high_po w=0.35 l=1200 ; 1.2 Mohm
XTC timer vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, the bypass opens 0.46 to 0.94 us after pd falls
XTK timer pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; rearms within a short pd
XTI1 timer bypass vdd vss wincomp_slow
XTI2 bypass bypassb vdd vss wincomp_inv

* V_MID BUFFER
* Each vp reset returns C_P times the detector step into vmid, a mean current proportional to the
* phase error. The buffer's output resistance times C_P times f_ref scales the loop gain down, so
* it is kept under 1 kohm (11%). It also sinks the charge-pump current while the filter is preset.
* What the buffer has not returned when the reset ends stays on vp and raises Kpd. That share
* follows the buffer's speed over process and temperature, while the window does not, so the
* reservoir is large enough to keep the reset's step on vmid small.
XVT vtail na vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=20 ; about 220 uA, a mirror of the bias core that pd turns off with it
XVI1 vd1 vmid_filtered vtail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 ; gm near 1.6 mS
XVI2 vmid vmid vtail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XVL1 vd1 vd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 ; 0.25 V across at 1.71 V
XVL2 vmid vd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XCM vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6 ; 10.8 pF, dominant pole and reset reservoir

* WINDOW CURRENT
* The mirror ratio scales the window, so the quarter is taken at the PMOS side from four units
* of 8/8. pb sits near 0.47 V, which keeps the NMOS copy saturated. The first cut's 4/8 pair put
* pb at 0.36 V and lost 1.5% of the current.
XWD iwin iwin vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
XWM pb iwin vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
XWPD pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 ; ratio spread near 0.65%
XWL w2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; iwin/4
XWOFFN iwin pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWOFFP pb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WINDOW STEP
* Vw = (iwin/4) * Tref / (Cw + 2 Coff), near 82 mV, taken on C_off as a quarter of it. Each
* C_off holds vss in one phase and w2 in the other: the hi chain's steps up into the compare
* phase and the lo chain's steps down, so neither chain releases onto a ramping step node
* except the hi chain's w2, whose mean it integrates. C_w is emptied only while the strobe is
* high, right after the decision, and rejoins w2 when the auto-zero starts, so no switch moves w2
* in the compare phase.
* The chains integrate over the compare phase rather than settle, so the trip follows the mean
* of w2 there. w2 still ramps by about (Cw + 2 Coff) / C_h of Vw over a period, which is why the
* hold is 8 pF. With 1 pF the window read 7% small, and with C_w emptied for the whole auto-zero
* it read 5% wide.
XSHN d5 cmp sharen vdd vss wincomp_nor
XSH sharen share vdd vss wincomp_inv
XS2A s2 w2 share sharen vdd vss wincomp_tg
XS2B s2 strobe vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; empties C_w within the 1 ns strobe
XCW2 s2 vss sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56 ; Cw + 2 Coff near 0.72 pF, a 20.5 mV design window at tt, narrowed from 18.7 um for the ff half-window
XCH2 w2 vss sky130_fd_pr__cap_mim_m3_1 w=63 l=63 ; 8 pF hold, settles in about 1.4 us after pd

* COMPARATORS
* Both chains take vctrl while they auto-zero and vmid while they compare. The hi chain's C_off
* steps up from vss to w2 and the lo chain's steps down from w2 to vss, so both steps land on
* vmid, and the two C_off charges that return at the auto-zero cancel on vctrl in the slave phase.
* The lo chain's output falls below its dummy's when vctrl is under its trip, so lo takes the
* latch's clear side.
* The lo chain holds w2 as its auto-zero ends, while the hi chain follows the mean of w2 over the
* compare phase, about 1.8% higher on the ramp. The lo C_off is 1.9% larger to match.
XHI vdd vss pd np vctrl vmid vmid vss w2 lck d5 t6 cmp cmpb d4 t5 hi hi_clear wincomp_comparator
XLO vdd vss pd np vctrl vmid vmid w2 vss lck d5 t6 cmp cmpb d4 t5 lo_clear lo wincomp_comparator coff_side=2.08

* wire estimates
CW1 vctrl vss 5f
CW2 vmid vss 5f
CW3 ref vss 3f
CW4 w2 vss 3f
CW5 ckn vss 3f
CW6 cmp vss 3f
CW7 d5 vss 3f
CW8 iwin vss 3f
CW9 vmid_filtered vss 3f
.ends wincomp
