.subckt outbuf vdd vss vreg ring ref gate bypass pd clk_out

* GATES
.subckt outbuf_inv a y vdd vss wn=0.42 wp=0.84
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends outbuf_inv

.subckt outbuf_nand a b y vdd vss wn=0.84 wp=0.84
XMNA y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMNB mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends outbuf_nand

.subckt outbuf_nor a b y vdd vss
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPA mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMPB y b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends outbuf_nor

.subckt outbuf_tg a b on off vdd vss
XMN a on b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP a off b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends outbuf_tg

* Falling-edge flop: the slave is open only while the clock is low, so q moves only then.
.subckt outbuf_flop d ck ckb clr q vdd vss
XTM d m ck ckb vdd vss outbuf_tg
XM1 m mb vdd vss outbuf_inv
* The clear empties the master as well. From power-up it may hold a one, which the slave would pass
* to q when the clear lets go and open the ring path for a cycle.
XM2 mb clr mf vdd vss outbuf_nor
XTMF mf m ckb ck vdd vss outbuf_tg
XTS mb s ckb ck vdd vss outbuf_tg
XS1 s clr q vdd vss outbuf_nor
XS2 q sf vdd vss outbuf_inv
XTSF sf s ck ckb vdd vss outbuf_tg
CW1 m vss 1f ; wire estimate
CW2 s vss 1f ; wire estimate
.ends outbuf_flop

* LEVEL RESTORER
* The first two stages run from vreg on the ring's own LVT devices, so that their trip point follows
* the ring's over process, supply and temperature. The vdd stage after them then sees edges fast
* enough that its fixed trip point moves the duty cycle by only a few percent.
XRN ra ring vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; ring's lengths, small load on the ring
XRP ra ring vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.43 l=0.35 ad=0.415 as=0.415 pd=3.44 ps=3.44 ; 2.4:1 puts the trip at vreg/2
XSN rs ra vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP rs ra vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCN rb rs vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 ; gate swings only to vreg
XCP rb rs vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; off with its gate at vreg
XRI rb rclk vdd vss outbuf_inv wn=1 wp=2

* RING PATH GATE
XGB gate gateb vdd vss outbuf_inv
XE1 gateb ref_on open_ring vdd vss outbuf_nor
XE2 bypass pd ring_allowed vdd vss outbuf_nor
XE3 open_ring ring_allowed ring_wantb vdd vss outbuf_nand wn=0.42 wp=0.42
XE4 ring_wantb ring_want vdd vss outbuf_inv
XF1 ring_want rclk rb clear ring_sync vdd vss outbuf_flop
XF2 ring_sync rclk rb clear ring_on vdd vss outbuf_flop
XGR rclk ring_on ring_gatedb vdd vss outbuf_nand wn=1 wp=1

* power-down clear, late enough that a running ring has closed its gate first
* Six long-channel stages give about 12 ns at tt and 9 ns at ff, against two ring cycles to close.
XPD1 pd pd1 vdd vss outbuf_slow
XPD2 pd1 pd2 vdd vss outbuf_slow
XPD3 pd2 pd3 vdd vss outbuf_slow
XPD4 pd3 pd4 vdd vss outbuf_slow
XPD5 pd4 pd5 vdd vss outbuf_slow
XPD6 pd5 clear vdd vss outbuf_slow

.subckt outbuf_slow a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
CW y vss 1f ; wire estimate
.ends outbuf_slow

* REFERENCE PATH GATE
XB1 ring_on ring_sync ring_idle vdd vss outbuf_nor
XB2 bypass ring_idle ref_wantb vdd vss outbuf_nand wn=0.42 wp=0.42
XB3 ref_wantb ref_want vdd vss outbuf_inv
XREFB ref refb vdd vss outbuf_inv
XF3 ref_want ref refb vss ref_on vdd vss outbuf_flop
XGF ref ref_on ref_gatedb vdd vss outbuf_nand wn=1 wp=1

* OUTPUT
XMIX ring_gatedb ref_gatedb mix vdd vss outbuf_nand wn=1 wp=1
XD1 mix mixb vdd vss outbuf_inv wn=1 wp=2
XD2 mixb clk_out vdd vss outbuf_inv wn=3 wp=6 ; 20 fF at 1.3 GHz with edges near 40 ps

* wire estimates
CW1 ring vss 2f
CW2 rb vss 2f
CW12 ra vss 1f
CW13 rs vss 1f
CW3 rclk vss 4f
CW4 ring_on vss 2f
CW5 ref_on vss 2f
CW6 ref vss 3f
CW7 mix vss 2f
CW8 mixb vss 3f
CW9 clk_out vss 5f
CW10 ring_gatedb vss 2f
CW11 ref_gatedb vss 2f
.ends outbuf
