* three fingers of one switch, two of them turned, a capacitor on vreg drawn as two fingers, and a wire
.subckt cell out bit cap vreg vss
X0 out bit cap vss sky130_fd_pr__nfet_01v8_lvt ad=0.12 pd=1.4 as=0.06 ps=0.7 w=0.42 l=0.15
X1 cap bit out vss sky130_fd_pr__nfet_01v8_lvt ad=0.06 pd=0.7 as=0.12 ps=1.4 w=0.42 l=0.15
X2 out bit cap vss sky130_fd_pr__nfet_01v8_lvt ad=0.12 pd=1.4 as=0 ps=0 w=0.42 l=0.15
X3 vreg cap vreg vreg sky130_fd_pr__pfet_01v8_lvt ad=0.5 pd=3 as=0.1 ps=1 w=0.76 l=0.5
X4 vreg cap vreg vreg sky130_fd_pr__pfet_01v8_lvt ad=0 pd=0 as=0 ps=0 w=0.76 l=0.5
X5 out bit cap vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=0.84 l=0.15
C0 out vss 1.5e-15
.ends cell
