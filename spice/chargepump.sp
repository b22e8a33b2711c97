.subckt chargepump vdd vss pd preset ref vreg up dn vp iwin

* INPUT INVERTERS
XMpdp pdn pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpdn pdn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrfp refn ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrfn refn ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMprp presetn preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMprn presetn preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PRESET GATING
* Preset holds both directions off, so the pump current steers into vreg and never reaches the
* filter nodes that preset ties to vmid, whatever the detector holds (the divider's hold clears it, but a
* reference edge while preset is high without hold would still set up).
XMunp upn up vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; strong, so the wide up switches pass 0.2 ns pulses
XMunq upn presetn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMunn upn up upstack vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the inverter's, for the stack
XMuno upstack presetn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMupp upp upn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMupn upp upn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdnp dnn dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdnq dnn presetn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdnn dnn dn dnstack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMdno dnstack presetn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMdpp dnp dnn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdpn dnp dnn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* GATED CLOCK
XMcp1 clock1 refn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcp2 clock pd clock1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcn1 clock refn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMcn2 clock pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMckp clockn clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMckn clockn clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NON-OVERLAPPING PHASES
* Cref charges while ref is low, so the follower's current step falls outside the pulse zone.
XMap1 charge1 clock vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMap2 charge dischargedly charge1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMan1 charge clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMan2 charge dischargedly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbp1 discharge1 clockn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbp2 discharge chargedly discharge1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbn1 discharge clockn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbn2 discharge chargedly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

XMa1p chargen charge vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa1n chargen charge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMa2p chargedly chargen vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa2n chargedly chargen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMb1p dischargen discharge vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb1n dischargen discharge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMb2p dischargedly dischargen vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb2n dischargedly dischargen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OVERDRIVE REPLICA AND SWITCHED CAPACITOR
* The follower is an LVT device at the ring's length, so Cref charges to vreg less one gate-source
* voltage of a ring transistor and Icp follows the ring's overdrive.
XMfol drain vreg source vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
XChold source vss sky130_fd_pr__cap_mim_m3_1 w=46 l=46 m=1 ; about three times Cref, spreads each packet
XMsn source charge plate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsp source chargen plate vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; Cref settles well inside half a period
XMdis plate discharge vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCref plate vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 m=1 ; Icp = Cref * V * f_ref

* CURRENT REFERENCE AND FILTER
* Cdrain keeps the diode's ripple small against its slope, so the mirrors copy the mean current.
XMdio drain drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=3 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=24 ; long, for output resistance
XCdrain drain vdd sky130_fd_pr__cap_mim_m3_1 w=44 l=44 m=1 ; 50 mV ripple
XRfilter drain bias vss sky130_fd_pr__res_high_po w=0.35 l=10 ; about 70 ns with the mirror gates
XMoffp bias pdn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* UP SOURCE
* Off, the source steers into vreg, which sits near vp, so the source never leaves saturation.
XMup usrc bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=3 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=24 ; keeps its current with 0.29 V across it at 1.71 V
XMuon usrc upn vp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 30 mV drop, a fifth of the LVT channel charge
XMuoff usrc upp vreg vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* DOWN SINK
* The narrow cascodes hold the down and window copies' drains within 0.1 V of the up source's,
* so the three copies of the diode match without a trim.
XMnref ncas bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=3 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6 ; Icp/4
XMncas nbias source ncas vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 ; gate one Vgs below vreg
XMndio nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMoffn nbias pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdn dcas nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 ; four times the diode
XMdcas dsnk vreg dcas vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 ; holds the sink near 0.7 V
XMdon dsnk dnp vp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdoff dsnk dnn vreg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WINDOW CURRENT
XMwin wcas bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=3 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6 ; Icp/4
XMwcas iwin source wcas vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* WIRE ESTIMATES
Cw1 vp vss 10f
Cw2 source vss 3f
Cw3 drain vss 5f
Cw4 bias vss 5f
Cw5 usrc vss 3f
Cw6 dsnk vss 3f
Cw7 nbias vss 3f
Cw8 iwin vss 5f
Cw9 ncas vss 2f
Cw10 dcas vss 2f
Cw11 wcas vss 2f
Cw12 clock vss 2f
Cw13 charge vss 3f
Cw14 discharge vss 3f
Cw15 upn vss 2f
Cw16 upp vss 2f
Cw17 dnn vss 2f
Cw18 dnp vss 2f
Cw19 presetn vss 2f
Cw20 upstack vss 1f
Cw21 dnstack vss 1f

.ends chargepump
