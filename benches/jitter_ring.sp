* aitra jitter: charge kicks on the free-running ring
* By hand, models.spice holds the corner's model header and the netlists of the vco cell.
.include models.spice

.param vreg_v=1.45
.param b5=0
.param b4=1
.param b3=0
.param b2=0
.param b1=0
.param b0=0
.param kick_a=100u
.param kick_edge=20p
.param kick_width=1p
.param kick_start=30n
.param kick_period=7.54n
.param step=6.25p
.param stop=60n

* SUPPLIES
VDD vdd 0 PWL(0 0 2n {vdd})
VSS vss 0 0
VREG vreg 0 PWL(0 0 2n {vreg_v})
VB5 band5 0 PWL(0 0 2n {b5*vdd})
VB4 band4 0 PWL(0 0 2n {b4*vdd})
VB3 band3 0 PWL(0 0 2n {b3*vdd})
VB2 band2 0 PWL(0 0 2n {b2*vdd})
VB1 band1 0 PWL(0 0 2n {b1*vdd})
VB0 band0 0 PWL(0 0 2n {b0*vdd})

* RING
* The pass gate is tied to vdd, so the ideal vreg source alone supplies the ring.
XVCO vdd vss vdd vreg band5 band4 band3 band2 band1 band0 ring vco
XLOAD vdd vreg vss ring ring_load

* KICKS
ISTART 0 ring PULSE(0 100u 3n 20p 20p 200p 1)
IKICK 0 ring PULSE(0 {kick_a} {kick_start} {kick_edge} {kick_edge} {kick_width} {kick_period})

.options method=trap
.tran {step} {stop} 0 {step} uic
.control
set num_threads=1
run
wrdata jitter_ring.dat v(ring) v(xvco.n1) v(xvco.n2) i(vreg)
.endc
.end
