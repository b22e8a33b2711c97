.subckt sampfilt vdd vss pd preset ref vmid vp vctrl

* GATED CLOCK
XMrefip refn ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrefin refn ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMgatep1 gatemid refn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgatep2 clock pd gatemid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgaten1 clock refn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMgaten2 clock pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMclkip clockn clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMclkin clockn clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* MASTER DELAY
XMmd1p mdrive clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmd1n mdrive clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRmaster mdrive mramp vss sky130_fd_pr__res_high_po w=0.35 l=65 ; master start after 3 ns at the fast corners
XCmaster mramp vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=1
XMmd2p mlate mramp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmd2n mlate mramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMmd3p mlaten mlate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmd3n mlaten mlate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* RESET DELAYS
* The reset ends an RC delay after the falling ref edge, 4.3 ns at tt. RC rises by about
* a third at the slow corner, and the reset must still end before the earliest down pulse
* at -3 ns, because charge that arrives while vp is held is lost.
XMrd1p rdrive clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrd1n rdrive clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRreset rdrive rramp vss sky130_fd_pr__res_high_po w=0.35 l=88 ; reset end
XCreset rramp vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=1
XMrd2p rlate rramp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrd2n rlate rramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrd3p rlaten rlate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrd3n rlaten rlate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* non-overlap gap
XMsd1p sgap1 clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsd1n sgap1 clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsd2p sgap2 sgap1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsd2n sgap2 sgap1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsd3p sgap3 sgap2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsd3n sgap3 sgap2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsd4p slate sgap3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsd4n slate sgap3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* PHASES
* preset closes all three switches
XMmphasep1 mphasemid clockn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMmphasep2 master mlaten mphasemid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMmphasen1 master clockn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMmphasen2 master mlaten vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrphasep1 rphasemid slate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrphasep2 reset rlaten rphasemid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrphasen1 reset slate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrphasen2 reset rlaten vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMmonp1 monmid master vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMmonp2 masteroffn preset monmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMmonn1 masteroffn master vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMmonn2 masteroffn preset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMmonip masteron masteroffn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMmonin masteron masteroffn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMronp1 ronmid reset vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMronp2 resetoffn preset ronmid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMronn1 resetoffn reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMronn2 resetoffn preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMronip reseton resetoffn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMronin reseton resetoffn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SWITCHES
* Each dummy, about half its switch's width, takes back the channel charge that the switch
* releases as it opens. The PMOS gates move first, so a dummy turns on after its switch is off.
XMmastern vp masteron vm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmasterp vp masteroffn vm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; shares within 5 time constants
XMmasterdummyn vm masteroffn vm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMmasterdummyp vm masteron vm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMresetn vp reseton vmid vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMresetp vp resetoffn vmid vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6 ; 0.6 ns with Cp, a residue of vp is gain error
XMresetdummyn vp resetoffn vp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMresetdummyp vp reseton vp vdd sky130_fd_pr__pfet_01v8 w=13.8 l=0.15 ad=4.0 as=4.0 pd=28.18 ps=28.18 ; centres the offset that the comparators see, with the window block's vmid, between ss and ff
XMslaven vm reseton vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMslavep vm resetoffn vctrl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, its charge lands on Cs
XMslavedummyn vctrl resetoffn vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMslavedummyp vctrl reseton vctrl vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMslavedummymn vm resetoffn vm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMslavedummymp vm reseton vm vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CAPACITORS
XCp vp vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 m=1 ; Kpd = Icp / Cp
XCm vm vss sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5 m=1 ; three times Cs with its loads
XCs vctrl vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=1 ; 0.25 pF for kT/C, the vctrl loads add to it

* WIRE ESTIMATES
Cw1 vp vss 10f
Cw2 vm vss 5f
Cw3 vctrl vss 10f
Cw4 vmid vss 5f
Cw5 masteron vss 3f
Cw6 masteroffn vss 3f
Cw7 reseton vss 5f
Cw8 resetoffn vss 5f
Cw9 clock vss 3f

.ends sampfilt
