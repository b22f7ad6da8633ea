Counter tail energy: the whole counter, bit 0 included, and the holding register, per ring cycle
* counter and hold_register run on one measured supply. The clock is shaped
* by two copies of the ring's output buffer on a supply of their own, which
* is not counted, since the ring bench already counts its buffer driving the
* TSPC's clock. LOAD stays low, so every master latch of the register follows
* its bit; one LOAD per conversion of thousands of ring cycles costs nothing
* per ring cycle. The default rate is near f(25 C) of the ring at tt.

.param vdd=1.8
.param f_ring=200e6
.param edge=40p
.param first_edge=2n
.csparam rate={f_ring}
.csparam first_rise={first_edge}

Vcount vdd_count 0 {vdd}
Vdriver vdd_driver 0 {vdd}
Vclear clr 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
Vload load 0 0

* Ring-shaped clock
Vclock clock_source 0 pulse(0 {vdd} {first_edge} {edge} {edge} {0.5 / f_ring - edge} {1 / f_ring})
Xshape clock_source clock_n vdd_driver 0 ring_buffer
Xdrive clock_n ring_out vdd_driver 0 ring_buffer

Xcounter ring_out clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 vdd_count 0 counter
Xregister load q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12
+ vdd_count 0 hold_register

.control
* A window of 128 ring cycles after 9. Over 128 consecutive counts bits 0
* to 6 make whole cycles and bit 7 toggles once; bits 8 to 12 are left out,
* about 2^-8 of the total. The window opens a tenth of a period before a
* rising clock edge, when the last ripple has settled. A longer window
* outruns signoff's 30 minutes on the RC netlists.
let settle = 9
let cycles = 128
let period = 1 / rate
let t_open = first_rise + (settle - 0.1) * period
let t_close = t_open + cycles * period
let t_stop = t_close + 0.05 * period
save i(Vcount) i(Vdriver) v(vdd_count)
tran 50p $&t_stop
meas tran charge integ i(Vcount) from=$&t_open to=$&t_close
meas tran charge_driver integ i(Vdriver) from=$&t_open to=$&t_close
let etail_fj = -charge * v(vdd_count)[0] / cycles * 1e15
let driver_fj = -charge_driver * v(vdd_count)[0] / cycles * 1e15
let f_ring_mhz = rate / 1e6
print f_ring_mhz
print etail_fj
print driver_fj
.endc
.end
