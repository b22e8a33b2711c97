* aitra window capacitors

.param window_side=17.9
.param unit_side=2

.include header.spice

VCW cw 0 DC 0 AC 1
XCW cw 0 sky130_fd_pr__cap_mim_m3_1 w={window_side} l={window_side}
VCU cu 0 DC 0 AC 1
XCU cu 0 sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}

.control
set num_threads=1
ac lin 1 1meg 1meg
let cw = abs(imag(i(VCW)))/(2*pi*1e6)
let cu = abs(imag(i(VCU)))/(2*pi*1e6)
print cw cu
.endc
.end
