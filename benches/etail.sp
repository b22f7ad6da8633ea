Counter tail energy: bits 1 to 12 and the holding register, per ring cycle
* ripple and hold_register run on one measured supply. Bit 0 is stood in
* for by a pulse source and two copies of the ring's output buffer on a supply of their own,
* which is not counted. LOAD stays low, so every master latch of the
* register follows its bit; one LOAD per conversion of thousands of ring
* cycles costs nothing per ring cycle.

.param vdd=1.8
.param f_ring=400e6
.param edge=40p
.param first_edge=2n

Vcount vdd_count 0 {vdd}
Vdriver vdd_driver 0 {vdd}
Vclear clr_n 0 pwl(0 0 0.5n 0 0.6n {vdd})
Vload load 0 0

* Bit 0 stand-in: the source toggles once per ring period
Vbit0 bit0_source 0 pulse(0 {vdd} {first_edge} {edge} {edge} {1 / f_ring - edge} {2 / f_ring})
Xbit0_n bit0_source bit0_n vdd_driver 0 ring_buffer
Xbit0 bit0_n bit0 vdd_driver 0 ring_buffer

Xbits bit0_n clr_n q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 vdd_count 0 ripple
Xregister load bit0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12
+ vdd_count 0 hold_register

.control
* A window of 512 ring cycles after 33. Over 512 consecutive counts bits 0
* to 8 make whole cycles and bit 9 toggles once; bits 10 to 12 are left out,
* about 2^-9 of the total. The window opens a tenth of a period before an
* edge, when the last ripple has settled.
let settle = 33
let cycles = 512
let f = 400e6
let period = 1 / f
let t_open = 2n + (settle - 0.1) * period
let t_close = t_open + cycles * period
let t_stop = t_close + 0.05 * period
save i(Vcount) i(Vdriver) v(vdd_count)
tran 50p $&t_stop
meas tran charge integ i(Vcount) from=$&t_open to=$&t_close
meas tran charge_driver integ i(Vdriver) from=$&t_open to=$&t_close
let etail_fj = -charge * v(vdd_count)[0] / cycles * 1e15
let driver_fj = -charge_driver * v(vdd_count)[0] / cycles * 1e15
print etail_fj
print driver_fj
.endc
.end
