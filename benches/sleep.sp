* Shifter latch nodes in sleep, both histories
* =============================================================================
* sleep.sp                   Shifter latch nodes in sleep
* =============================================================================
*
* Each shifter enters sleep twice, once from A = 0 and once from A = 1.
* ISO is asserted first, then VDDL and the low-domain A ramp to 0 V. The
* latch is then held by leakage alone, so the run lasts 10 s. Node values at
* 9 s and 10 s are both taken, and a node that still moves counts as far
* from its rail as it moved.

* -----------------------------------------------------------------------------
* Supplies and stimulus
* -----------------------------------------------------------------------------

Vvpwr  vpwr  0 {vdd}
Vvgnd  vgnd  0 0
Viso   iso   0 pwl(0 0 10n 0 10.1n {vdd})

* low domain of each history
Vvddl0 vddl0 0 pwl(0 {vddl} 20n {vddl} 30n 0)
Vvddl1 vddl1 0 pwl(0 {vddl} 20n {vddl} 30n 0)
Va0    a0    0 0
Va1    a1    0 pwl(0 {vddl} 20n {vddl} 30n 0)

* -----------------------------------------------------------------------------
* Cells, one per history
* -----------------------------------------------------------------------------

Xcmls0 a0 vddl0 vgnd vgnd vpwr vpwr xcmls0 jorel_lsbuf_lh_cmls_1
Xcmls1 a1 vddl1 vgnd vgnd vpwr vpwr xcmls1 jorel_lsbuf_lh_cmls_1
Xen0   a0 iso vddl0 vgnd vgnd vpwr vpwr xen0 jorel_lsbuf_lh_en_1
Xen1   a1 iso vddl1 vgnd vgnd vpwr vpwr xen1 jorel_lsbuf_lh_en_1

Ccmls0 xcmls0 0 5f
Ccmls1 xcmls1 0 5f
Cen0   xen0   0 5f
Cen1   xen1   0 5f

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------

.tran 1n 10 0 1m

.control
run

* latch nodes at the end and one second before
meas tran cmls0_x_n_end    find v(xcmls0.x_n) at=10
meas tran cmls0_x_n_before find v(xcmls0.x_n) at=9
meas tran cmls0_a_h_end    find v(xcmls0.a_h) at=10
meas tran cmls0_a_h_before find v(xcmls0.a_h) at=9
meas tran cmls1_x_n_end    find v(xcmls1.x_n) at=10
meas tran cmls1_x_n_before find v(xcmls1.x_n) at=9
meas tran cmls1_a_h_end    find v(xcmls1.a_h) at=10
meas tran cmls1_a_h_before find v(xcmls1.a_h) at=9
meas tran en0_x_n_end    find v(xen0.x_n) at=10
meas tran en0_x_n_before find v(xen0.x_n) at=9
meas tran en0_a_h_end    find v(xen0.a_h) at=10
meas tran en0_a_h_before find v(xen0.a_h) at=9
meas tran en1_x_n_end    find v(xen1.x_n) at=10
meas tran en1_x_n_before find v(xen1.x_n) at=9
meas tran en1_a_h_end    find v(xen1.a_h) at=10
meas tran en1_a_h_before find v(xen1.a_h) at=9
meas tran vdd_end find v(vpwr) at=10

* min(a, b) = (a + b - |a - b|) / 2 and max(a, b) = (a + b + |a - b|) / 2
let cmls_worst = 0
let low  = abs(cmls0_x_n_end)
let high = abs(vdd_end - cmls0_x_n_end)
let far  = (low + high - abs(low - high)) / 2
let move = abs(cmls0_x_n_end - cmls0_x_n_before)
let far  = (far + move + abs(far - move)) / 2
let cmls_worst = (cmls_worst + far + abs(cmls_worst - far)) / 2
let low  = abs(cmls0_a_h_end)
let high = abs(vdd_end - cmls0_a_h_end)
let far  = (low + high - abs(low - high)) / 2
let move = abs(cmls0_a_h_end - cmls0_a_h_before)
let far  = (far + move + abs(far - move)) / 2
let cmls_worst = (cmls_worst + far + abs(cmls_worst - far)) / 2
let low  = abs(cmls1_x_n_end)
let high = abs(vdd_end - cmls1_x_n_end)
let far  = (low + high - abs(low - high)) / 2
let move = abs(cmls1_x_n_end - cmls1_x_n_before)
let far  = (far + move + abs(far - move)) / 2
let cmls_worst = (cmls_worst + far + abs(cmls_worst - far)) / 2
let low  = abs(cmls1_a_h_end)
let high = abs(vdd_end - cmls1_a_h_end)
let far  = (low + high - abs(low - high)) / 2
let move = abs(cmls1_a_h_end - cmls1_a_h_before)
let far  = (far + move + abs(far - move)) / 2
let cmls_worst = (cmls_worst + far + abs(cmls_worst - far)) / 2
let cmls_mv = 1000 * cmls_worst
echo jorel_lsbuf_lh_cmls_1_latch_mv = $&cmls_mv

let en_worst = 0
let low  = abs(en0_x_n_end)
let high = abs(vdd_end - en0_x_n_end)
let far  = (low + high - abs(low - high)) / 2
let move = abs(en0_x_n_end - en0_x_n_before)
let far  = (far + move + abs(far - move)) / 2
let en_worst = (en_worst + far + abs(en_worst - far)) / 2
let low  = abs(en0_a_h_end)
let high = abs(vdd_end - en0_a_h_end)
let far  = (low + high - abs(low - high)) / 2
let move = abs(en0_a_h_end - en0_a_h_before)
let far  = (far + move + abs(far - move)) / 2
let en_worst = (en_worst + far + abs(en_worst - far)) / 2
let low  = abs(en1_x_n_end)
let high = abs(vdd_end - en1_x_n_end)
let far  = (low + high - abs(low - high)) / 2
let move = abs(en1_x_n_end - en1_x_n_before)
let far  = (far + move + abs(far - move)) / 2
let en_worst = (en_worst + far + abs(en_worst - far)) / 2
let low  = abs(en1_a_h_end)
let high = abs(vdd_end - en1_a_h_end)
let far  = (low + high - abs(low - high)) / 2
let move = abs(en1_a_h_end - en1_a_h_before)
let far  = (far + move + abs(far - move)) / 2
let en_worst = (en_worst + far + abs(en_worst - far)) / 2
let en_mv = 1000 * en_worst
echo jorel_lsbuf_lh_en_1_latch_mv = $&en_mv

.endc

.end
