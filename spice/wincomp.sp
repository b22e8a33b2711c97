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
.subckt wincomp_chain vdd vss pd ina inc offa offc smp smpb cmp cmpb az1 az1b out

* input sampling
XSIA bp ina smp smpb vdd vss wincomp_tg
XSIC bp inc cmp cmpb vdd vss wincomp_tg ; minimum, for the least charge on vctrl
XCIN1 bp g1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; four units, kept small for the kick on vctrl
XCIN2 bp g1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCIN3 bp g1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCIN4 bp g1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* threshold step: one unit against four moves the trip by a quarter of the step
* The resistor slows the step on C_off to the pace of the step on C_in, near 0.15 ns.
XSOA bs offa smp smpb vdd vss wincomp_tg
XSOC bs offc cmp cmpb vdd vss wincomp_tg
XRO bs bo vss sky130_fd_pr__res_high_po w=0.35 l=15 ; 14 kohm
XCOFF bo g1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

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

* COMPARATOR
* The dummy chain takes the same switch charge and release drift as the signal chain, so the
* latch sees only the signal. Alone, that drift is several millivolts at the input.
.subckt wincomp_comparator vdd vss pd vin vmid offa offc doffa doffc ck smp smpb cmp cmpb az1 az1b above below
XSIG vdd vss pd vmid vin offa offc smp smpb cmp cmpb az1 az1b sig wincomp_chain
XDUM vdd vss pd vmid vmid doffa doffc smp smpb cmp cmpb az1 az1b dum wincomp_chain

* strobed latch, open for about a nanosecond after the falling reference edge
* PMOS inputs, since the chains sit near 0.7 V. The strobe closes before the auto-zero starts,
* so the input pair never kicks a released chain.
XSB ck strobeb vdd vss wincomp_inv
XLT tail strobeb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The resistors make both inputs look alike to the kick of the strobe, whatever the chain states.
XRI1 sig sigl vss sky130_fd_pr__res_high_po w=0.35 l=54 ; 50 kohm
XRI2 dum duml vss sky130_fd_pr__res_high_po w=0.35 l=54
XLI1 x1 sigl tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; LVT for headroom above the chain level, offset over the chain gain near 0.2 mV
XLI2 x2 duml tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP1 outp outn x1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP2 outn outp x2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN1 outp outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN2 outn outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLR1 outp strobeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLR2 outn strobeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLR3 x1 strobeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLR4 x2 strobeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold for the whole cycle
XSR1 outn qb q vdd vss wincomp_nor
XSR2 outp q qb vdd vss wincomp_nor
XOA qb pd above vdd vss wincomp_nor
XOB q pd below vdd vss wincomp_nor

* wire estimates
CW1 outp vss 1f
CW2 outn vss 1f
CW3 q vss 1f
CW4 qb vss 1f
.ends wincomp_comparator

* REFERENCE PHASES
* The chains auto-zero while ref is low, when vctrl may move, and compare while ref is high,
* when it is still. The decision falls on the falling ref edge and opens the vctrl switch at
* once, ahead of the next slave update.
XCKN ref pd ckn vdd vss wincomp_nor
XCKP ckn ckp vdd vss wincomp_inv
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
XBP1 na np vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP2 np np vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN1 na na vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN2 np na nr vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 ; 4:1 sets gm = 1/Rb
XRB1 nr vss vss sky130_fd_pr__res_high_po w=0.35 l=10.77 ; 10 kohm
XSU1 su1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSU2 st na su1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak, so the kick stops once na passes about 0.3 V
XSU3 st na vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSU4 st pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSU5 np st na vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; start-up kick
XBOFFN na pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBOFFP np pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ring replica stack
XBP3 vmid_ref np vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
XRP vrep vrep vmid_ref vmid_ref sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN vrep vrep vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; ring length, high current density
XCR vmid_ref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, filters the replica

* V_MID BUFFER
* Each vp reset returns C_P times the detector step into vmid, a mean current proportional to the
* phase error. The buffer's output resistance times C_P times f_ref scales the loop gain down, so
* it is kept under 1 kohm (11%). It also sinks the charge-pump current while the filter is preset.
XVT vtail na vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 ; about 190 uA, a mirror of the bias core that pd turns off with it
XVI1 vd1 vmid_ref vtail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; gm near 3 mS
XVI2 vmid vmid vtail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XVL1 vd1 vd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 0.25 V across at 1.71 V
XVL2 vmid vd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCM vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 ; 3.6 pF, dominant pole and reset reservoir

* WINDOW CURRENT
* Units of W=2 L=8 (N) and W=4 L=8 (P) keep the mirror ratio within about 1% under mismatch.
XWD iwin iwin vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 ; iwin/4 a unit
XWM pb iwin vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWPD pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWL w2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWOFFN iwin pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWOFFP pb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* window step: Vw = (iwin/4) * Tref / (Cw + 2 Coff), near 50 mV
* Every C_off rests on vss during the auto-zero, since a step node that ramps while the chain
* is released reads as signal. Vw is exact at the end of its charging phase, the decision edge.
XS2A s2 w2 cmp cmpb vdd vss wincomp_tg
XS2B s2 vss d5 t6 vdd vss wincomp_tg
XCW2 s2 vss sky130_fd_pr__cap_mim_m3_1 w=16.59 l=16.59 ; Cw + 2 Coff = 0.579 pF for 1.35 ns at C_P = 2.5 pF
XCH2 w2 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; hold, slows the ramp seen in the compare phase

* COMPARATORS
XHI vdd vss pd vctrl vmid vss vss vss w2 strobe d5 t6 cmp cmpb d4 t5 hi hi_below wincomp_comparator
XLO vdd vss pd vctrl vmid vss w2 vss vss strobe d5 t6 cmp cmpb d4 t5 lo_above lo wincomp_comparator

* wire estimates
CW1 vctrl vss 5f
CW2 vmid vss 5f
CW3 ref vss 3f
CW4 w2 vss 3f
CW5 ckn vss 3f
CW6 cmp vss 3f
CW7 d5 vss 3f
CW8 iwin vss 3f
.ends wincomp
